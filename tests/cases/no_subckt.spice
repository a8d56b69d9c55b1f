* a netlist with no .subckt line for the cell asked for
.subckt other_cell Y A VDD VSS
.ends
