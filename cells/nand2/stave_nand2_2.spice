* stave_nand2_2: Y = !(A & B), two fingers per input
.subckt stave_nand2_2 Y A B VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2
XN1 Y B n1 VSS sg13_lv_nmos w=1.8u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2
XP1 Y B VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2
.ends
