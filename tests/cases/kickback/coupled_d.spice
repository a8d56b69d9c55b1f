* Stand-in flip-flop for the hand calculation: D meets CLK only through cc and the ground through cd.
* Q is an ideal master-slave pair of switches behind sensing sources, which draw nothing from D or CLK.
* The master opens while CLK is still below 0.1 V, before the coupled bump on D is large enough to be stored.
.subckt coupled_d Q CLK D VDD VSS
cc CLK D 2f
cd D VSS 4f
eclkb clkb VSS CLK VSS -1
esense sensed VSS D VSS 1
smaster sensed m clkb VSS early
cm m VSS 1f
ecopy copy VSS m VSS 1
sslave copy s CLK VSS middle
cs s VSS 1f
eq Q VSS s VSS 1
.model early sw vt=-0.1 vh=0 ron=100 roff=1e12
.model middle sw vt=0.5 vh=0 ron=100 roff=1e12
.ends
