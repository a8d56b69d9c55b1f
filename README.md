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
| stave_maj3_1 | Y = (A & B) \| (B & C) \| (A & C) | 8 | two sg13g2_nand2_1 and one sg13g2_o21ai_1, as yosys maps it | 13 |
| stave_dff_1 | Q takes D at the rising edge of CLK | 21 | sg13g2_dfrbpq_1 with RESET_B held high (the kit has no flip-flop without a reset) | 27 |

The unit inverter uses Wn = 0.90 um and Wp = 1.24 um. NAND2 keeps the inverter's nMOS and trims its parallel pMOS to 1.10 um. AOI21 keeps 0.90 um and 1.24 um, because both of its networks have two devices in series. MAJ3, the voter, is a mirror carry gate and an output inverter at 0.68 um and 0.93 um, which leaves room in the gap for the Metal1 tracks of its repeated inputs. The D flip-flop is a master-slave pair of transmission-gate latches with its own two-finger clock inverters, and Q is driven by an inverter from the slave's storage node. Each cell family has a folder in cells/ with its SPICE schematic and Verilog model, and its PCell in stave/cells/. The LEF is generated from the layout and committed as lef/stave.lef, and the Liberty of each corner is generated from ngspice runs on the extracted layout and committed as lib/stave_typ_1p20V_25C.lib and lib/stave_slow_1p08V_125C.lib. Each Verilog model states its function directly, and its specify delays are generated from the Liberty. reports/kit_compare.md sets every cell beside its kit counterpart. The document Cells (doc/ folder) describes every planned cell, including the rules that the unbuilt ones must follow.

## Prerequisites

Debian's `python3`, `python3-venv`, `python3-yaml`, `make` and `rsync` must be installed (.ci/run installs them). OpenROAD-flow-scripts runs its own scripts with that `python3` unless `PYTHON_EXE` names another, and they need `yaml`. The process kit, OpenROAD-flow-scripts and the tools below are found through `PDK_ROOT`, `FLOW_HOME` and PATH. The versions are those that the check printed in the CI run recorded in section Sign-off.

| Item | Found as | Version | Used by |
|---|---|---|---|
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` | | the tests (the kit's rule values), characterisation, signoff |
| OpenROAD-flow-scripts | `$FLOW_HOME/platforms/ihp-sg13g2`, with `FLOW_HOME` its `flow` folder | | `make block`, `make block-kit` |
| signoff | `signoff` on PATH | signoff 1.6c | `make extract`, `make signoff`, `make variants` |
| ngspice | `ngspice` on PATH | ngspice-45 | characterisation, second simulations, signoff |
| Yosys | `yosys` on PATH | Yosys 0.69+post | the cell list of `make extract`, the routed block, signoff |
| Icarus Verilog | `iverilog` on PATH | Icarus Verilog version 13.0 (stable) (v13_0) | signoff |
| OpenROAD | `openroad` on PATH | openroad 26Q2 | the routed block |
| OpenSTA | `sta` on PATH | sta 3.1.0 | the routed block, signoff |
| KLayout application | `klayout` on PATH | KLayout 0.30.8 | the routed block, signoff, the PCell editor |
| klayout Python module | `.venv/bin/python` | klayout module 0.30.12 | every step; the Makefile installs it from requirements.txt |

The Makefile checks every item of the table before any step, once the venv is made, with scripts/tools.py. A missing item stops make with one line that names all of them, for example `missing: FLOW_HOME is not set, ngspice is not on PATH`. Otherwise the check prints the versions on two lines that begin `=== tools`, so that a CI log records them. signoff also drives Magic and Netgen, which the check does not look for.

The STAVE architecture, its design review and the reference documents are kept in the folder shared/ beside the project's folder, not in this repository.

### Cells in another flow

stave_dff_1 must stay free of dont_touch in a user's own flow, because OpenROAD's clock tree synthesis reconnects the CLK pins of the registers and stops with ODB-0370 on a dont_touch register. The project's own flow runs block/central/dont_touch.tcl before the floorplan, which marks every instance dont_touch except the registers and the tie cells.

## Commands

| Command | What it does |
|---|---|
| `make` | makes the Python environment (.venv from requirements.txt) where it is missing, writes build/gds and build/lef, characterises the cells, writes build/lib and reports/kit_compare.md, routes the central block, and runs `signoff run signoff/stave.toml` |
| `make check` | runs pytest, signs off the PCell variants (`make variants`), runs the same chain as `make`, and then `make studies` and `make route_compare`; CI calls this |
| `make gds`, `make lef` | the flat GDS of each library cell, and the LEF from it |
| `make extract` | `signoff extract` of our cells and their kit counterparts into build/extracted |
| `make char` | the ngspice runs of every cell at both corners, into build/char |
| `make lib` | the Liberty files build/lib/stave_CORNER.lib, from build/char alone |
| `make report` | the second simulations (build/crosscheck, build/kickback, build/setup_hold), reports/kit_compare.md and reports/setup_hold.md |
| `make variants` | writes the variants of every PCell to build/variants and runs the drawn checks of `signoff run signoff/variants.toml` on them |
| `make studies` | after a sign-off run, reports/monte_carlo.md from its samples and reports/voter_threshold.md from a second simulation of the voter's thresholds |
| `make block` | routes block/central/ on STAVE cells with OpenROAD-flow-scripts in build/block/stave/ and checks its cells, routing and timing (section Routed block) |
| `make route_compare` | routes the same block on kit cells in build/block/kit/ and writes reports/route_compare.md; needs `make block` first |
| `make sizing` | reports/maj3_sizing.md, the worst delay of the MAJ3 schematic over a set of widths; not part of `make check` |

Every step starts from an empty output, and a failing step stops make with a non-zero status. Each step ends with a line `=== STEP: N s` that gives its wall time, so the verdict of a sign-off is the line just above that of its step. The environment is made from `/usr/bin/python3` (set `PYTHON_BASE` to use another interpreter), with `klayout`, `liberty-parser` and `pytest` from PyPI as pinned in requirements.txt. `make extract` and `make char` use every core unless `JOBS` says otherwise.

## Sign-off

The project needs the machine's `signoff` command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Today a whole run of the library ends `SIGNOFF OPEN`: drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, rebuilt and faults pass for all seven cells at both corners, the voter rows of the specification pass, and the other specification rows stay open under the rows of signoff/pending, which CI prints. signoff judges the Liberty just written in build/lib, and its rebuilt check holds the committed lib/ to it within 1 %. No release is cut while that list holds a row.

The PCells are signed off at more points than the seven library cells use. signoff/variants.toml lists 44 variants, written by `python -m stave.variants` with schematics generated from the PCell parameters: both ends and the middle of every width range, f at 1, at an odd value and at its maximum, widths that leave an odd number of grid steps in a contact column, and every contact letter of MosStack. A bare MosStack has no tie, so it cannot pass the kit's latch-up rules: signoff's drc on a bare nMOS and a bare pMOS stack (w = 0.90 um, f = 2) reported LU.b and LU.a. Each stack variant is therefore signed off in a fixture that adds the tie, a substrate tap under an nMOS stack or an NWell and a well tap over a pMOS stack. Every contacted column of a stack is a port, and its gates are left unconnected in both the layout and the schematic. A Tap is itself a tie, and its variants are signed off bare, with a label on the rail. The variants have no Liberty and no routed block, so `make variants` runs only the drawn checks (`--only drc,abutment,lvs,pex,lef,original`), which ends `SIGNOFF PARTIAL` when they pass and `SIGNOFF FAIL` otherwise.

signoff's faults check plants four faults in a copy of the project. aoi21_swap_a1_b exchanges two gates of the AOI21 and must fail lvs of stave_aoi21_1. maj3_cut_inner removes the Metal1 that joins the voter's inner node to its output inverter and must fail lvs of stave_maj3_1. char_swap_edges exchanges the rise and fall tables in the Liberty writer, reruns `make lib` alone on the kept results, and must fail the arcs item of the falling delay of stave_inv_1 at the typical corner. nand2_tall_drain_bar draws the pMOS drain bar of a multi-finger NAND2 0.26 um tall, which breaks M1.b only at two contact rows, so the library cells stay clean and `make variants` must end `SIGNOFF FAIL variants`.

The abutment check lays every pair of row cells in every flip with three kit cells. With N row cells there are 2N^2 + 13N junctions, 189 for the seven library cells today, so CI lays all of them. From 13 cells on the count passes 500, and CI then lays a fixed sample of 500 (signoff's seed 0) while a release run lays up to 5,000. The 29 row-cell variants give 2,059 junctions, of which CI lays a fixed sample of 500 (seed 0).

.ci/run prints the time of every stage of `make check` beside its line of the budget (STAVE architecture, section Budgets), with scripts/budget.py. One CI run of .ci/run on a clean clone of f78c45b, limited to two cores with `taskset -c 0,1`, with an empty environment and HOME=/nonexistent, took 3032 s:

| Budget line | Stages | Seconds | Budget (s) |
|---|---|---|---|
| installs, venv, pytest, variants, GDS, LEF and extraction | install 5, venv 30, GDS and LEF 1, pytest 260, `make variants` 65, `signoff extract` 7 | 368 | 300 |
| characterisation | char 1548, Liberty 1 | 1549 | 960 |
| second simulations, D kickback, setup and hold again, and the kit report | crosscheck 136, kickback 22, setup_hold 108, report 3 | 269 | 120 |
| both blocks and the block check | `make block` 75, block check 2, kit block 81 | 158 | 240 |
| `signoff run`, whole | 431 | 431 | 1320 |
| route comparison | 252 | 252 | 150 |
| Monte Carlo report and threshold study | 1 | 1 | 30 |

Inside the sign-off, spec took 302 s, the four planted faults 128 s and arcs 110 s. The run left the working tree unchanged except reports/route_compare.md, whose slacks moved by the new setup and hold tables and were committed from it. The host was slower than that of the run of d8d0a33 (1372 s in all): stages whose work did not change took longer, pytest 260 s against 113 s and the route comparison 252 s against 105 s. Characterisation grew from 608 s to 1548 s, most of it in setup and hold of stave_dff_1, whose trials now run at a truncation-error tolerance of 0.005 and bisect to 1 ps (Cells, section Setup and hold), and the second simulations grew by the 108 s of reports/setup_hold.md. Four lines are over their budget and the whole CI over the 1300 s that the repair making room for step 6 set, all listed as library:target:ci_time; the total stays within the architecture's 56 minutes.

## Routed block

block/central/ is the first routed block, a registered 4-bit ripple-carry adder written as a structural netlist (stave_central.v) that instantiates every STAVE row cell. The carries are stave_maj3_1. Each sum bit is S = P ^ C, with P = A ^ B from four NAND2 and P ^ C = !(P & C | !(P | C)) from two inverters, a NAND2, an inverter and an AOI21, and the even bits take the drive-2 INV and NAND2. The 14 registers are stave_dff_1. `make block` places and routes it with OpenROAD-flow-scripts on the ihp-sg13g2 platform in its own run folder, build/block/stave/, and then runs `python -m stave.block check` on the result. The routed odb and GDS are the [routed] entry of signoff/stave.toml, and signoff's routed check passes on them: every row cell is used as drawn, and the block's GDS passes the kit's DRC and LVS.

| Item | Value |
|---|---|
| Floorplan | a 60 um by 60.48 um core (16 rows) in a 100 um by 100.48 um die, which leaves room for the platform's power ring; at 50 um the platform's TopMetal1 straps do not fit (PDN-0185) |
| Clock | 2.0 ns on clk, with 0.4 ns of input and output delay outside the block, and every data input driven by an sg13g2_buf_1 (set_driving_cell) |
| dont_touch | every instance of the netlist except the registers and the tie cells |
| DONT_USE | every kit cell except sg13g2_buf_*, sg13g2_tiehi, sg13g2_tielo, fill and decap |
| Other settings | DONT_BUFFER_PORTS, SKIP_GATE_CLONING and SKIP_PIN_SWAP; SYNTH_INSBUF = 0; detailed-routing seed 7; antenna repair as the platform sets it |

Three traps of the flow shaped these settings. global_connect skips a dont_touch instance (ODB-0383), so block/central/dont_touch.tcl joins the supply pins before it marks the instances. Clock tree synthesis reconnects every register's CLK pin and stops on a dont_touch register (ODB-0370), so the registers stay free. No other STAVE cell has their function and DONT_USE covers the kit's, so the resizer cannot swap them. The tie cells stay free for repair_tie_fanout. The inputs first arrived as ideal edges at 0.4 ns. Once setup and hold were taken at a 10 % push-out of clock to Q, the input registers missed hold at the slow corner by 16.5 ps (hold 102 ps after a clock latency of 315 ps), so constraint.sdc now gives each data input the kit buffer as its driver, which adds its delay and slew to the arrival. kit_map.v wraps each kit register in a module of its own, so after flattening the kit variant assigns its output ports from the registers' Q nets, and yosys's insbuf would put a data buffer on each; SYNTH_INSBUF = 0 keeps those nets as assigns in both variants.

`python -m stave.block check` fails when the final netlist has lost or re-mastered an instance of the source netlist, or holds a kit cell other than a clock buffer on the tree from clk, a tie, fill or decap cell. It fails when OpenROAD's check_antennas, run on the final odb, finds a net over an antenna ratio of the technology LEF, or when its report, its printed counts and the count it returns disagree. It fails when the detailed router's last pass left a violation, or when the router's wire length and vias disagree with our own sum over the routed DEF (vias exactly, length to the log's whole micrometre). It fails when OpenSTA, run once per corner on the routed netlist and the flow's SPEF with our Liberty and the kit's, finds negative setup or hold slack or any line in check_setup (an unconstrained endpoint, a missing clock or delay, a loop), and when a STAVE stage on the worst setup path differs by more than 3 % from our own bilinear interpolation of our Liberty at the stage's slew and load. Off the grid the interpolation carries on along the end segments, as OpenSTA does, because a stage driven by a lightly loaded inverter can see a slew below the first point of the table. The platform has a single RCX rule set, so both corners read the one SPEF.

`make route_compare` routes the same netlist with every STAVE cell replaced by its kit counterpart (block/central/kit_map.v, with the majority as two sg13g2_nand2_1 and one sg13g2_o21ai_1, and each stave_dff_1 as an sg13g2_dfrbpq_1 with RESET_B tied high) in build/block/kit/, with the same settings, floorplan and seed, and writes reports/route_compare.md. The report also gives the via access points of every pin of every STAVE cell and its kit counterpart, from OpenROAD's pin_access on 112 copies of the cell that take every phase against the Metal2 and Metal3 tracks in both orientations (17 sites apart, or for a cell wider than 13 sites the least pitch that leaves 4 sites free and is no multiple of the seven track phases), with every access class enumerated. The runs go two at a time, the widest cells first, and openroad gets a larger malloc thread cache (GLIBC_TUNABLES), which took a sixth off their time and left every count as it was. It fails when a figure is worse on the STAVE side and the generator has no explanation for it.

The block holds 40 STAVE logic cells and 14 stave_dff_1, and the flow adds only sg13g2_buf_2 clock buffers. reports/route_compare.md, as the CI run recorded in section Sign-off wrote it, gives every figure of both blocks (violations per pass of the detailed router, wire length, vias, nets over an antenna ratio, slack at both corners) and of every pin, with the reason for each one where the STAVE side is worse. The STAVE block is faster by the shorter clock to Q of stave_dff_1, and its hold slack is smaller because stave_dff_1 needs a few picoseconds of hold where the kit's register needs a negative one (Cells, section stave_dff_1). The router's default run is left out, because it stops collecting access points for a pin once it has three, so its count mostly says how far it had to look. With every class enumerated, each pin that offers fewer via access points than its kit side is named with both figures in the listed miss library:target:pin_access, and pytest holds that row to the report. The report's section Metal2 over the cells gives the share of each cell's width that its own Metal2 closes to vertical Metal2 wires, and stave_dff_1 is the only cell that closes any (library:target:dff_metal2).

### Using STAVE in OpenROAD-flow-scripts

A design on the ihp-sg13g2 platform takes STAVE cells with these lines in its config.mk, where STAVE is the path of this project and `make gds` has written build/gds:

    export ADDITIONAL_LEFS = $(STAVE)/lef/stave.lef
    export ADDITIONAL_TYP_LIBS = $(STAVE)/lib/stave_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(STAVE)/lib/stave_slow_1p08V_125C.lib
    export ADDITIONAL_LIBS = $(STAVE)/lib/stave_typ_1p20V_25C.lib
    export ADDITIONAL_GDS = $(wildcard $(STAVE)/build/gds/stave_*.gds)

lef/stave.lef defines no site. Its macros name CoreSite, which the kit defines in its cell LEF (sg13g2_stdcell.lef), and the platform reads that file as SC_LEF before ADDITIONAL_LEFS, so the site is known when our macros are read. The platform builds LIB_FILES from ADDITIONAL_TYP_LIBS, not from ADDITIONAL_LIBS: with ADDITIONAL_LIBS alone, yosys stops with "Module stave_aoi21_1 ... is not part of the design". ADDITIONAL_LIBS is still worth setting, because the slang front end takes its black boxes from it. The GDS files are not committed, so `make gds` must run first. To keep the resizer from replacing a STAVE cell, mark the STAVE instances dont_touch and the kit's cells of the same functions DONT_USE, as block/central/ does.

## Characterisation

`python -m stave.char` characterises every cell on the netlist that `signoff extract` writes from its layout, which is the netlist that signoff simulates again. The schematic is never characterised, because the extracted devices carry pre_layout=0 and run faster than the schematic's (reports/maj3_sizing.md compares the two on stave_maj3_1). For each cell, corner and input, and for each state of the other inputs that lets that input through, one deck is written into build/char/CORNER/CELL/RUN/ beside a copy of the netlist and of the kit's .spiceinit. One ngspice process with one thread sweeps the whole table in a `.control` loop, with a rising and a falling input edge at each point. A process pool spreads the runs over the cores, and no deck reads HOME. A run that exits non-zero, a failed measure, a missing point or a word that is not a finite number stops the characterisation with the cell, corner and run named, and no result is kept for that cell.

| Item | Value |
|---|---|
| Corners | typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C, res and cap wcs), with the kit's corner libraries as signoff loads them |
| Table | the kit's axes, input slews 0.0186 to 2.5074 ns by loads 0.001 to 0.3 pF, 7 by 7 |
| Input | a straight ramp whose 20 % to 80 % time is the table's slew |
| Delay, slew | 50 % to 50 %, and 20 % to 80 % of the output |
| Window | each edge has its ramp plus 0.2 ns + 6 (0.02 ns + 8 ns/pF x load) to settle, and its output must end within 2 % of the rail |
| Time step | at most 1/20 of the shorter of the ramp and the expected output slew, between 1 ps and 50 ps |
| Side states | at each table point the state with the greatest delay is kept, so the timing groups carry no `when` |
| Pin capacitance | the input source's charge over VDD on both edges at every point; the mean is written, with the range |
| Leakage | an operating point for every input state, counting the power of VDD and of every input held at VDD; the cell value is the mean |
| Internal energy | for each edge, half the energy drawn from VDD plus half that returned to VSS, less half the load's CV2 and less leakage over the window, so a rise and a fall add up to the cycle's supply energy less the load's CV2 |

A flip-flop has decks of its own. Each run first stores a known value with a fast clock pulse, so that the edge that counts always changes Q.

| Item | Value |
|---|---|
| Clock to Q | one deck over the 7 by 7 table of CLK slew and load, with a CLK rise that sets Q and one that clears it; D moves with fast edges well before each |
| Capture | Q lies within 10 % of VDD of the new level 0.5 ns after the later of the clock ramp and the data ramp, and started at the other level |
| Setup, hold | a settled trial, then bisection over a bracket set by the two ramps until it is 1 ps wide or less (10 to 13 steps), on the 7 by 7 grid of D slew by CLK slew (the slews of the delay tables), for D rising and falling; a trial works when Q is captured with a clock to Q at most 10 % over the settled trial's (Cells, section Setup and hold), the value written is the last offset that worked, and the deck prints every trial, which Python replays to check the search |
| Pulse width | bisection in 8 steps, judged by capture alone, on the width of a CLK high and a CLK low pulse at each of the seven CLK slews, storing 1 and storing 0, the greater kept |
| Leakage | every state of CLK, D and Q, reached by a 100 us transient with gear integration, because an operating point cannot pick the stored state |
| Energy | the internal energy of a CLK rise that switches Q, over the 7 by 7 table, and of CLK and D edges that leave Q as it is, over the slews |

The kit's sg13g2_dfrbpq_1 runs with RESET_B tied to VDD, as a tie cell holds it in a block. Every deck of a flip-flop leaves 0.5 ns between a D edge or a storing pulse and a clock edge whose delay, width or energy is measured, and a hold trial 2 ns between D's step to the level that it keeps and the ramps under test, so that the edge meets a settled cell. The Liberty gives the flip-flop an `ff` group, a `rising_edge` arc from CLK to Q, `setup_rising` and `hold_rising` tables on D and `min_pulse_width` on CLK, as the kit's Liberty writes them, and `python cells/specify.py` writes the clock path, `$setuphold` and `$width` into its Verilog model, the timing checks at the sharpest edges of their tables.

`python -m stave.char.liberty` writes build/lib/stave_CORNER.lib from build/char alone. It refuses a table of the wrong shape, a value that is not finite, a transition of zero or less, a pin capacitance outside 0 to 0.1 pF, a leakage of zero or less and a missing arc, and it reads each file back with liberty-parser before keeping it. The committed lib/ files are copies of build/lib. `python cells/specify.py --liberty lib/stave_typ_1p20V_25C.lib` writes the specify block of every Verilog model from the typical Liberty at the second slew and the second load of the table (0.0966 ns, 0.0234 pF), and pytest checks that the committed models carry those delays.

`python -m stave.char.kickback`, which `make report` runs before the report, measures how far each clock edge moves the net that drives D of either flip-flop, with D driven by stave_inv_1 on its extracted netlist and through 10 kOhm, at 40 ps slews at both corners, and reports/kit_compare.md gives every event in its section D kickback. The architecture holds the move with stave_inv_1 driving to at most 0.1 of VDD, which pytest checks on the committed report.

The kit has no majority cell, so stave_maj3_1 is set beside the majority that yosys maps onto the kit's typical Liberty (stave/char/mapped.py, on the one-line RTL stave/char/maj3.v): two sg13g2_nand2_1 and one sg13g2_o21ai_1. `python -m stave.char --list` names the kit cells of that mapping, so `make extract` extracts them, and the characteriser runs them as one subcircuit of their extracted netlists, joined without wires. The mapping and the composite netlist are written beside the corner folders in build/char.

The kit's cells are run only at the table points that the report and the second simulations read (stave/char/run.py): slews of 18.6 ps to 329 ps by loads of 1 fF to 39 fF for the combinational ones, which holds 40 ps and 10 fF and every FO4 point the report settles on, and 18.6 ps and 96.6 ps by 1 fF and 23.4 fF for the flip-flop, with its constraints at 18.6 ps and 96.6 ps. A reading outside those axes stops the report. Input capacitance, and the FO4 load made from it, is then taken for both cells of a pair over the kit cell's points, which moves our cells' figures by less than 1 % from their Liberty values. Our own cells keep every table. The CI run recorded in the section Sign-off characterised our seven cells, the six kit counterparts and the mapped majority at both corners in 128 ngspice runs, in the time that its table gives.

reports/kit_compare.md is written by `make report` from the same characterisation run. It sets each cell beside its kit counterpart, both characterised by our decks, with the kit's own Liberty figures in a further column. In the run recorded there, at the typical corner, our single-stage cells have the kit's area, 8 % to 18 % more input capacitance and 10 % to 18 % more leakage, falling delays at 40 ps and 10 fF 9 % to 13 % shorter, rising delays within 5 %, and FO4 stage delays from 4 % shorter to 2 % longer. stave_maj3_1 takes 62 % of the mapped majority's area, and its worst delay at 40 ps and 10 fF is 140 ps against 165 ps, with 37 % less leakage. It misses the architecture's target of 100 ps for the cell (STAVE architecture, section Sizing and the row), which no two-stage static majority reaches at 10 fF. stave_dff_1 takes 78 % of the area of sg13g2_dfrbpq_1, run with RESET_B held high, and its clock to Q at 40 ps and 10 fF is 142.0 ps against 176.5 ps on the worst edges, 0.80 of the kit's (0.79 at the slow corner), within the target of 0.9. Most of the width saving comes from having no reset. Its setup is shorter and its hold longer than the kit's, D and CLK present 2.8 and 1.9 times the kit's capacitance, and each clock edge takes 1.39 times the kit's energy (Cells, section stave_dff_1). The miss stands on signoff/pending as library:target:maj3_delay, and the document Cells gives the reason and the sizing study behind it. signoff's arcs check simulates our own cells again, so `python -m stave.char.crosscheck` simulates only the kit's side of the report and FO4 again, in decks of its own, each kind once at a grid point of the kit cell's tables: delay, slew, input capacitance, switching energy, leakage (by a DC sweep) and FO4 (by a chain of the cell) on sg13g2_inv_1, and clock to Q, energy per clock edge, setup, hold and minimum pulse width on sg13g2_dfrbpq_1. Our own stave_dff_1 is run again at 40 ps D and CLK slew, between the grid points of its setup and hold tables, where signoff's arcs check does not reach: a trial one bisection step and one time step above the bilinear reading must work at both corners. `python -m stave.char.setup_hold` searches its setup and hold again at eight grid points, in one-trial decks of its own at a fixed 2 ps step, checks that halving the step moves no boundary by a tenth of the allowance, and writes reports/setup_hold.md, which pytest holds to the committed Liberty within 5 % or 2 ps. The report is written only when each figure lies within its tolerance, and the report's section Second simulations gives the tolerances and the reason for each. Each tolerance comes from the two methods (time steps, the characteriser's bisection step, ngspice's current tolerances, the curvature of the table), and at each point the two edges of a figure lie more than twice the tolerance apart. The first run of these decks found the kit's flip-flop still settling from D at the slow corner, 0.3 ns before the clock, and its RESET_B's charge counted with no supply. Both were mended in the characteriser, which moved the kit's clock to Q at the slow corner by 2 % and its energy per clock edge there by 5.5 %.

## Voter bench and Monte Carlo

benches/voter.sp is the bench of the voter rows. It instantiates stave_maj3_1, which signoff supplies as the extracted netlist, with 5 fF on Y. A transient steps through the eight input vectors, 2 ns each, and reads A, B, C and Y 100 ps before the end of each. `vectors` counts the distinct vectors read, and `errors` those whose Y lies on the wrong side of VDD/2. Six DC sweeps in 1 mV steps then give the switching threshold of each input, with the other two split one low and one high, in both splits, and each is printed as `threshold_frac`, a fraction of VDD. signoff runs the plain rows at both corners and the sampled rows with 200 mismatch samples at the typical corner. In the sign-off run behind reports/monte_carlo.md and reports/voter_threshold.md every vector was right at both corners and in every sample, the thresholds at typ lay from 0.4936 to 0.5037, and over the samples from 0.4725 to 0.5240, 0.122 inside the limits.

`make studies` runs after the sign-off. scripts/mc_report.py reads every sample from build/signoff/stave/spec/values.csv and writes reports/monte_carlo.md: for each sampled row the share of samples that met it, its margin (the worst value against the limit) and every miss with its sample number and value, together with signoff's version and verdict. A missing or garbled values.csv, a row that the limits do not name, a sample missing from 1 to the row's count and a sampled row without values that is not pending all stop it. signoff lists a value that one run prints twice only once, so a sample may hold fewer values than another. The C splits of the voter print equal thresholds on the schematic, so the report counts samples and never values.

scripts/voter_threshold.py compares the six thresholds at typ with a second simulation, benches/voter_dc.sp, which bisects each one on operating points of the same extracted netlist, and writes reports/voter_threshold.md. They agree within 4e-5 of VDD against a tolerance of 2e-4. Thresholds of different inputs lie at least 2.9e-3 apart and A's two splits 1.0e-2, so an exchanged input or split of A is caught. The two splits of B, and those of C, lie less than 2e-4 apart, because the deciding device sits in the same place of the stack in both, so an exchange within those pairs is not caught.

## LEF

lef/stave.lef is written by `python -m stave.lef` from the GDS. Each pin lists its Metal1 shapes in the .subckt order, inputs carry `ANTENNAGATEAREA` and outputs `ANTENNADIFFAREA`, both traced from the layout (the gate area that an input's poly reaches, and the contacted diffusion on an output's net). D of stave_dff_1 enters through a transmission gate and reaches no gate, so it carries the `ANTENNADIFFAREA` of that gate's diffusion instead. The flip-flop wires its two clock phases in Metal2 inside the cell, and every Metal2 shape is written as an OBS. The runs stay clear of the input pads and the output, cross only the ends of D's strap, and keep within y = 0.355 um to 3.425 um, M2.b clear of the Metal2 that the platform's power grid lands on the rails where its straps cross them (Cells, section stave_dff_1). Every macro names `SITE CoreSite`, which the kit defines in its cell LEF, `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`, and not in its technology LEF. A block of STAVE cells alone is floorplanned with the technology LEF, the kit's cell LEF and lef/stave.lef read in that order: OpenROAD's initialize_floorplan then makes CoreSite rows, while without the kit's cell LEF it reports the site unknown (ODB-0186).

Input pads are 0.32 um wide and at least 0.33 um tall, as on the kit's cells. The output strap of stave_inv_1 is 0.23 um wide. The outputs of the multi-finger INV, the NAND2 and the AOI21 are 0.30 um wide, which holds a Via1 with its enclosure and a grid step either side, and their drain bars are 0.30 um tall where the straps beside them leave room. The multi-finger INV also carries a 0.30 um arm over its last source column, and the AOI21 widens its pMOS column of Y to 0.30 um. The C pad of stave_maj3_1 lies between the Metal1 tracks of A and B, so it is 0.83 um long and 0.21 um tall, enough for a Via1 with its enclosure. It offers about a third of the via access points of the fewest kit input it is compared with, a listed miss (library:target:pin_access, section Routed block).

## PCells in KLayout

The library STAVE registers MosStack, Tap, Inv, Nand2, Aoi21, Maj3 and Dff. To place them in the editor, start KLayout from the project's root with

    klayout -e -rm klayout/stave_library.py

and pick the STAVE library in the library browser. A script that imports `stave` runs from the project's root with the root on its path, for example `PYTHONPATH=. .venv/bin/python my_script.py`. `from stave.library import library; library()` registers the library, and `make("Nand2", {"f": 2})` in `stave.library` returns a layout with one flat cell of that variant.

In a script, call `stave.library.check(pcell, params)` before `layout.create_cell(pcell, "STAVE", params)`. It raises ValueError naming the parameter for an unknown name, a wrong type or a value out of range, and `make()` and `write()` call it themselves. `layout.create_cell` does not raise. It prints an ERROR line, drops an unknown name without a word, and for a bad value returns an empty cell with no name that holds the error message as a text, and `layout.write` then writes a GDS that KLayout cannot read back. In the editor of the KLayout application 0.30.8, run under Xvfb and seen in screenshots (scripts use the Python module, pinned at 0.30.12 in requirements.txt), a bad value typed on a PCell's parameter page is shown in red above the fields and the instance keeps its last good values. The Instance tool then places the cell with those last good values. A cell that a script made with a bad value is drawn as the error message and traceback in black text at its origin.

| PCell | Parameter | Range as drawn |
|---|---|---|
| MosStack | type | n (sg13_lv_nmos) or p (sg13_lv_pmos) |
| | w | 0.30 um (max(Act.a, Cnt.a + 2 Cnt.c)) to 0.96 um (n) or 1.24 um (p), on the 0.005 um grid |
| | l | 0.13 to 1.0 um, on the grid |
| | gates | input names, comma separated, each given f gates side by side |
| | contacts | one letter per diffusion column, or empty for all `c`; `u` and `d` need two contact rows (w of 0.64 um or more) |
| | f | 1 to 16 |
| | ext_bottom, ext_top | 0.18 um (Gat.c) to 3.0 um |
| Tap | type | substrate (ptap1, with pSD) or well (ntap1) |
| | width | in um, a whole number of 0.48 um sites: 2 to 100 sites (0.96 to 48 um) for a substrate tap, 1 to 100 (0.48 to 48 um) for a well tap |
| Inv | f | 1 to 16 |
| | w_n, w_p | 0.30 to 0.96 um, 0.30 to 1.24 um |
| Nand2 | f | 1, 2, 4, 6 or 8 |
| | w_n, w_p | at f = 1: 0.30 to 0.96 um, 0.30 to 1.24 um; at even f: 0.64 to 0.96 um, 0.64 to 1.24 um |
| Aoi21 | f | 1 |
| | w_n, w_p | 0.30 to 0.96 um, 0.98 to 1.24 um |
| Maj3 | f | 1 to 4, the fingers of the output inverter |
| | w_n, w_p | 0.64 to 0.96 um and 0.64 to 0.97 um, adding up to at most 1.61 um |
| Dff | f | 1 or 2, the fingers of the output inverter (21 and 22 sites) |
| | w_n, w_p | 0.74 um and 1.04 um only, the width of the clock, master-inverter and slave-gate devices |

The contact letters of MosStack are `c` (every contact that fits), `s` (shared diffusion, no contact), `u` (all but the lowest), `d` (all but the highest), `t` (the top one) and `b` (the bottom one). A split column lets a Metal1 bar of another net pass over it inside the diffusion, which is how the multi-finger NAND2 and the AOI21 join their inner nodes without Metal2. A strap that holds a single contact is lengthened to the Metal1 minimum area (M1.d), away from the free end of a split column and otherwise towards the middle of the row, and a gate shorter than the GatPoly minimum area (Gat.e) is lengthened the same way. In a cell, the wiring covers both.

The ranges are narrower than the row allows where a split column needs a free contact row. A NAND2 with even f passes its series-node bars beside one-contact columns in both networks, so both widths need two contact rows. The AOI21 pMOS passes its inner node under the VDD contact and Y under the inner node, so it needs three (0.98 um). Odd f above 1 for NAND2 and more than one finger for AOI21 are not drawn, because their output would have to cross an inner-node bar in Metal1. MAJ3 joins its repeated A and B gates with two Metal1 tracks in the gap and puts the C pad between them, so its two widths together leave the gap 1.21 um for the three. A value out of range raises ValueError that names the cell's own parameter, before any GDS is written.

## Layout

| Item | Value |
|---|---|
| Site | CoreSite, 0.48 um by 3.78 um |
| Rails | Metal1, 0.44 um wide on y = 0 (VSS) and y = 3.78 um (VDD) |
| Taps | 0.30 um Activ strip under each rail with one contact per site, pSD over the VSS strip |
| NWell | y = 1.75 um to 4.17 um, 0.24 um past each side |
| Devices | nMOS Activ from y = 0.48 um, pMOS Activ up to y = 3.30 um, L = 0.13 um, contacted gate pitch 0.51 um |
| Pins | Metal1 on 8/0 and 8/2, labels on 8/25, in the .subckt order (output, inputs, VDD, VSS) |

A single-strip cell is ceil((n.f + 1) x 0.51 / 0.48) sites wide, and its diffusion is centred, so at n.f = 15 two neighbours' diffusions stand exactly Act.b (0.21 um) apart.

## Tests

pytest checks the widths against the sizing rule (INV for f = 1 to 8 and at f = 15, NAND2 for f = 1, 2, 4, 6 and 8, AOI21 at f = 1), every PCell parameter just past its limit and at it, the contact rows at every width on the grid, the library against build/gds by XOR, the schematics generated from parameters against the committed ones, the pin sizes of every row-cell variant, two places for a Via1 on each widened output in the committed LEF, the antenna areas of stave_inv_1 and stave_inv_2 against a hand calculation, the LEF writer on garbled inputs, the rule values in stave/tech.py against the kit's rule file, make itself, run in a copy of the project with one step made to fail, its check of the kit, the flow and the tools with FLOW_HOME unset, a PATH without ngspice, a PDK_ROOT without ihp-sg13g2 and a venv without the klayout module, the characteriser's parsing of ngspice output and its stops on a missing, short or non-numeric result (with a stand-in ngspice), the pick of the slowest side state in both orders, the push-out criterion of setup and hold just inside and just past 10 % and with a settled trial that fails or stands elsewhere, the settled trial of every point clear of both ramps, the energy and leakage accounting against hand calculations, the Liberty writer at each of its limits, the specify generator, the yosys mapping of the majority and its composite netlist, the Monte Carlo report and the threshold comparison at each of their limits and on missing or garbled inputs, and the fast input of stave_maj3_1 in the committed Liberty. For the flip-flop they check the parsing of each kind of its runs on committed log excerpts, the bisection's pick just past its limit in both directions, a run whose Q never captures, its Liberty writer and read-back, the kit's flip-flop read from an excerpt of the kit's Liberty, the report's interpolation of setup and hold against a hand calculation, its specify block with the timing checks, and its width and its clock to Q against the kit's in the committed LEF and report. The block's readers are tested on trimmed copies of real flow outputs and on hand-made cases: the router's log and our DEF sum at each edge of their tolerance, the DRC report, OpenSTA's reports with an unconstrained endpoint, a missing section or a garbled number, the stage check with a swapped edge and a doubled delay, the netlist audit with an added kit cell, a data buffer, a lost or re-mastered instance, pin access with a copy that is not unique, check_antennas on the clean block and on its report trimmed to one violation, with counts that disagree, are missing, printed twice or garbled, the share of a cell's width closed to vertical Metal2 against hand calculations (reaches that overlap, in both orders, and reaches just apart), and the comparison with a worse figure that has no explanation. The second simulations are tested on the kit cells' committed results: a copy of the tables with the edges of each kind exchanged, or with its value doubled, must fail, and each tolerance is tested just past its edge, a bracket of setup, hold or pulse width on both sides, and the point and FO4 tolerances against their steps. The off-grid check fails on a reading optimistic by just more than a bisection step and on a halved setup table, and passes a doubled one. The kickback measurement is tested on a real log excerpt, on missing, garbled or short logs and records, on each settling limit, on the worst pick in both orders, and on a capacitor between CLK and D whose move through 10 kOhm matches the RC step response by hand. scripts/budget.py, which .ci/run calls after `make check` to print each stage's time beside its budget line, is tested on a CI log with a stage missing, garbled, timed twice or unknown, and with a line just over its budget. The delay target of stave_maj3_1 is kept as a strict xfail, a listed miss whose reason names its row library:target:maj3_delay. The via access points of the MAJ3 inputs, and of every pin that reports/route_compare.md shows below its kit side, are kept the same way under library:target:pin_access, whose row must name each such pin with both figures. The vertical Metal2 that stave_dff_1 closes is kept under library:target:dff_metal2. `python -m stave.pending`, which pytest runs on the project, fails when an xfail is not strict or does not give raises=AssertionError, names no row of signoff/pending or names one that is missing, when a library:target: row is named by no xfail, and when a test is skipped. A strict xfail without raises= would pass on a missing Liberty file or tool, and a test shows that such a listed miss fails pytest once it gives raises=AssertionError. Our own test inputs are in tests/cases/, and the planted faults in tests/faults/.
