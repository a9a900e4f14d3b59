* stand-in for sg13g2_dfrbp_1 whose CLK pin is held at VSS by 1 ohm
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
rclk CLK VSS 1
rd D VSS 1meg
rr RESET_B VSS 1meg
rq Q VSS 1meg
rqn Q_N VSS 1meg
.ends
