The results under typ_1p20V_25C/stave_dff_1/ were written by `python -m stave.char` for stave_dff_1 on its extracted netlist at the typical corner and copied here without the decks and logs. The files under logs/ hold the result lines of four of those runs (clock to Q, the quiet edges, setup with D rising, and leakage) as ngspice printed them.
