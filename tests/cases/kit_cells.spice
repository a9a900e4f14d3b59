* Subcircuits for the kit reader tests

.subckt kit_unended Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

.subckt kit_continued Y A
+ B VDD VSS params: size=1
XN0 Y A mid VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 mid B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends kit_continued