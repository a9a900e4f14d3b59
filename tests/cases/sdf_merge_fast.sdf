(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (VOLTAGE 1.320::1.320)
 (PROCESS "1.000::1.000")
 (TEMPERATURE -40.000::-40.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cellx")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.101:0.102:0.103) (0.111:0.112:0.113))
    (IOPATH RESET_B Q () (0.121:0.122:0.123))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-0.041:-0.042:-0.043))
    (HOLD (negedge D) (posedge CLK) (-0.071:-0.072:-0.073))
    (SETUP (posedge D) (posedge CLK) (0.131:0.132:0.133))
  )
 )
)
