# STAVE

STAVE is an open cell library for IHP SG13G2 aimed at radiation-tolerant datapath blocks: voted TMR registers beside fast short-word adders. Every cell is a KLayout PCell written in Python on `klayout.db`, built from two primitives (a MOS stack with a finger count and a tap strip), and placed in the kit's 3.78 um row so that it abuts `sg13g2_stdcell` and its own mirror.

## Cells

| Cell | Function | Sites | Kit counterpart | Kit sites |
|---|---|---|---|---|
| stave_inv_1 | Y = !A | 3 | sg13g2_inv_1 | 3 |
| stave_inv_2 | Y = !A | 4 | sg13g2_inv_2 | 4 |
| stave_nand2_1 | Y = !(A & B) | 4 | sg13g2_nand2_1 | 4 |
| stave_nand2_2 | Y = !(A & B) | 6 | sg13g2_nand2_2 | 6 |
| stave_aoi21_1 | Y = !((A1 & A2) \| B) | 5 | sg13g2_a21oi_1 | 5 |

The unit inverter uses Wn = 0.90 um and Wp = 1.24 um. NAND2 keeps the inverter's nMOS and trims its parallel pMOS to 1.10 um. AOI21 keeps 0.90 um and 1.24 um, because both of its networks have two devices in series. Each cell family has a folder in cells/ with its SPICE schematic and Verilog model, and its PCell in stave/cells/. The LEF is generated from the layout and committed as lef/stave.lef. Liberty comes with the characteriser in the next step of the build order, and the MAJ3 voter, the flip-flops, the Ling cells and the filter follow it. The document Cells (doc/ folder) describes every planned cell, including the rules that the unbuilt ones must follow.

## Commands

| Command | What it does |
|---|---|
| `make` | makes the Python environment (.venv from requirements.txt) where it is missing, writes build/gds and build/lef, and runs `signoff run signoff/stave.toml` |
| `make check` | runs pytest and then the same chain; CI calls this |
| `make gds`, `make lef` | the flat GDS of each library cell, and the LEF from it |

The environment is made from `/usr/bin/python3` (set `PYTHON_BASE` to use another interpreter). The packages come from PyPI as named in requirements.txt: `klayout` and `pytest`. Every package that the plan names for this step is served, so no substitute is used.

## Sign-off

The project needs the machine's `signoff` command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Today a whole run ends `SIGNOFF OPEN`: drc, abutment, lvs, pex, lef, original, logic, rebuilt and faults pass for all five cells, and liberty, arcs, routed and the specification rows stay open under the rows of signoff/pending, which CI prints. No release is cut while that list holds a row.

The abutment check lays every pair of row cells in every flip with three kit cells. With N row cells there are 2N^2 + 13N junctions, 115 for the five cells today, so CI lays all of them. From 13 cells on the count passes 500, and CI then lays a fixed sample of 500 (signoff's seed 0) while a release run lays up to 5,000.

One CI run on a clean clone, limited to two cores with `taskset -c 0,1`, took 40 s: installs 2 s, virtual environment 4 s, pytest 11 s, GDS and LEF 2 s, `signoff run` 21 s.

## PCells in KLayout

The library STAVE registers MosStack, Tap, Inv, Nand2 and Aoi21. To place them in the editor, start KLayout from the project's root with

    klayout -e -rm klayout/stave_library.py

and pick the STAVE library in the library browser. In a script, `from stave.library import library; library()` registers it, and `layout.create_cell("Nand2", "STAVE", {"f": 2})` makes a variant.

| PCell | Parameters | Range |
|---|---|---|
| MosStack | type, w, l, gates, contacts, f, ext_bottom, ext_top | type n or p; w 0.30 um (max(Act.a, Cnt.a + 2 Cnt.c)) to 0.96 um (n) or 1.24 um (p); l 0.13 to 1.0 um; f 1 to 16; one contact letter per diffusion column |
| Tap | type, width | substrate (ptap1, with pSD) or well (ntap1); 1 to 100 sites |
| Inv | f, w_n, w_p | f 1 to 16 |
| Nand2 | f, w_n, w_p | f 1, or even up to 8 |
| Aoi21 | f, w_n, w_p | f 1 |

The contact letters of MosStack are `c` (every contact that fits), `s` (shared diffusion, no contact), `u` (all but the lowest), `d` (all but the highest), `t` (the top one) and `b` (the bottom one). A split column lets a Metal1 bar of another net pass over it inside the diffusion, which is how the multi-finger NAND2 and the AOI21 join their inner nodes without Metal2. A value out of range raises ValueError naming the parameter, before any GDS is written. Odd finger counts above 1 for NAND2 and more than one finger for AOI21 are not drawn yet, because their output would have to cross an inner-node bar in Metal1.

## Layout

| Item | Value |
|---|---|
| Site | CoreSite, 0.48 um by 3.78 um |
| Rails | Metal1, 0.44 um wide on y = 0 (VSS) and y = 3.78 um (VDD) |
| Taps | 0.30 um Activ strip under each rail with one contact per site, pSD over the VSS strip |
| NWell | y = 1.75 um to 4.17 um, 0.24 um past each side |
| Devices | nMOS Activ from y = 0.48 um, pMOS Activ up to y = 3.30 um, L = 0.13 um, contacted gate pitch 0.51 um |
| Pins | Metal1 on 8/0 and 8/2, labels on 8/25, in the .subckt order (Y, inputs, VDD, VSS) |

A single-strip cell is ceil((n.f + 1) x 0.51 / 0.48) sites wide, and its diffusion is centred, so at n.f = 15 two neighbours' diffusions stand exactly Act.b (0.21 um) apart.

## Tests

pytest checks the widths against the sizing rule (INV for f = 1 to 8 and at f = 15, NAND2 for f = 1, 2, 4, 6 and 8, AOI21 at f = 1), every PCell parameter just past its limit, the narrowest contacted devices through the kit's DRC deck (run_drc.py without the density rules), the library against build/gds by XOR, the LEF writer on garbled inputs, and the rule values in stave/tech.py against the kit's rule file. Our own test inputs are in tests/cases/, and the planted faults in tests/faults/.
