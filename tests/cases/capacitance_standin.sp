* stand-in for sg13g2_dfrbp_1 whose CLK pin is a 5 fF capacitor
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cclk CLK VSS 5f
rd D VSS 1meg
rr RESET_B VSS 1meg
rq Q VSS 1meg
rqn Q_N VSS 1meg
.ends
