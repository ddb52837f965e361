Design review table
===================

The plan of weftpad was reviewed once before design work began, and the review accepted ten findings. This table gives each finding by the number that the review gives it, with the test or run of this project that covers it. Where no test covers a finding yet, the table names the part that is still missing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Finding
     - Coverage in this project
   * - 1
     - Mismatch samples on the slice bench would overrun the CI time limit.
     - Covered. The mismatch samples run on the carry gate alone, 30 samples at the typical corner over its 162 codes in the row ``onerail_cla4``, and the carry gate's planted faults name the cell row ``onerail_cells``. The slice bench ``slice512`` runs its 512 combinations at the two corners without samples, and its two runs took 500 s and 506 s of ngspice in the CI run that the Benches manual gives under Slice and eight-bit benches. ``make check`` prints the ngspice time of every bench run after sign-off.
   * - 2
     - The time budget held only on eight cores and had no row for the die.
     - Partly covered. ``make check`` and ``.ci/run`` print the wall time of each step and the total, and the ngspice time of each bench run, but only the tool, the row template, the three row cells, their benches and the routed demo block exist to be timed. The die flow, whose cost the finding concerns, is not built.
   * - 3
     - Characterising the carry gate one point per run would take thousands of runs.
     - Covered. The characteriser sweeps each table in one ngspice process, searches the slowest side states in long transients at the typical corner only and reuses them at the slow corner, and prints its decks, analyses and ngspice seconds for each cell and corner in ``make check``. doc/characterisation.md gives the figures of the CI run.
   * - 4
     - An operand launched on the precharge edge can race the clock into the gates.
     - Partly covered. The operand pins of the generator gate carry setup to CLK rising and hold after CLK falling in both Liberty files, and ``make check`` compares them with a second simulation, since sign-off cannot simulate an operand that moves while CLK is high. The demo block's constraints pulse SCLK inside CLK's low phase without declaring the clocks asynchronous, and ``make demo`` prints OpenSTA's worst setup and hold checks at the operand pins from the routed database with its extracted parasitics. doc/demo.md gives the slacks of a named run at both corners. The report is printed and gates nothing, and the die's capture latch and clock buffer, whose fall delay the finding names, are not drawn.
   * - 5
     - Shifting the scan chain while the clock is high breaks the monotonic inputs.
     - Not covered yet. The capture latch and the die's scan test in Icarus are not built.
   * - 6
     - The clamp's leakage and clamping limits could not both hold at the hot corners.
     - Covered. ``signoff/weftpad_io.toml`` names the four pad corners with fast-hot, and the rows clamp_leakage_typical and clamp_leakage hold the supply pad's leakage at 1.2 V to 100 nA at the typical corner and 25 uA at every corner. The pad's clamp of 1200 um of sg13_lv_nmos at the least length meets both, with 56.6 nA at typical and 13.7 uA at fast-hot, and holds the discharge to 2.338 V at the slow corner, in the run that doc/pads.md names. Its trigger capacitor is a MIM.
   * - 7
     - The RC window of the clamp allowed a crowbar at power-up and a clamp that releases too early.
     - Covered. The trigger's time constant is 1.239 us at the slow corner and 0.616 us at fast-hot, and ``make check`` compares it and the on-time with a hand calculation from the drawn resistor and capacitor. The bench clamp_powerup judges the peak current of a 100 us ramp and the current 20 us after it against the static leakage at every corner, and the planted fault clamp_resistor_open, whose clamp stays on through the ramp, must fail the peak. The specification's rows of the discharge and the power-up stand in ``signoff/pending`` as rows of the command, because they give no reason for a deck without a corner supply, and the configuration's own rows with the same bounds stand in for them.
   * - 8
     - The length bound of a pair could not hold for a pair that turns back into its own row.
     - Partly covered. The compactor puts the Metal1 pins of each pair of a cell on adjacent Metal2 tracks, true rail first, and the CTest cases ``pairs_sit_on_adjacent_tracks_true_rail_first`` and ``every_cell_keeps_its_pairs_on_adjacent_tracks`` hold the three row cells to it. ``weftpad pairs`` measures the two wires of every pair in a routed DEF, and ``make check`` prints its table for OpenROAD's routing of the demo block, where the pairs are not balanced. The pair router is not built, so the row pair_length stays pending.
   * - 9
     - The routed block would lose the clock buffer and leave the reference gate unused.
     - Partly covered. The flow's hook marks every ``wp_*`` instance dont_touch before the floorplan and fails unless all are marked, and the OpenSTA report counts the marks in the database again. The block routes, and sign-off's routed check finds all three row cells in it. The clock buffer and the reference gate, which the finding names, are not drawn yet, and they join the block when they are.
   * - 10
     - The adder supply could join the core supply through the wells and taps of the kit's pads.
     - Partly covered. The rail-break ``wp_railbreak`` is four pad sites wide and cuts vdd on Metal3 to TopMetal1 and the vdd well, tap and Metal1 strips, so the kit pads' wells on either side end 2.76 um apart, and the kit's DRC finds nothing in it or in the ring test strip, which checks NW.b1 between those wells. The project's ring check ``weftpad ring`` follows metal, vias, contacts, diffusion away from gates, well taps and NWell, and the row ring_paths of ``signoff/weftpad_io.toml`` holds the strip to no path from VDD_ADD to another supply. ``make check`` compares the check with KLayout's own net extraction on the strip and on a strip whose rail-breaks leave the well whole, where both find VDD_ADD joined to vdd, and the planted fault ``railbreak_short_ring`` keeps the vdd rail on Metal3 and must give two paths. The entry ``railbreak_short``, which asks the same of the row ring_paths, stays pending, because sign-off cannot extract a strip whose ports are shorted. The strip holds the supply pad ``wp_padvdd_clamp`` between the two rail-breaks. The die with its own pad and grid script is not built.

Second review
-------------

A second reading of the plan and the specification raised two more cases. Each case stands as a row of ``signoff/pending`` until the part that it concerns exists, and the rule it asks for is part of that part's description.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Case
     - State in this project
   * - 1
     - The eight-bit vector never uses the upper slice's carry input, so a cascade with C4 and C4_N exchanged at the upper carry gate's C0 pins still gives the expected sum. A=00011111, B=00000001 would show it, and no bench runs the longest carry path through the upper gate.
     - Covered. The deck ``benches/carry8.sp`` applies A=11111111, B=00000000 with Cin=0 and Cin=1 on the extracted eight-bit adder, and sign-off holds the benches carry8_in0 and carry8_in1 at both corners to the rows of the same names in ``signoff/weftpad.toml``, with no mismatch allowed. The planted fault ``carry_rails_exchanged`` exchanges the carry-in rails at each carry gate, and sign-off requires it to fail carry8_in1. The Icarus testbench of the eight-bit adder sweeps all 131,072 operands after the vector, and its CTest case ``rtl_adder8_carry_rails_exchanged`` shows the vector passing and the sweep failing under the same fault.
   * - 2
     - The static carry-in of the lower slice has no setup or hold constraint, so timing analysis passes a C0 that changes after CLK rises and raises both rails.
     - Not built yet. The Liberty of ``wp_cla4_1`` (C0, C0_N) and of ``wp_dxor2_1`` (C, C_N) is to hold a setup constraint before CLK rising for falling data only, and a hold constraint after CLK falling for rising data only, as the cell reference states for the sum gate. Pending as ``plan:constraint:carry_in``.


Review of the comparison and sizing steps
-----------------------------------------

The design review of the plan gives five more findings, numbered 11 to 15 after the first ten, on the comparison, the hold bench and the re-sizing that the plan gained once the row cells, their views, the slice and the routed demo block were in place.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Finding
     - Coverage in this project
   * - 11
     - The hold bench could pass with a keeper missing, because a node joined to nodes that keep their level through on devices stays high without its own keeper.
     - Covered. The rows hold_gpn, hold_cla4 and hold_dxor2 hold CLK high for 50 us after an evaluate at both corners, over codes in which every dynamic node stays undischarged with every device that joins it to another dynamic node off. The carry gate's codes are the plan's two, G1 to G4 high with C0 and N1 to N4 high with C0_N, and two more that also discharge the neighbours of each held node. The hold time comes from runs of the two faulted cells at the slow corner, where P passed 0.1 of VDD after 7.64 us and C2_N after 39.08 us. The planted faults gpn_keeper_dp and cla4_keeper_y2 must fail hold_gpn and hold_cla4, and both fail at the slow corner only. The plan's codes alone leave the keeper of Y2 unseen, at 5.5 uV on C2_N after 50 us. The Benches manual gives the codes and the runs under Hold benches.
   * - 12
     - The comparison and the hold bench would overrun the CI time limit.
     - Partly covered, and the comparison's line of the budget is not met. The slice bench itself drives the slice through the kit's buffers and holds the static adder beside it, so one run at each corner gives the slice's checks and the comparison, and the letter's case is a short deck of ten cycles at the typical corner. The hold bench is one row per cell, with steps of up to 20 ns while nothing switches. ``make check`` prints the ngspice time of every bench run. The hold benches and their two faults took 1.7 core-minutes against their 4 in the CI run of commit 4482cc1. The comparison added about 29 core-minutes against its 6 in the same run, because each time step of the kit's buffers and static cells costs as much as one of the slice's own, and the slice bench was given steps of up to 100 ps and an hour's time-out to keep the CI inside its limit. doc/comparison.md gives the figures and what the longer step costs in accuracy.
   * - 13
     - Slew tables timed at their own slowest state would break the stand-in for the rows of the command, which timed every item from the delay's state.
     - Covered. The characteriser sweeps each slew table at the state of the largest slew, found in the same search as the largest delay, and writes both states in its report and in ``build/char/slowest.txt``. ``tests/char/slowest_check.py`` times a slew item from the slew's state, and its CTest cases hold C0 to C2 of the carry gate, whose two states differ. The C0 to C2 rise_transition at 0.135 ns and 18 fF now reads 327.1 ps at the typical corner, where it read 292.4 ps at the delay's state. ``make check`` runs the stand-in on a clean clone.
   * - 14
     - The sizing's ceilings on energy and area could neither be met nor recorded.
     - Partly covered. The delay ratios comparison_carry and comparison_sum are rows of ``signoff/weftpad.toml``, at most 1.0 at both corners, and stand in ``signoff/pending`` with their measured values until the row cells are re-sized. The energy per addition of the letter's case and the slice's area of cells are goals without bounds, computed and recorded in every run. Their bounds of 750 fJ and 950 um2 come with the re-sizing, which is not done.
   * - 15
     - The redraw would break the planted faults, and a layout fault cannot probe the inner nodes.
     - Not covered yet. The row cells are not redrawn, so every planted fault, the two keeper faults among them, still applies to the cells as first drawn. The bench row that prints the lowest level of the dynamic nodes that must stay high comes with the redraw.
