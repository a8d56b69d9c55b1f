* stave_aoi21_1: Y = !((A1 & A2) | B)
.subckt stave_aoi21_1 Y A1 A2 B VDD VSS
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XP0 n2 A1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1 n2 A2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2 Y B n2 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
