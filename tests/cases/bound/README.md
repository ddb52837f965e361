# Cases of the bound check

These files feed the unit tests of `tests/char/bound_check.py` in `tests/unit/test_bound_check.py`. The figures in them are made up for the tests.

## Liberty files

`weftpad_typ_1p20V_25C.lib` holds the timing of wp_dxor2_1 at the typical corner in 2 by 2 tables, with index_1 at 0.07 and 0.5 ns and index_2 at 0.008 and 0.04 pF. The fall_transition table of CLK to S has a third row at 0.285 ns, as the bends stage adds one, so its entries at 0.5 ns are in its third row. `no_table.lib` is the same file without the rise_transition table of C_N to S.

`gpn_typ_1p20V_25C.lib` holds the clock arcs of wp_gpn_1 at the typical corner for the one test that runs ngspice. Every table of G gives 1 ps and every table of N, P and P_N gives 5 ns, so that the four items of G fail and the twelve others pass whatever the extraction. `gpn_pending` lists the four items of G.

## Result files

Each result file is in the form that a deck of the check echoes, one `name value` line per measurement in seconds.

| file | deck | contents |
|---|---|---|
| clock_cycles.txt | the first two clock cycles of wp_dxor2_1 at 0.5 ns and 0.04 pF | the rise and fall of S_N and then of S, each edge ending inside its window |
| clock_garbled.txt | the same | a letter T among the digits of the rise slew of S |
| clock_unparsed.txt | the same | an equals sign between the name and the value of the fall delay of S |
| clock_missing_line.txt | the same | the fall slew of S left out |
| clock_unmeasured.txt | the same | an empty value for the rise slew of S_N, as ngspice echoes a measurement that it could not make |
| clock_late_rise.txt | the same | a rise of S that ends 3701.2 ps after CLK starts to rise, past the 3633.3 ps of its window |
| clock_late_fall.txt | the same | a fall of S_N that ends 2510.4 ps after CLK starts to fall, past the 2433.3 ps of its window |
| data_cycle.txt | the data cycle of wp_cla4_1 in which P4 rises after C0, P1, P2 and P3 have raised C1, C2 and C3 | the rise of C4, the rises of the side state and the falls of all four outputs |
| data_late_settle.txt | the same | a rise of C3 in the side state that ends 2104.3 ps after CLK starts to rise, past the 2016.7 ps before P4 rises |

## Other files

`pending` holds one row of another check and three `bound:` rows. The tests take the row of the delay of CLK to S at 0.5 ns and 0.04 pF for a failing item, the row of its slew for a passing item, and the row at 0.2 ns names an item that no run has.

`wp_dxor2_1.spice` is wp_dxor2_1 cut down to its output inverters, enough for the script to read the cell before it refuses a Liberty file.
