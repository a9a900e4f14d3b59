* stand-in netlist that names its subcircuit sg13g2_dfrbp_9, so the deck's sg13g2_dfrbp_1 is unknown
.subckt sg13g2_dfrbp_9 Q Q_N CLK D RESET_B VDD VSS
cclk CLK VSS 3f
.ends
