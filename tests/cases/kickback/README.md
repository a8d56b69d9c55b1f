stave_dff_1_typ_resistor.log is the log that ngspice wrote for `python -m stave.char.kickback` on stave_dff_1 at typ_1p20V_25C with D driven through 10 kOhm, with the table of initial node voltages and the reference values cut out. The parser's tests read it as a real log, and change it in memory where they need a broken one.

kickback.json is made by hand in the form that the command writes, with round figures. With stave_inv_1 driving, stave_dff_1's worst lies just past the target at typ_1p20V_25C (121 mV of 1.2 V) and just inside it at slow_1p08V_125C (107 mV of 1.08 V).

coupled_d.spice is the stand-in cell of the hand calculation. It has the ports of stave_dff_1, D meets CLK only through a capacitor and the ground through another, and an ideal master-slave pair of switches behind sensing sources gives Q the stored value without loading D.
