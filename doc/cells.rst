Cells
=====

Built cells
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices (finger width, um)
     - Sites
   * - stave_inv_1, stave_inv_2
     - Y = !A
     - nMOS 0.90, pMOS 1.24, f = 1 and 2
     - 3, 4
   * - stave_nand2_1, stave_nand2_2
     - Y = !(A & B)
     - series nMOS 0.90, parallel pMOS 1.10, f = 1 and 2
     - 4, 6
   * - stave_aoi21_1
     - Y = !((A1 & A2) | B)
     - nMOS 0.90, pMOS 1.24
     - 5
   * - stave_maj3_1
     - Y = (A & B) | (B & C) | (A & C)
     - nMOS 0.68, pMOS 0.93
     - 8
   * - stave_dff_1
     - Q takes D at the rising edge of CLK
     - clock and output stages nMOS 0.74, pMOS 1.04 (output pMOS 1.24), latch devices 0.30
     - 21

Ports are ordered output, inputs, VDD, VSS in the schematic and in the LEF (Q, CLK, D, VDD, VSS for the flip-flop). Each cell is a fixed instance of its PCell, and the ranges that each PCell draws are given in STAVE, section PCells in KLayout. Input pads are 0.32 um wide, as on the kit's cells. Output straps are 0.23 um wide on stave_inv_1 and 0.30 um wide, enough for a Via1 with its enclosure, on stave_inv_2, both NAND2 and stave_aoi21_1 (STAVE, section LEF).

stave_maj3_1
------------

The voter is a mirror carry gate, the inverting majority stage of a full adder, followed by an output inverter. The net between the two stages is the inner node. Both networks lie in one diffusion strip each, with the gates in the order A, B, C, A, B and then the inverter:

.. list-table::
   :header-rows: 1

   * - Column
     - nMOS
     - pMOS
   * - 0, 2
     - n2, joined by a bar over column 1
     - p2, joined by a bar under column 1
   * - 1, 5
     - VSS (bottom contact only)
     - VDD (top contact only)
   * - 3
     - inner node
     - inner node
   * - 4
     - n1, shared diffusion
     - p1, shared diffusion
   * - 6
     - Y
     - Y

The inner node runs in bars over both strips from column 3 to column 5 and crosses the gap there, where it meets the inverter's gate contact. The two A gates and the two B gates are joined by Metal1 tracks in the gap, A along its bottom and B along its top, with the C pad between them, so the cell uses no Metal2 and has no OBS beyond its inner nets. The three tracks need 1.21 um of gap, so w_n and w_p may add up to at most 1.61 um. A pad 0.21 um tall takes a Via1 with its enclosure, so the C pad is 0.83 um long and 0.21 um tall instead of the kit's 0.32 by 0.33 um. The A and B pads reach the kit's size. The first Y column steps right across the gap to stay M1.b clear of the inverter's gate contact.

C sits on the one device of its branch that touches the inner node, and it drives two gates against four for A and for B, so C is the input for a carry chain. In the committed Liberty at 40 ps input slew and 10 fF, at the typical corner, C takes 110.1 ps rising and 124.2 ps falling, and A, the slowest input, 118.5 ps and 139.9 ps. C is faster by 8.4 ps (7 %) rising and 15.7 ps (11 %) falling, and its input capacitance is 3.06 fF against 5.90 fF for A. At the slow corner C is faster than A by 14.4 ps rising and 25.1 ps falling.

The cell takes 8 sites (14.5 um2), against 13 sites (23.6 um2) for the majority that yosys maps onto two sg13g2_nand2_1 and one sg13g2_o21ai_1. reports/kit_compare.md sets it beside that composite, both characterised by our decks: at the typical corner its worst delay at 40 ps and 10 fF is 140 ps against 165 ps, with 37 % less leakage and 19 % less switching energy.

The architecture's delay target of the cell, 100 ps at 40 ps and 10 fF (STAVE architecture, section Sizing and the row), is missed by 40 %. The third review of the plan (STAVE design review, finding T5) judged that no two-stage static majority reaches 100 ps at this load, so the target stays a listed miss. The inner node rises through two pMOS in series and carries the drains of both networks and the inverter's gate, so the first stage is loaded mostly by itself and wider devices hardly help. reports/maj3_sizing.md (``make sizing``) runs every arc of the schematic at that point for widths across the drawn range and beyond it. Every size that fits the row lies between 148 ps and 191 ps, and even 0.96 um and 1.24 um, which would need Metal2 for one of the tracks, gives 143 ps. The schematic reads 150.7 ps at the library's widths against 139.9 ps for the extracted layout. The miss stands on signoff/pending as library:target:maj3_delay, and pytest keeps it as a strict xfail (``test_worst_arc_meets_the_delay_target``) whose reason names that row.

The C pad pays for the two Metal1 tracks around it. OpenROAD's pin_access finds 5.3 via access points per placement on it when it enumerates every class, against 16.1 on the fewest input of the kit cells of the yosys map (sg13g2_o21ai_1 A2), while A and B offer 45 and 33 (reports/route_compare.md, written by ``make route_compare``). This misses the architecture's aim that our pins give the router as many via access points as the kit's (STAVE architecture, section PCells), and it stands on signoff/pending as library:target:pin_access, kept by pytest as the strict xfail ``test_every_maj3_input_offers_as_many_via_access_points_as_the_inputs_of_its_kit_map``. It matters most in a carry chain, where every carry lands on C. The routed block still closes on both libraries, and reports/route_compare.md gives the violations after the first pass of the detailed router and the passes to zero for each. Moving the A track to Metal2 under an OBS, which the architecture allows for this cell, would free the gap for a full C pad.

f counts the fingers of the output inverter, from 1 to 4. The majority stage keeps one finger per input, because a second finger would double the load on the inner node as well as the drive. The cell is ceil((5 + f + 1) x 0.51 / 0.48) sites wide, 8 to 11 sites.

stave_dff_1
-----------

The flip-flop is a static master-slave pair of transmission-gate latches. Two inverters make its own clock phases, clkb from CLK and clkp from clkb. The master is transparent while CLK is low and the slave while CLK is high, and each latch closes its loop through a clocked inverter that is enabled in the other phase. Q is driven by an output inverter from the slave's storage node s, so a load on Q never reaches a node that holds the state.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Gates
     - Width (um, nMOS / pMOS)
   * - clock inverters
     - N0/P0 CLK to clkb, N1/P1 clkb to clkp
     - CLK, clkb
     - two fingers of 0.74 / 1.04 each
   * - master gate
     - N2/P2, D to m
     - clkb / clkp
     - 0.30 / 0.30
   * - master inverter
     - N3/P3, m to mb
     - m
     - 0.74 / 1.04
   * - master feedback
     - N4-N5, P4-P5 in series, mb to m
     - clkp and mb / clkb and mb
     - 0.30 / 0.30
   * - slave gate
     - N6/P6, mb to s
     - clkp / clkb
     - 0.74 / 1.04
   * - slave inverter
     - N7/P7, s to sb
     - s
     - 0.30 / 0.30
   * - slave feedback
     - N8-N9, P8-P9 in series, sb to s
     - clkb and sb / clkp and sb
     - 0.30 / 0.30
   * - output inverter
     - N10/P10, s to Q
     - s
     - 0.74 / 1.24, f fingers

Clock to Q runs through three stages after the CLK edge: the clock inverters, the slave gate into s and the output inverter. The devices on that path (both clock inverters, the master inverter that drives the slave gate, the gate itself and the output inverter) are wide, and every device that only holds a state is at the narrowest contacted width, 0.30 um, so that it loads the fast nodes as little as possible. D enters the master through its transmission gate with no input inverter, which saves two devices and a stage of setup.

Each row holds six diffusion strips, broken where the device width changes. The clock inverters share one strip of five columns, with the clkb inverter's two fingers between those of the clkp inverter. A transmission gate or clocked inverter takes clkb on one row and clkp on the other, so its gate is cut in the gap and contacted twice, at 1.52 um and 2.00 um, each contact with a Via1 to Metal2. clkp runs in Metal2 over the nMOS row and clkb over the pMOS row, 2.1 um apart, and short Metal2 jogs join them to the contacts in the gap. Where they pass the column that carries D, both runs step towards the rails and cross only the ends of D's strap, well clear of its pad. All Metal2 of the cell stays between y = 0.355 um and 3.425 um, M2.b (0.21 um) clear of the Metal2 landing of the power grid's via stacks, which spans 0.145 um either side of each rail's centre line where a strap crosses the rail. A version that stepped the runs closer to the rails passed every check of the cell and failed M2.b against those vias in the routed block, and pytest now holds every cell to that band. The first layout ran both clocks on neighbouring Metal2 tracks in the gap, 0.28 um apart. Because the two clocks switch in opposite directions, that coupling counts about twice, so the runs were moved apart and the clock inverters given two fingers. Every other net stays in Metal1 and GatPoly, and the LEF covers the Metal2 with OBS. The runs and their jogs close most of the cell's width to vertical Metal2, where sg13g2_dfrbpq_1 wires its clocks in Metal1 and closes none (reports/route_compare.md, section Metal2 over the cells). The architecture keeps Metal2 free wherever the kit's cells manage without it (STAVE architecture, section PCells), so this stands on signoff/pending as library:target:dff_metal2, kept by pytest as the strict xfail ``test_the_dff_leaves_vertical_metal2_as_open_as_the_kits_flip_flop``. Clock phases in Metal1 and GatPoly within the 21 sites are not drawn yet. The pins are drawn for the router. CLK is a pad of 0.50 by 0.69 um, which reaches down past the VSS strap of column 3, cut to its lowest contact for the purpose. D is a pad of 0.32 by 0.96 um on the strap of the master gate's diffusion, and Q a 0.23 um strap widened to 0.58 um over the middle 1.72 um of its length. With the pitch of OpenROAD's pin_access copies set to clear the flip-flops, each offers at least as many via access points as the kit's (STAVE, section Routed block).

The cell takes 21 sites (38.1 um2), against 27 sites (49.0 um2) for sg13g2_dfrbpq_1. The kit has no flip-flop without a reset, so reports/kit_compare.md sets the cell beside sg13g2_dfrbpq_1 with RESET_B held high, both characterised by our decks, and most of the width saving comes from having no reset devices. At the typical corner, 40 ps CLK slew and 10 fF, clock to Q is 142.0 ps rising and 139.5 ps falling, against 169.5 ps and 176.5 ps for the kit's cell, so the worst edge takes 0.80 of the kit's (0.79 at the slow corner), within the architecture's target of 0.9. The same design costs elsewhere:

* Setup is 42.3 ps against 169.3 ps and hold 32.4 ps against -27.8 ps at 40 ps slews at the typical corner, the worse D edge of each, both flip-flops by the criterion of section Setup and hold (reports/kit_compare.md, from the characterisation of the CI run in STAVE, section Sign-off). With no input inverter, D reaches the master node one stage sooner, and it must stay until both halves of the master gate have closed, one and two clock inverter delays after the edge. The routed block's worst hold slack at the slow corner is therefore smaller than on kit registers (STAVE, section Routed block).
* D drives the master node through the open gate, so each clock edge moves the net that drives D. With stave_inv_1 driving D, the worst move is a CLK fall after D changed in the high phase, 0.086 of VDD at the typical corner and 0.075 at the slow one, within the architecture's 0.1 of VDD, against 0.004 for the kit's cell, whose D enters through an inverter (reports/kit_compare.md, section D kickback).
* D presents 5.7 fF against 2.0 fF, because its source charges the master node through the open gate. CLK presents 6.4 fF against 3.3 fF, because both clock inverters have two fingers.
* The energy per clock edge is 1.39 of the kit's, from the same clock inverters. Leakage is 0.86 of the kit's.

f sets the fingers of the output inverter, 1 (21 sites) or 2 (22 sites). The clock and latch devices keep their widths, so w_n and w_p take only 0.74 um and 1.04 um.

Setup and hold
~~~~~~~~~~~~~~

Setup and hold of every flip-flop, ours and the kit's in the comparison, are the offsets of D from the clock edge at which clock to Q has grown by 10 % over its settled value, with Q at the new value (setup) or the old one (hold). Both offsets and clock to Q are taken at half swing, with Q loaded by 1 fF. At each point of the table the deck first runs a settled trial, with the whole D ramp 0.5 ns clear of the whole clock ramp, and then bisects the offset until its bracket is 1 ps wide or less. Neither the clock ramp nor the D ramp under test starts until 0.5 ns after the storing pulse, or in a hold trial until D has stood 2 ns at the level that the hold keeps, which the kit's flip-flop needs at the slow corner, and each trial judges Q 0.5 ns after the later of its two ramps. Near the 10 % line clock to Q moves only about 0.2 ps per ps of offset, so ngspice runs these trials with a truncation-error tolerance (trtol) of 0.005 under a largest step of 20 ps, which shrinks the step wherever the cell switches. A trial works when Q ends within 0.1 of VDD of the value expected and crossed half swing no later than 1.1 times the settled clock to Q after the clock's half swing. A trial judged by capture alone would pass where Q arrives late, and a path timed with such a setup is shorter than it is. Minimum pulse width is still judged by capture. The tables run over the seven slews of the delay tables, four of them below 0.5 ns, where the figures bend most, so that a bilinear reading between points stays close to a simulation there (reports/kit_compare.md, section Second simulations). reports/setup_hold.md searches eight points of stave_dff_1 again by the same criterion in decks of its own, at a fixed step of 2 ps checked at 1 ps, and pytest holds the committed Liberty within 5 % or 2 ps of it.

Planned cells
-------------

The cells below are not built yet. Each stays on signoff/pending until it passes. Their targets are those of STAVE architecture, section Sizing and the row, as the third review of the plan set them. Delays are the worst arc at 40 ps and 10 fF at the typical corner, and every kit figure comes from our characteriser on the kit's extracted netlist in the same run. A landed cell that misses its target goes on signoff/pending as library:target:NAME with the figure measured and the study behind it.

.. list-table::
   :header-rows: 1

   * - Cell (step)
     - Width
     - Delay
     - Kit comparison
   * - stave_aoi22_1 (5)
     - 6 sites
     - falling arcs at most 0.9 of sg13g2_a22oi_1's, the worst arc at most sg13g2_a22oi_1's
     - sg13g2_a22oi_1, 6 sites
   * - stave_oai22_1 (5)
     - 6 sites
     - the worst arc at most sg13g2_a22oi_1's, its dual with the same stack depths
     - the yosys map (sg13g2_or2_1 and sg13g2_o21ai_1, 10 sites)
   * - stave_lingsum_1 (5)
     - at most 10 sites
     - at most 0.9 of the yosys map
     - the yosys map (sg13g2_nand2_1 and sg13g2_xnor2_1, 12 sites)
   * - stave_mux2_1 (5)
     - at most 9 sites
     - at most 0.9 of sg13g2_mux2_1
     - sg13g2_mux2_1, 10 sites
   * - stave_xor2_1 (5)
     - at most 8 sites
     - at most 0.9 of sg13g2_xor2_1
     - sg13g2_xor2_1, 8 sites
   * - stave_tmrdff_1 (6)
     - at most 71 sites
     - clock to Q at most 0.85 of the sum of sg13g2_dfrbpq_1's clock to Q and the mapped majority's worst arc
     - three sg13g2_dfrbpq_1 and the mapped majority, 94 sites

Each of the Ling cells, MUX2 and XOR2 is added to the routed block in the landing that brings it. The rules listed with the TMR flip-flop and the filter came from the second review of the plan, and they bind the design and its benches when the cell is built.

stave_tmrdff_1 (step 6)
   Three flip-flops that capture D at the rising edge of CLK and a MAJ3 voter on their outputs.

   * Each of the three flip-flops has its own clock inverters, and the copies share no internal node before the voter. Three 21-site flip-flops and the 8-site voter take the 71 sites of the target.
   * The upset bench strikes the internal clock nodes of each copy as well as the storage nodes, and Q must hold through every strike.
   * The upset bench takes the swing of a struck flip-flop as the settled change: the output just before the next clock edge, after the strike current has ended, less its value before the strike. A strike that the latch recovers from gives no swing.
   * Setup, hold and minimum pulse width are found with a pass test that requires all three internal flip-flop outputs, probed in the extracted netlist, to have captured the right value. A trial judged at Q alone would pass when only two copies capture.

stave_dvfilt_1 (step 6)
   A votes with two delayed copies of itself (delays tau and 2 tau), so an isolated pulse shorter than tau never reaches Y.

   * The reject and pass pulses are applied in both polarities: high pulses from a low input and low pulses from a high input. The bench reports the worst excursion of Y from its resting level.
   * tau is measured for the rising and the falling edge of both delay stages, and each of the four figures is held to the filter_tau limits. With unequal edges a low-going pulse shorter than tau can otherwise leave two overlapping low taps and reach Y.
