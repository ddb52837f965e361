# Slice and eight-bit adder

## Structure

The four-bit slice `weftpad_slice4` in `rtl/weftpad_slice4.v` joins four generator gates, one carry gate and four sum gates. Operand bit i feeds the generator gate `generator<i>`, whose G, N and P drive pins G(i+1), N(i+1) and P(i+1) of the carry gate `carry`, because the carry gate numbers its bits from 1. The sum gate `sum<i>` takes P and P_N of bit i and the carry pair C[i], where C[0] is the slice's carry in and C[i] above it is the carry gate's output Ci. C4 and C4_N leave the slice.

The eight-bit adder `weftpad_adder8` in `rtl/weftpad_adder8.v` holds two slices, `lower` for bits 0 to 3 and `upper` for bits 4 to 7, with C4 and C4_N of the lower slice wired to C0 and C0_N of the upper one. Both modules instantiate the cells by name and carry every signal as a pair of buses, the true rail and the complement.

| port | direction | width | meaning |
|---|---|---|---|
| CLK | input | 1 | precharge while low, evaluate while high |
| A, A_N | input | 8 | first operand, from static flip-flops |
| B, B_N | input | 8 | second operand, from static flip-flops |
| CI, CI_N | input | 1 | carry in |
| S, S_N | output | 8 | sum |
| CO, CO_N | output | 1 | carry out |

The slice has the same ports at four bits, with C0, C0_N, C4 and C4_N for the carries.

## Testbenches on the Verilog models

Two Icarus testbenches in `tests/rtl` run the structural Verilog on the library's committed models in `views/verilog`, compiled with `-gspecify` so that the models' path delays apply. Icarus warns that it does not support the models' timing checks and skips them. The delays that it applies take the path from whichever input changed last, which is shorter than the carry gate's real delay when the generator outputs arrive after CLK, so these runs show function and not timing.

Each cycle lasts 10 ns. CLK is low for the first half, and the operands change 1 ns into it, as the outputs of flip-flops on a scan clock would. Every pair and group is judged 0.1 ns before CLK falls.

| testbench | cycles | judged |
|---|---|---|
| `weftpad_slice4_tb` | all 512 combinations of A, B and C0, A counting fastest | S[3:0] and C4 against A+B+C0, and every pair and one-hot group of the slice |
| `weftpad_adder8_tb` | one cycle of other operands, the vector, then all 131,072 combinations of A, B and CI | S[7:0] and CO against the expected sum |

The cycle before the vector, A=01000000, B=10000000 and CI=1, gives every output the opposite rail to the vector's, so the vector cannot pass on values left from the cycle before.

| figure | testbench | meaning |
|---|---|---|
| mismatches | slice | outputs S[3:0] and C4 over all cycles whose true rail is not the expected bit or whose complement is not its inverse |
| violations | slice | groups not left with exactly one rail high: G, N, P of each bit, P and P_N, S and S_N, and each carry pair C1 to C4 |
| mismatches | eight-bit | outputs of the vector A=10111111, B=01111111, CI=0 that differ from S=00111110, CO=1, counted as in the slice |
| sweep_mismatches | eight-bit | outputs that differ from A+B+CI over the sweep |

A pair with both rails high or both low, or with an unknown rail, is a mismatch as well as a violation. Either testbench ends with `$fatal` when a figure is not zero, so that `vvp` exits with status 1.

`tests/rtl/run_testbench.py` copies the sources into a work folder of its own, applies a deliberate test bug if one is given, compiles and runs the testbench, and compares the figures that it printed with the counts expected. It exits with status 0 only when every expected figure was printed with its count and the simulation's status agrees, failing when any expected count is not zero. A source that is missing, a patch that does not apply, a failed compile and a figure that is not printed make it exit with status 1.

CTest runs both testbenches on the committed models, and these cases on patched copies.

| test | deliberate bug | expected |
|---|---|---|
| rtl_slice4_carry_out_wrong_once | the carry gate's model drops C4 and raises C4_N at A=B=1111, C0=1 | slice mismatches 1, violations 0 |
| rtl_slice4_carry_out_both_rails_once | the carry gate's model raises C4_N beside C4 at A=B=1111, C0=1 | slice mismatches 1, violations 1 |
| rtl_adder8_sum_both_rails_at_zero | the sum gate's model raises S beside S_N when P and C are 0 | vector mismatches 1 |
| rtl_adder8_upper_carry_in_cut_once | the upper slice's C0 is cut at A=B=11111111, CI=1 | vector mismatches 0, sweep mismatches 1 |
| rtl_adder8_carry_rails_exchanged | the carry-in rails are exchanged at each slice's carry gate only | vector mismatches 0, sweep mismatches 238,080 |
| rtl_slice4_garbled_model | the carry gate's model loses its `endmodule` | the runner reports a failed compile |
| rtl_slice4_missing_model | a model file that does not exist | the runner reports the missing file |

The exchanged carry rails are the case that the vector of the specification misses. The low two bits of each slice in the vector generate, so no carry in reaches a carry output there. The count of 238,080 wrong output bits is the one that `tests/rtl/exchanged_carry_count.py` works out from a bitwise model of the same fault, and CTest runs that script too.

## Benches on the extracted cells

The same circuits run in ngspice on the extracted cells at both corners of the specification. `benches/slice512.sp` meets all 512 combinations of the slice, `benches/vector8.sp` applies the specification's eight-bit vector, and `benches/carry8.sp` lets a carry ripple through all eight bits with Cin=0 and Cin=1. The Benches manual describes their stimulus, their counter and the figures of a named run.
