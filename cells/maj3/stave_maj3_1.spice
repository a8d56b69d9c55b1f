* stave_maj3_1: Y = (A & B) | (B & C) | (A & C), a mirror carry gate and an output inverter
.subckt stave_maj3_1 Y A B C VDD VSS
XN0 n2 A VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1
XN1 n2 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1
XN2 inner C n2 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1
XN3 inner A n1 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1
XN4 n1 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1
XN5 Y inner VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1
XP0 p2 A VDD VDD sg13_lv_pmos w=0.93u l=0.13u ng=1
XP1 p2 B VDD VDD sg13_lv_pmos w=0.93u l=0.13u ng=1
XP2 inner C p2 VDD sg13_lv_pmos w=0.93u l=0.13u ng=1
XP3 inner A p1 VDD sg13_lv_pmos w=0.93u l=0.13u ng=1
XP4 p1 B VDD VDD sg13_lv_pmos w=0.93u l=0.13u ng=1
XP5 Y inner VDD VDD sg13_lv_pmos w=0.93u l=0.13u ng=1
.ends
