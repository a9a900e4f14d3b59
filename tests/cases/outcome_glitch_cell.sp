* stand-in for sg13g2_dfrbp_1 whose Q rises and then dips by a quarter of VDD while Q_N falls cleanly
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
vq Q VSS PWL(0 0 2.4n 0 2.45n 1.2 3.0n 1.2 3.05n 0.9 3.2n 0.9 3.25n 1.2)
vqn Q_N VSS PWL(0 1.2 2.4n 1.2 2.45n 0)
rc CLK VSS 1meg
rd D VSS 1meg
rr RESET_B VSS 1meg
rv VDD VSS 1meg
.ends
