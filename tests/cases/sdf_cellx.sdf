(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "cellx")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.1725:0.1725:0.1725) (0.1925:0.1925:0.1925))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.0900:0.0900:0.0900))
  )
 )
)
