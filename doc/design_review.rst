Design review
=============

The plan was reviewed once before any design work, a second review of the plan added four cases, a third review set the delay and width target of each cell, and a fourth read the step-6 plan and the budget. Each finding has a test or a run, or the step of the build order that will bring one. Runs named here are the CI run of ``make check`` on a clean clone.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - OAI22 output fed straight into the Ling spine; 0x22 + 0x02 gives a wrong sum
     - high
     - stave_inv_1 after each OAI22, off the carry path, and a signal table for every sum bit
     - step 5: Icarus check over all 2^17 vectors and the fault ling_sum_wrong_bit (pending rows library:study:ling_icarus, library:fault:ling_sum_wrong_bit)
   * - R2
     - new row cells break the routed check from step 5 on
     - high
     - each step that adds a row cell adds it to the routed block in the same landing
     - ``signoff run`` whole in CI; from step 4 its routed check passes on block/central/, which uses every row cell, and no routed row is pending (STAVE, section Routed block); stave_dff_1 replaced the kit registers of that block in the landing that brought it
   * - R3
     - spec rows and fault rows added to locked files later
     - high
     - every bench, spec row and planned fault is in the locked limits and pending list from the start
     - the lock check of every ``signoff run``; CI's run passes it, and signoff/pending was only narrowed (the stave:logic row left it)
   * - R4
     - benches never ran at the slow corner
     - high
     - a plain row beside each sampled row, tau bounded at 150 to 450 ps
     - step 6: plain filter rows at slow_1p08V_125C (pending row stave:spec:filter_*)
   * - R5
     - upset bench passes when the strike flips nothing
     - high
     - tmr_struck, strikes in the hold phase holding 0 and 1, and the fault tmr_weak_strike
     - step 6: tmr_struck and the fault (pending rows stave:spec:tmr_*, library:fault:tmr_weak_strike); see also case S4
   * - R6
     - KLayout-PEX study vanishes with CI green
     - high
     - the study is part of ``make check`` and fails on a missing interpreter or a failed extraction
     - step 7 (pending row library:study:klayout_pex)
   * - R7
     - abutment lays only 500 junctions
     - high
     - no check of our own; STAVE, section Sign-off, states the count
     - ``signoff run`` abutment in CI lays all 189 junctions of the seven cells (2N^2 + 13N with N = 7); the section Sign-off of STAVE gives the count and the sampling from 13 cells on
   * - R8
     - MC report cannot list every miss from report.json
     - medium
     - scripts/mc_report.py reads values.csv
     - pytest ``test_two_misses_are_both_listed_whatever_their_order`` (samples 17 and 142 of 200, in both orders), ``test_a_missing_values_file_fails``, ``test_a_garbled_values_file_fails``, ``test_a_missing_sample_fails``, ``test_an_unknown_row_fails`` and ``test_a_value_just_past_a_limit_is_a_miss_and_one_just_inside_is_not``; ``make studies`` in CI writes reports/monte_carlo.md from the 200 samples of voter_errors_mc and voter_threshold_mc of that run's sign-off. The filter and upset rows join it in step 6
   * - R9
     - sizing rule does not fit complex and sequential cells
     - medium
     - the rule is tested on single-strip gates only; other cells get width targets
     - pytest ``test_inverter_width_follows_the_rule`` (f = 1 to 8), ``test_nand2_width_follows_the_rule``, ``test_aoi21_width_follows_the_rule``, ``test_fifteen_gates_leave_exactly_act_b_to_the_neighbour``, ``test_no_cell_is_wider_than_its_kit_counterpart`` (stave_maj3_1 at its own target of 8 sites), ``test_maj3_width_counts_its_five_gates_and_the_inverter``
   * - R10
     - PCell width limit admits devices that break DRC
     - medium
     - lower bound max(Act_a, Cnt_a + 2 Cnt_c) = 0.30 um from stave/tech.py
     - pytest ``test_a_value_past_its_limit_is_refused_and_nothing_is_written`` (w = 0.29 um); ``make variants`` signs off drc and lvs of every PCell at w = 0.30 um and at the other ends of its ranges, so pytest no longer runs the kit's deck itself
   * - R11
     - two planted faults repeat the heaviest work
     - medium
     - ``make char`` and ``make lib`` are separate, filter_short_delay aims at the plain row
     - the fault char_swap_edges in ``signoff run``: its build is ``make lib`` alone on the kept results, and it fails the one arcs item stave_inv_1/typ_1p20V_25C/delay/A-Y/fall; filter_short_delay comes in step 6 (pending row library:fault:filter_short_delay)
   * - R12
     - CI budget has no room left
     - medium
     - 53-minute budget on two cores, each line measured at its step and printed by CI
     - CI prints the time of each stage beside its budget line; on two cores a whole CI run of a65d507 took 1144 s, 346 s of it in ``signoff run``, 330 s in characterisation and 55 s in the block's flow (STAVE, section Sign-off)

Notes of the first review that needed no fix of their own
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Note
     - Plan
     - Test or status
   * - N1
     - the filter's claim holds for isolated pulses only
     - stated in the plan and in Cells, section Planned cells
     - not built yet; pending row library:cell:stave_dvfilt_1
   * - N2
     - the voter's threshold sits near 0.47 to 0.50 VDD with a mismatch sigma near 0.01 VDD
     - none needed
     - the voter_threshold rows of ``signoff run`` and reports/monte_carlo.md (STAVE, section Voter bench and Monte Carlo)
   * - N3
     - ORFS's resizer could swap a STAVE cell for a kit cell of the same function
     - every STAVE instance dont_touch, the kit's logic cells DONT_USE
     - ``python -m stave.block check`` in ``make block`` fails on a lost, re-mastered or added logic cell (pytest ``test_an_added_kit_logic_cell_fails``, ``test_a_source_instance_with_another_cell_fails``, ``test_a_buffer_on_a_data_net_fails``, ``test_a_missing_source_instance_fails``); the routed check of ``signoff run`` passes on every row cell as drawn
   * - N4
     - the kit's plain schematic gives 76 to 78 ps FO4 in ngspice
     - kit figures come from our characteriser on the kit's extracted netlists
     - reports/kit_compare.md (STAVE, section Characterisation); its kit figures are simulated again, one point for each kind, by ``python -m stave.char.crosscheck`` in ``make report``, and pytest ``test_tables_with_exchanged_edges_fail``, ``test_tables_with_a_doubled_value_fail``, ``test_flip_flop_tables_with_exchanged_edges_fail`` and ``test_a_doubled_clock_energy_fails`` show each kind failing on a copy of the tables with its edges exchanged or its value doubled

Second review
-------------

The second review read the plan and the specification without simulating. All four cases concern cells and benches of step 6, which are not built yet, so each is carried as a rule in Cells, section Planned cells, and stays on signoff/pending until its part passes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Rule
     - Status
   * - S1
     - Shared clock inverters in the TMR flip-flop let one strike load D into all three copies
     - each copy has its own clock inverters and no shared node before the voter; the upset bench strikes the clock nodes too
     - not built yet; pending rows library:cell:stave_tmrdff_1, library:study:tmr_upset
   * - S2
     - setup, hold and pulse width judged at the voted Q hide a copy that missed the data
     - a trial passes only when all three internal outputs have captured
     - not built yet; pending row library:cell:stave_tmrdff_1
   * - S3
     - unequal rise and fall delays in the filter let a short low-going pulse reach Y
     - reject and pass pulses in both polarities, tau for both edges of both stages
     - not built yet; pending rows library:cell:stave_dvfilt_1, stave:spec:filter_*
   * - S4
     - tmr_struck counts the swing during the strike, so a recovered latch passes
     - the swing is the settled change before the next clock edge
     - not built yet; pending rows library:study:tmr_upset, stave:spec:tmr_*

Third review
------------

The third review read the delay and width targets of STAVE architecture, section Sizing and the row, against the kit's netlists, LEF and Liberty, with ngspice runs of the kit's topologies. T2 to T4 concern cells that are not built yet, so their targets are carried in Cells, section Planned cells, and are judged in the kit comparison when each cell lands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Target now
     - Test or status
   * - T1
     - the DFF target was set against dfrbpq_1's reset arc, so it asked for parity, not a gain
     - clock to Q at most 0.9 of dfrbpq_1's in the same run, and the comparison says that most of the width saving comes from having no reset
     - the stave_dff_1 section of reports/kit_compare.md, written by ``make report`` from one characterisation run of both cells on their extracted netlists: 0.80 at typ_1p20V_25C (142.0 ps against 176.5 ps, worst edges at 40 ps and 10 fF) and 0.79 at slow_1p08V_125C, with the sentence on the reset; pytest ``test_clock_to_q_is_at_most_0_9_of_the_kits_in_the_same_run`` and ``test_stave_dff_1_is_at_most_21_sites`` read the committed report and LEF; ``python -m stave.char.crosscheck`` simulates the kit flip-flop's clock to Q, energy per clock edge, setup, hold and pulse width again in decks of its own, while signoff's arcs check does so for stave_dff_1
   * - T2
     - AOI22 at 0.9 of a22oi_1 cannot fit 6 sites, because its worst arc rises through two pMOS in series
     - falling arcs at most 0.9 of a22oi_1's, the worst arc at most a22oi_1's
     - not built yet; pending row library:cell:stave_aoi22_1
   * - T3
     - LINGSUM was compared with and2_1 and xor2_1, a chain that yosys does not pick
     - at most 10 sites and 0.9 of the yosys map (nand2_1 and xnor2_1)
     - not built yet; pending row library:cell:stave_lingsum_1
   * - T4
     - OAI22 at 0.8 of its yosys map was met by any single-stage OAI22
     - the worst arc at most a22oi_1's, with the map beside it in the report
     - not built yet; pending row library:cell:stave_oai22_1
   * - T5
     - the MAJ3 target of 100 ps lies below the floor of any two-stage static majority at 10 fF, and the TMR bound was not a number
     - the MAJ3 target stays a listed miss; the TMR clock to Q is bound at 0.85 of dfrbpq_1's clock to Q plus the mapped majority's worst arc
     - stave_maj3_1 takes 139.9 ps (committed typical Liberty, from the characterisation of the CI run in STAVE, section Sign-off) and stands on signoff/pending as library:target:maj3_delay, with reports/maj3_sizing.md as its study; pytest keeps it as the strict xfail ``test_worst_arc_meets_the_delay_target``, and ``test_every_expected_failure_of_the_project_is_a_listed_miss`` reads signoff/pending and fails when that row is missing from it, as ``test_a_listed_miss_without_its_row_fails`` shows on a case in tests/cases/pending; every listed miss gives raises=AssertionError, so that ``test_a_listed_miss_that_cannot_read_its_input_fails_pytest`` shows a missing input failing pytest instead of reading as the miss; the TMR bound comes with step 6 (pending row library:cell:stave_tmrdff_1)

Fourth review
-------------

The fourth review read the step-6 plan and the budget, and worked its cases on the extracted stave_dff_1 and stave_maj3_1. U1 and U2 concern the upset benches of step 6, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Fix
     - Test, run or status
   * - U1
     - tmr_struck read 0.83 VDD at slow on a correct flip-flop, because the struck copy had not settled 20 ps before the next edge of a 1 ns clock
     - the benches run at a 1.5 ns period and print their slowest strike-to-settle time, below two thirds of the period
     - not built yet; pending rows stave:spec:tmr_*, library:study:tmr_upset
   * - U2
     - strikes on consecutive copies overlapped, so two copies were wrong together
     - one copy's strikes in consecutive periods, a quiet period before the next copy, and a measure that voids a run whose copies disagree before a strike
     - not built yet; pending rows stave:spec:tmr_*, library:study:tmr_upset
   * - U3
     - the last budget line was over before the work it holds, with the route comparison at 428 s of a 1844 s CI
     - the Budgets table item by item, the kit's cells characterised at the report's points only, the route comparison cut to what its report needs
     - scripts/budget.py prints each stage of ``make check`` beside its line, tested by pytest ``test_every_stage_is_summed_into_its_line``, ``test_a_line_just_past_its_budget_is_over``, ``test_a_missing_or_garbled_stage_fails`` and ``test_every_timed_stage_of_the_makefile_has_a_budget_line``; the CI run of f78c45b on two cores (STAVE, section Sign-off), on a host that took 260 s for pytest against 113 s before: characterisation 1548 s against 960 s (608 s in the run of d8d0a33, before the trials of stave_dff_1 ran at a truncation-error tolerance of 0.005 bisected to 1 ps), second simulations with the setup and hold bench 269 s against 120 s, route comparison 252 s against 150 s, the whole CI 3032 s against 3360 s (1300 s targeted by the repair), each over target listed as library:target:ci_time, all against 532 s, 256 s, 428 s and 1844 s in the CI of the DFF landing

