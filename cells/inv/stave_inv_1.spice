* stave_inv_1: Y = !A
.subckt stave_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
