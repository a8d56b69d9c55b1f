maj3.yosys.json was written by yosys 0.69 when `stave.char.mapped.synthesise("mapped_maj3", ...)` ran it on stave/char/maj3.v with the kit's typ_1p20V_25C Liberty, and copied here unchanged. The tests of the composite netlist and of the function check read it as a real mapping, and change it in memory where they need a wrong one.
