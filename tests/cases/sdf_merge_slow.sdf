(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (VOLTAGE 0.900::0.900)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 125.000::125.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cellx")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.501:0.502:0.503) (0.511:0.512:0.513))
    (IOPATH RESET_B Q () (0.521:0.522:0.523))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.091:-0.092:-0.093))
    (HOLD (negedge D) (posedge CLK) (-0.081:-0.082:-0.060))
    (SETUP (posedge D) (posedge CLK) (0.531:0.532:0.533))
  )
 )
)
