# Adder counter cases

The files are in the form that ngspice's `wrdata` gives with `wr_vecnames` and `wr_singlescale`, a header line of vector names followed by one row for each time point. Each evaluate phase of the clock `clk` runs from 5 ns to 10 ns of its 10 ns cycle at 1.2 V, and the operands change 1 ns after CLK falls. Most files hold two phases of a two-bit adder with operands a0, a1, b0, b1 and carry in c0, sum s0, s1 and carry out c2, each with its complement, and the inner nets g0, n0, p0 and p0_n of bit 0. `tests/unit/test_adder_count.py` runs `benches/adder_count.py` on each file.

| file | content | mismatches | violations |
|---|---|---|---|
| clean.txt | A=10, B=01, carry in 1, then A=01, B=01, carry in 0, with S=00, c2=1 and S=10, c2=0 | 0 | 0 |
| one_mismatch.txt | s1 low at the end of phase 2 | 1 | 0 |
| carry_both_high.txt | c2 and c2_n high at the end of phase 1 | 1 | 1 |
| one_violation.txt | g0 and n0 high at the end of phase 2 | 0 | 1 |
| operands_decoded.txt | the outputs of clean.txt under A=11 in phase 2, so s1 and c2 are wrong | 2 | 0 |
| every_combination.txt | a one-bit adder over its eight combinations, carry in changing fastest | 0 | |
| vector_clean.txt | A=01, B=00, carry in 1, then the vector A=10, B=11, carry in 0 with S=01, c2=1 | 0 | |
| vector_one_mismatch.txt | c2 at 0.5 V at the end of the vector's phase | 1 | |
| vector_other_phase_wrong.txt | s0 and s0_n high at the end of phase 1, which is not the vector's | 0 with the vector, 1 without | |
| runtime.txt | the line that ngspice's `rusage time` writes | | |

The comparison cases hold three phases of a one-bit slice, with operands a0, b0, carry in c0, sum s0 and carry out c1 and their complements, beside a one-bit static adder on the nets static_a0, static_b0, static_c0, static_s0 and static_c1, and the currents of the sources vvdd and vclock_vdd. The operands are A=0, B=0, carry in 0, then A=1, B=0, carry in 0, then A=1, B=0, carry in 1. `comparison_cases.py` writes them, and is run again after a change. Each slice rail rises a set time after CLK's 50 % crossing and each static output crosses 50 % a set time after the operands do. The slice's supply draws 1 uA throughout and the clock's 0.1 mA for 0.1 ns at each rise of CLK, which gives 12 fJ and 12.12 fJ per phase at 1.2 V.

| file | slice delays, ps | static delays, ps | worst carry and sum, slice and static |
|---|---|---|---|
| comparison_clean.txt | sum 350, 300, 500; carry 200, 400, 250 | sum 100, 200; carry 150 | 400 and 500; 150 and 200 |
| comparison_swapped.txt | sum 350, 500, 300; carry 200, 250, 400 | sum 200, 100; carry 150 | the same, from the other phases |
| comparison_static_wrong.txt | as clean | static_s0 stays high in phase 3, one static mismatch | 400 and 500; 150 and 100 |

The counter must refuse the following files, and a missing file, with a message, exit status 1 and no figure.

| file | fault |
|---|---|
| garbled_line.txt | a value written as 1.l90 |
| missing_column.txt | no column for b1_n |
| truncated.txt | the data stops while CLK is high in the second phase |
| operand_moves.txt | a1 rises 1 ns after CLK in phase 2 and falls before the sample |
| repeated_combination.txt | phase 8 repeats the operands of phase 4 |
| comparison_no_rise.txt | neither rail of s0 rises in phase 2, so it has no delay |
| comparison_static_alone.txt | static_a0 stays low while the slice's a0 rises, so static_s0 moves with no input moving |
| comparison_early_clock.txt | CLK rises 2 ns early in the first phase, so the period reads 12 ns and the energy's last period ends after the run |
