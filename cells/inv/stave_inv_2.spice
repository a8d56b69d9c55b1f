* stave_inv_2: Y = !A, two fingers
.subckt stave_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2
.ends
