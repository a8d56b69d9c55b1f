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

Ports are ordered Y, inputs, VDD, VSS in the schematic and in the LEF. Each cell is a fixed instance of its PCell, and the ranges that each PCell draws are given in STAVE, section PCells in KLayout. Output straps are 0.23 um wide and input pads 0.32 um wide, as on the kit's cells.

Planned cells
-------------

The cells below are not built yet. Each stays on signoff/pending until it passes. The rules listed with the TMR flip-flop and the filter came from the second review of the plan, and they bind the design and its benches when the cell is built.

stave_maj3_1 (step 3)
   Mirror carry gate followed by an output inverter. The net between the stages is the voter's inner node.

stave_dff_1 (step 3)
   Rising-edge D flip-flop, at most 21 sites.

stave_aoi22_1, stave_oai22_1, stave_lingsum_1, stave_mux2_1, stave_xor2_1 (step 5)
   The Ling adder's cells, each added to the routed block in the landing that brings it.

stave_tmrdff_1 (step 6)
   Three flip-flops that capture D at the rising edge of CLK and a MAJ3 voter on their outputs.

   * Each of the three flip-flops has its own clock inverters, and the copies share no internal node before the voter. The width target of 66 sites is kept only if it can be met this way; three 21-site flip-flops and the 8-site voter take 71.
   * The upset bench strikes the internal clock nodes of each copy as well as the storage nodes, and Q must hold through every strike.
   * The upset bench takes the swing of a struck flip-flop as the settled change: the output just before the next clock edge, after the strike current has ended, less its value before the strike. A strike that the latch recovers from gives no swing.
   * Setup, hold and minimum pulse width are found with a pass test that requires all three internal flip-flop outputs, probed in the extracted netlist, to have captured the right value. A trial judged at Q alone would pass when only two copies capture.

stave_dvfilt_1 (step 6)
   A votes with two delayed copies of itself (delays tau and 2 tau), so an isolated pulse shorter than tau never reaches Y.

   * The reject and pass pulses are applied in both polarities: high pulses from a low input and low pulses from a high input. The bench reports the worst excursion of Y from its resting level.
   * tau is measured for the rising and the falling edge of both delay stages, and each of the four figures is held to the filter_tau limits. With unequal edges a low-going pulse shorter than tau can otherwise leave two overlapping low taps and reach Y.
