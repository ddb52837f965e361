# Comparison with the kit's static adder

The four-bit slice of nine row cells is measured against a static four-bit adder built of the kit's standard cells, on the extracted layouts of both, with the same drivers, loads and operands. The comparison tells every later change of the row cells how it stands against what the kit already offers. Its delay figures are rows of sign-off, and its energy and area are goals that each run records.

## The static adder

`rtl/weftpad_static4.v` is the static adder, a ripple adder of the kit's cells. Each bit forms its propagate term with an exclusive OR. The carry alternates in polarity, so that one inverting sg13g2_a21oi_1 passes it on in each bit: bits 0 and 2 take the carry in its true sense and pass on its complement with the generate term of sg13g2_and2_1, and bits 1 and 3 take the complement and pass on the true carry with the kill term of sg13g2_nor2_1. The sum is an exclusive OR of the propagate term and the carry, or an exclusive NOR where the carry arrives inverted. The Icarus testbench `tests/rtl/weftpad_static4_tb.v` runs all 512 combinations on the kit's Verilog models in CTest.

| cell | instances | size, um | area, um2 |
|---|---|---|---|
| sg13g2_xor2_1 | 6 | 3.84 x 3.78 | 87.09 |
| sg13g2_xnor2_1 | 2 | 3.84 x 3.78 | 29.03 |
| sg13g2_and2_1 | 2 | 2.40 x 3.78 | 18.14 |
| sg13g2_nor2_1 | 2 | 1.92 x 3.78 | 14.52 |
| sg13g2_a21oi_1 | 4 | 2.40 x 3.78 | 36.29 |
| all | 16 | | 185.07 |

The sizes are those of the kit's LEF. The slice's area of cells is the goal slice_area_um2 below, from the areas that sign-off's lvs check reports.

## Bench

The comparison is part of the slice bench `benches/slice512.sp`, so that one run at each corner gives the slice's own checks and the comparison together. The Benches manual describes its circuit, stimulus and counter under Slice and eight-bit benches. In short, every operand and carry-in rail of the slice is driven through its own extracted sg13g2_buf_1, and CLK through an extracted sg13g2_buf_8, which stands in for the clock buffer wp_pckbuf_4 until that cell is drawn. The static adder sits beside the slice with nine sg13g2_buf_1 of its own on the true rails' sources. The slice, its operand drivers, its clock buffer, the static adder and the static adder's drivers each have a supply source of their own. Every output of both adders carries 5 fF.

The slice bench runs 520 cycles of 10 ns. The first 512 hold every combination of A, B and C0 once, and the last eight give the static adder ripples that the counting order does not hold. The letter's bench `benches/letter.sp` holds the same circuit with A=1111, B=0000 and C0 stepping 0, 1, 0, 1, and averages the energies over its last eight cycles.

Both decks take time steps of up to 100 ps, where the project's other benches take 50 ps. The kit's transistor models make each time step of the 484 extracted transistors in the deck costly, and with 50 ps the slice bench took 1737 s of ngspice at the slow corner and more than 30 minutes at the typical one in `signoff sim signoff/weftpad.toml slice512`, which leaves no room in the CI's hour. The longer step costs accuracy, mostly in the static adder, whose edges are fast. The table gives runs of ngspice on the deck and netlists that `signoff sim signoff/weftpad.toml letter --corner typ_1p20V_25C` wrote, with only the largest step changed, and the counter's figures from them. The runs at 20 ps and 25 ps ran side by side, the others alone.

| largest step | ngspice time | slice carry, ps | slice sum, ps | static carry, ps | static sum, ps | carry ratio | sum ratio | slice energy, fJ |
|---|---|---|---|---|---|---|---|---|
| 20 ps | 85.9 s | 1181.8 | 1199.8 | 376.5 | 404.3 | 3.139 | 2.967 | 367.2 |
| 25 ps | 80.5 s | 1180.7 | 1199.2 | 377.9 | 405.2 | 3.125 | 2.960 | 367.5 |
| 50 ps | 43.4 s | 1188.3 | 1209.8 | 386.1 | 415.5 | 3.078 | 2.911 | 367.7 |
| 100 ps | 31.4 s | 1195.8 | 1227.1 | 393.9 | 422.4 | 3.036 | 2.905 | 367.5 |

Against the run at 20 ps, the step of 100 ps reads the slice's delays 1.2 % and 2.3 % long and the static adder's 4.6 % and 4.5 % long, so both ratios read 2 to 3 % low, in the slice's favour. The energies move by less than 1 %. A ratio that passes by less than 3 % is therefore not shown to pass.

## Figures

The slice's delay runs from the rise of CLK at its cells' pins to the rise of an output rail, and the static adder's from the first input that crosses half VDD to the last crossing of an output that changes. The worst carry is the largest delay to the carry-out over every phase of the bench, and the worst sum the largest to any of the four sums. The energy per addition of a supply is its energy over whole clock periods divided by the number of additions.

| row or goal | figure | bound | bench | corners |
|---|---|---|---|---|
| comparison_carry | slice512.carry_ratio, the slice's worst carry over the static adder's | at most 1.0 | slice512 | both |
| comparison_sum | slice512.sum_ratio, the same for the worst sums | at most 1.0 | slice512 | both |
| letter_slice_energy | letter.energy_slice_fj, the slice's cells in the letter's case | printed | letter | typical |
| letter_clock_energy | letter.energy_clock_fj, the slice's clock buffer in the same case | printed | letter | typical |
| goal letter_energy_fj | the sum of the two, the slice's energy per addition with its clock buffer | recorded | | |
| goal slice_area_um2 | four wp_gpn_1, one wp_cla4_1 and four wp_dxor2_1 | recorded | | |

The two ratios are rows of `signoff/weftpad.toml` beside the specification's rows. They fail with the row cells as first drawn, and stand in `signoff/pending` with their measured values until the cells are re-sized. The energy and area goals have no bound yet. The re-sizing gives them theirs.

`make check` compares the clock buffer's energy per cycle in the letter's case with C V² of everything that the buffer charges, in `tests/comparison/clock_hand.py`. The capacitance is the CLK pin capacitance of the nine cells from the library's typical Liberty, the gates on the buffer's inner net at the kit's sg13g2_inv_1 input capacitance per um of device width, the wiring capacitance of the buffer's extracted netlist that touches its output or inner net, and the junctions of the drains on those nets at the kit's zero-bias capacitance per area and per edge. The check fails when the two differ by more than 30 %.

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 4482cc1, with the row cells as first drawn. `signoff sim signoff/weftpad.toml slice512` and `signoff sim signoff/weftpad.toml letter` on the same commit gave the same figures.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| slice's worst carry, ps | 1195.2 | 2015.7 |
| static adder's worst carry, ps | 445.8 | 694.9 |
| carry ratio | 2.681 | 2.901 |
| slice's worst sum, ps | 1230.8 | 2057.4 |
| static adder's worst sum, ps | 473.8 | 742.1 |
| sum ratio | 2.598 | 2.772 |
| mismatches of the slice and of the static adder | 0 and 0 | 0 and 0 |

At both corners the slice's worst carry comes with A=1111, B=0000, C0=0 and its worst sum with A=0000, B=1111, C0=1. The static adder's worst figures come in the cycles after the 512 combinations, where B0 rises or falls with A=1111 and C0=0, so that the carry ripples from bit 0 to the carry out. Its delays are taken at its own input pins, behind its drivers. Taken from the drivers' sources instead they would read about 70 ps longer, the delay of sg13g2_buf_1 in this bench.

| energy per addition, fJ | slice512, typical | slice512, slow | letter, typical |
|---|---|---|---|
| slice's cells | 379.8 | 308.5 | 367.5 |
| slice's clock buffer | 178.7 | 143.0 | 175.5 |
| slice's operand drivers | 27.4 | 22.5 | 14.4 |
| static adder's cells | 44.2 | 34.9 | 73.1 |
| static adder's drivers | 21.8 | 17.5 | 11.3 |

The goal letter_energy_fj, the slice's cells and clock buffer in the letter's case, is 543.0 fJ at the typical corner, against 73.1 fJ for the static adder's cells. The goal slice_area_um2 is 562.5 um2, against 185.1 um2 for the static adder. The clock buffer's energy per cycle of 175.5 fJ compares with a C V² of 143.4 fJ in the hand check, 0.82 of it, from 66.7 fF of clock pins, 22.9 fF of gates on the buffer's inner net, 5.3 fF of its wiring and 4.7 fF of its drains. The rest is the current that flows through both devices of each stage while it switches, which the hand figure leaves out.

## Cost

In that CI run the slice bench took 1391 s of ngspice at the typical corner and 1371 s at the slow one, where without the static adder and the drivers it took 500 s and 506 s in the CI run of commit 73dbf09. The letter's deck took 23 s. The cells' sign-off took 2272 s and the whole CI run 3141 s, inside the hour with nine minutes to spare on this machine of 8 cores. The comparison therefore adds about 29 core-minutes to a sign-off run, against the 6 core-minutes of its line in the plan's budget, which assumed that the static adder and the kit's buffers would cost little beside the slice. Each time step of the kit's transistor models costs about the same for a buffer as for a gate of the slice, and the 27 buffers, the clock buffer and the 16 cells of the static adder more than double the slice's 230 extracted transistors.
