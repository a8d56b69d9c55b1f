* stave_dff_1: Q = D at the rising edge of CLK, a transmission-gate master-slave pair with its own clock inverters
.subckt stave_dff_1 Q CLK D VDD VSS
XN0 clkb CLK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 clkb CLK VDD VDD sg13_lv_pmos w=2.08u l=0.13u ng=2
XN1 clkp clkb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP1 clkp clkb VDD VDD sg13_lv_pmos w=2.08u l=0.13u ng=2
XN2 m clkb D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 m clkp D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3 mb m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 mb m VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1
XN4 m clkp n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5 n1 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP4 m clkb p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5 p1 mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN6 s clkp mb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 s clkb mb VDD sg13_lv_pmos w=1.04u l=0.13u ng=1
XN7 sb s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP7 sb s VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN8 s clkb n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN9 n2 sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP8 s clkp p2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP9 p2 sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN10 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP10 Q s VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
