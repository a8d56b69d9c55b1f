* stave_nand2_1: Y = !(A & B)
.subckt stave_nand2_1 Y A B VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN1 Y B n1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
.ends
