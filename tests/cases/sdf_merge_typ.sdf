(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cellx")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.201:0.202:0.203) (0.211:0.212:0.213))
    (IOPATH RESET_B Q () (0.221:0.222:0.223))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.051:-0.052:-0.053))
    (HOLD (negedge D) (posedge CLK) (-0.061:-0.050:-0.069))
    (SETUP (posedge D) (posedge CLK) (0.231:0.232:0.233))
  )
 )
)
