# Benches

## One-rail benches

The one-rail benches check that every pair and every one-hot group of a gate ends each evaluate phase with exactly one rail high. They drive each gate alone, with its own supply, clock and input sources, over every legal input code. `benches/onerail_cells.sp` holds wp_dxor2_1, wp_gpn_1 and wp_cla4_1, and `benches/onerail_cla4.sp` holds the carry gate alone, which sign-off runs under device mismatch. Both decks are written by `benches/onerail_decks.py` and are not edited by hand. After a change of the generator, run it and commit the decks with it. CTest compares the committed decks with a fresh copy.

### Stimulus

The clock starts low, so that each cycle is a precharge half followed by an evaluate half. Every input rail is low while CLK is low. In each cycle one rail of each input pair, or of each one-hot input group, rises after CLK rises and falls again after CLK falls.

| quantity | value |
|---|---|
| cycles | 162 |
| clock period | 10 ns, 50% duty |
| clock and input edges | 50 ps |
| input delay after each clock edge | 100 ps |
| load on every output | 4 fF |
| largest time step | 50 ps |

The carry gate has 162 legal codes, three for each of its four bits and two for C0, and meets each once. The sum gate and the generator gate have four codes each and repeat them. All sources are fed from `{vdd}`, which sign-off sets for each corner.

Each deck writes the clock and the outputs of its gates with `wrdata` to `BENCH.dat` in its run folder, with a header line of vector names. It also writes the line of `rusage time` to `BENCH.time` rather than the log, because sign-off would read that line as a figure.

### Counter

`benches/onerail_count.py` runs as the bench's `post` script. It finds every evaluate phase from the clock's own waveform, as a stretch above half of VDD with a rise and a fall inside the data. It judges each group in the last row of that stretch where the clock is still above 0.9 of VDD, just before it falls. A group passes when one rail is above 0.9 of VDD and all the others are below 0.1 of VDD. A rail between the two counts against it. Each failed group in each phase is one violation, and it is reported on standard error with its phase, time and rail voltages.

| argument | meaning |
|---|---|
| WAVES | the wrdata file, relative to `SIGNOFF_DIR` |
| `--phases N` | the evaluate phases that each clock must show |
| `--gate CLOCK GROUP ...` | a clock column, then the groups that it clocks, each as its rails joined by commas |
| `--runtime FILE` | the file with ngspice's total analysis time, relative to `SIGNOFF_DIR` |

The supply is read from `SIGNOFF_VDD`. Column names are compared without case, and `v(net)` in the header is known as `net`.

| figure | meaning |
|---|---|
| violations | groups not left with exactly one rail high, over all phases and gates |
| seconds | ngspice's total analysis time of the run |

Sign-off judges `violations` against the rows onerail_cells and onerail_cla4 of the specification. It records `seconds` only in the run's `post.log` and in the output of `signoff sim`. After sign-off, `make check` runs `scripts/bench_times`, which reads those logs and prints the time of each run at each corner, and for each bench the number of runs, their sum and the longest, so that the mismatch samples show as one line. It fails when a run's log holds no time.

### Failures

The counter prints no figure and exits with status 1 when the wrdata file is missing or empty, has no header line, has a value that is not a finite number or a row with fewer or more values than the header names, lacks a named column, or shows a number of evaluate phases other than the one given. It does the same when `SIGNOFF_VDD` is unset or not a positive number, and when the runtime file is missing or holds no total analysis time. The cases in `tests/cases/onerail` cover each of these.

## Slice and eight-bit benches

The slice and eight-bit benches run the extracted cells together, as the structural Verilog of the four-bit slice and of the eight-bit adder connects them. `benches/slice512.sp` holds one slice and meets all 512 combinations of A[3:0], B[3:0] and C0, one in each clock cycle, and sign-off judges its sum and its pairs. `benches/vector8.sp` holds two slices as the eight-bit adder and applies the vector of the specification, A=10111111, B=01111111 with carry in 0, which must give S=00111110 and carry out 1. Sign-off runs both decks at the typical and the slow corner without mismatch samples. Both decks are written by `benches/adder_decks.py` and are not edited by hand. After a change of the generator, run it and commit the decks with it. CTest compares the committed decks with a fresh copy.

### Circuit

The instances and their connections follow the Verilog modules weftpad_slice4 and weftpad_adder8, with an `x` before each instance name. Operand bit i drives G(i+1), N(i+1) and P(i+1) of the carry gate, and sum bit i is the exclusive OR of P[i] and C[i], where C[0] is the carry in and C[1] to C[4] are the carries of the carry gate.

| instance | cell | nets |
|---|---|---|
| xgenerator0 ... xgenerator3 | wp_gpn_1 | operand bits a0 ... a3 and b0 ... b3, terms g0 ... g3, n0 ... n3, p0 ... p3 |
| xcarry | wp_cla4_1 | carry in c0, terms of every bit, carries c1 ... c4 |
| xsum0 ... xsum3 | wp_dxor2_1 | p0 ... p3 and c0 ... c3, sum s0 ... s3 |

Every dual-rail net has its complement beside it with `_n` added, as in a0_n, c4_n and s3_n. The slice bench places the nine instances at the top level, so that the counter reads the inner nets by name. The eight-bit bench holds them in a subcircuit weftpad_slice4 with the ports of the Verilog module, instantiated as xlower and xupper. The lower slice takes carry in ci and gives c4 and c4_n, which are the carry in of the upper slice, and the upper slice gives carry out co. The eight-bit nets are a0 ... a7, b0 ... b7 and s0 ... s7 with their complements.

### Stimulus

The clock is the one of the one-rail benches, low first, so that each cycle is a precharge half followed by an evaluate half. The operands and the carry in behave as the outputs of static flip-flops. The true and complement rails of each hold complementary levels, and they are not returned to zero. They change only 1 ns after CLK falls, with 50 ps edges, so they are settled almost 4 ns before CLK rises again.

| quantity | slice512 | vector8 |
|---|---|---|
| cycles | 512 | 4 |
| clock period | 10 ns, 50% duty | 10 ns, 50% duty |
| clock and operand edges | 50 ps | 50 ps |
| operand change after CLK falls | 1 ns | 1 ns |
| load on every output of the adder | 4 fF | 4 fF |
| largest time step | 50 ps | 50 ps |

In the slice bench, cycle n holds the combination whose number is n minus 1, counted in binary with C0 as its lowest bit, B[3:0] above it and A[3:0] on top. C0 therefore changes in every cycle and A[3] once, after cycle 256. The eight-bit bench applies the complement of the vector, A=01000000, B=10000000 with carry in 1, in cycles 1 and 3 and the vector in cycles 2 and 4. Every operand rail therefore changes before each evaluate of the vector, and the complement gives S=11000001 with carry out 0, so every output and every carry of both slices ends the cycle before the vector on the other rail. The outputs loaded are S, S_N, C4 and C4_N of the slice bench and S, S_N, CO and CO_N of the eight-bit bench. Inner nets carry only the cells that they drive.

Each deck writes the clock, the operand rails and the outputs with `wrdata` to `BENCH.dat`, and the slice bench adds the carries and the terms g, n, p and p_n of every bit. As in the one-rail benches, the line of `rusage time` goes to `BENCH.time`.

### Counter

`benches/adder_count.py` runs as the post script of both benches. It finds the evaluate phases and judges the pairs and one-hot groups with the code of the one-rail counter, at the same row of each phase and with the same levels, and reads the supply and the runtime file in the same way. In what follows, a rail is high when it is above 0.9 of VDD and low when it is below 0.1 of VDD, the levels of the one-rail counter.

In each phase the counter takes the operands and the carry in from their rails at the row that it judges. A pair gives 1 when its true rail is high and its complement low, and 0 in the opposite case. The counter stops when an operand pair shows any other levels, or changes its value, at any row from the rise of CLK above 0.1 of VDD to the judged row, because the bench would then not be driving the operands as static flip-flops do.

Each output bit of a judged phase counts as one mismatch unless the rail of its expected value is high and the other rail low. A bit with both rails high, both low or one between the two levels is therefore a mismatch, whatever its expected value. In the slice bench every phase is judged against A + B + C0, with S[3:0] as its four lower bits and C4 as its fifth. In the eight-bit bench only the phases whose operands are those of `--vector` are judged, against the sum and carry out given there, so the two complement cycles count for nothing.

| argument | meaning |
|---|---|
| WAVES | the wrdata file, relative to `SIGNOFF_DIR` |
| `--phases N` | the evaluate phases that the clock must show |
| `--clock NAME` | the clock column |
| `--width W` | bits of each operand |
| `--inputs A B CARRY_IN` | operand columns A0 ... and B0 ..., and the carry in, each with its `_n` complement |
| `--outputs SUM CARRY_OUT` | sum columns SUM0 ... and the carry out, each with its `_n` complement |
| `--every-combination` | the phases must show each combination of the operands and the carry in once |
| `--vector A B CARRY_IN SUM CARRY_OUT` | judge only the phases with these operands, against this sum and carry out, in binary with the highest bit first |
| `--vector-phases N` | the phases that must show the vector's operands |
| `--group RAILS ...` | pairs and one-hot groups for the violation count, each as its rails joined by commas |
| `--runtime FILE` | the file with ngspice's total analysis time, relative to `SIGNOFF_DIR` |

The slice bench gives `--every-combination`, so that its 512 phases must hold 512 different combinations, and 16 groups: the pairs s0 ... s3 and c1 ... c4 with their complements, the one-hot group g, n, p of each bit and the pair p, p_n of each bit. The eight-bit bench gives `--vector 10111111 01111111 0 00111110 1` and `--vector-phases 2`.

| figure | bench | meaning |
|---|---|---|
| mismatches | slice512, vector8 | output bits of the judged phases that do not show the expected value |
| violations | slice512 | groups not left with exactly one rail high, over all phases |
| seconds | slice512, vector8 | ngspice's total analysis time of the run |

Sign-off judges slice512.mismatches against the row slice512_sum, slice512.violations against slice512_rails and vector8.mismatches against vector8. Each mismatch is reported on standard error with its phase, time, operands and rail voltages, and each violation as in the one-rail counter.

### Carry through all eight bits

The vector of the specification never uses the carry input of the upper carry gate, because the two low bits of the upper slice generate. The project therefore adds `benches/carry8.sp`, written by the same generator with the circuit of the eight-bit bench. It holds A=11111111 and B=00000000 throughout and sets the carry in to 0, 1, 0 and 1 in its four cycles, so that the carry ripples through every bit of both slices. The two values give every output opposite rails, so each judged cycle follows a cycle that left every output on the other rail.

Sign-off runs the deck twice, as the benches carry8_in0 and carry8_in1, whose counters judge the cycles of one carry in each. carry8_in0 expects S=11111111 with carry out 0, and carry8_in1 expects S=00000000 with carry out 1. Their `mismatches` are held at zero by the rows carry8_in0 and carry8_in1, which `signoff/weftpad.toml` adds to the specification's rows. The planted fault carry_rails_exchanged exchanges the carry-in rails at the carry gate of every slice in the decks, which the vector of the specification does not notice, and sign-off requires that it fails the row carry8_in1.

### Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 73dbf09, with the generator and carry gates as redrawn for a router's access to their pins. The time is ngspice's total analysis time as the counter printed it.

| bench | corner | mismatches | violations | ngspice time |
|---|---|---|---|---|
| slice512 | typ_1p20V_25C | 0 | 0 | 500 s |
| slice512 | slow_1p08V_125C | 0 | 0 | 506 s |
| vector8 | typ_1p20V_25C | 0 | | 9.7 s |
| vector8 | slow_1p08V_125C | 0 | | 6.0 s |
| carry8_in0 | typ_1p20V_25C | 0 | | 10.3 s |
| carry8_in0 | slow_1p08V_125C | 0 | | 9.7 s |
| carry8_in1 | typ_1p20V_25C | 0 | | 10.5 s |
| carry8_in1 | slow_1p08V_125C | 0 | | 10.3 s |

The two slice runs took 16.8 core-minutes of ngspice together, and each writes a waveform file of about 105 MB. Before the gates were redrawn, the same benches gave the same figures in runs of `signoff sim signoff/weftpad.toml BENCH --corner CORNER -j 1`, with 524 s and 530 s for the slice.

### Failures

The counter prints no figure and exits with status 1 in every case in which the one-rail counter does so. It does the same when an operand pair is not at a static level while CLK is high, when `--every-combination` is given and the phases do not hold each combination once, and when the number of phases that show the vector's operands differs from `--vector-phases`. The cases in `tests/cases/adder` cover each of these.

## Ring bench

The bench ring of `signoff/weftpad_io.toml` gives the figure ring.paths, which the specification bounds at 0 on the ring test strip of doc/pads.md. It is a command bench, because the figure comes from the strip's layout and not from a simulation, and it runs once for all corners.

`benches/ring_bench.py` reads the strip's netlist that sign-off extracted, named by SIGNOFF_NETLIST, and fails unless the strip's subcircuit there has VDD_ADD and each other supply as ports of their own. It then runs `weftpad ring` on the strip's GDS, with the strip as the top, and prints the check's report, which ends in the line `paths = N`.

| option | meaning |
|---|---|
| --weftpad | the weftpad binary |
| --kit | the kit's root folder |
| --gds | the strip's layout |
| --cell | the strip's name, which is both the top of the GDS and the subcircuit of the netlist |
| --net | the split supply |
| --supply | a supply that the split supply must not reach, once for each |

The script exits with 1 and prints no figure when SIGNOFF_NETLIST is unset or cannot be read, when the netlist lacks the strip or one of the ports, when the ring check cannot run, and when the check's last line is not its count. CTest runs it on the ring check's clean case and on the case whose rail-break keeps the well whole, and on each of these faults.

## Clamp benches

The clamp benches simulate the extracted supply pad wp_padvdd_clamp alone, with its ports VDD_ADD, iovdd, iovss and vss in that order, at the four pad corners of `signoff/weftpad_io.limits.toml`. In every deck iovss and vss are at ground. iovdd is held at 3.3 V, the kit's typical I/O supply, wherever the die is powered, so that the pad's I/O well strip is reverse biased as in operation, and it is grounded in the discharge bench, where nothing is powered.

| bench | stimulus | largest time step |
|---|---|---|
| clamp_dc | VDD_ADD held at {vdd}, which the rows set to 1.2 V | |
| clamp_esd | a current into the unpowered VDD_ADD that rises from 0 to 1.33 A in 10 ns, holds for 150 ns and falls in 10 ns | 0.5 ns |
| clamp_powerup | VDD_ADD ramped from 0 to 1.2 V in 100 us and then held | 0.5 us |
| clamp_trigger | VDD_ADD stepped from 0 to {vdd} in 1 ns | 20 ns |

| figure | meaning |
|---|---|
| clamp_dc.leakage_na | current drawn from VDD_ADD at the operating point, in nA |
| clamp_esd.vpeak_v | highest VDD_ADD over the run of 200 ns, in V |
| clamp_powerup.ipeak_ma | highest current drawn from the supply during the ramp, in mA |
| clamp_powerup.settle_ratio | current drawn 20 us after the ramp, divided by the static leakage at 1.2 V from the deck's own operating point |
| clamp_trigger.tau_us | time from the step until the trigger node rc reaches 1 - 1/e of VDD_ADD, in us |
| clamp_trigger.ontime_us | time for which the clamp's gate g stays above half of VDD_ADD, in us |

The power-up figures take the whole supply current, so they include the current that charges the pad's capacitance. Each deck writes its intermediate measures to `BENCH.meas` and the line of `rusage time` to `BENCH.time` in its run folder, so that its log holds no other line of the form `name = number`. The power-up peak lies decades under its bound, so the bench lists it in `as_printed`, which keeps sign-off from taking it for a figure in the wrong unit.

The discharge and power-up decks use no corner supply, because the pad is unpowered during a discharge and the specification ramps to 1.2 V at every corner. Sign-off asks a row whose deck uses no corner supply to give the reason, and the specification's rows clamp_voltage, clamp_powerup_peak and clamp_powerup_settle give none. They stay in `signoff/pending` as rows of the command, and the configuration's own rows clamp_voltage_unpowered, clamp_powerup_peak_fixed and clamp_powerup_settle_fixed repeat their bounds on the same benches with that reason. The rows clamp_tau and clamp_ontime record the trigger's figures without a bound.

The pad is extracted with wiring capacitance only, so the clamp's figures leave out the resistance of its metal. In a run on this machine with the clamp at 1100 um, sign-off's extraction with wiring resistance took 809 s, and the discharge run on that netlist at the slow corner stopped on a time step too small.

### Hand calculation

`tests/pad/clamp_hand.py` computes the trigger's resistance, capacitance, time constant and on-time at each corner of the limits file. It reads the drawn rhigh and MIM from the schematic and the model numbers from the kit's cornerRES.lib, resistors_mod.lib, cornerCAP.lib and capacitors_mod.lib. The on-time is tau ln(VDD / V_switch), with V_switch at half of VDD. After sign-off, `make check` compares these with the rows clamp_tau and clamp_ontime of `build/signoff/weftpad_io/spec/values.csv`. It fails when a simulated figure lies more than 25 % from the hand figure, and it names the corner and both numbers. It also fails when a file is missing or garbled, or when a corner or a row is missing. CTest runs it on the cases in `tests/cases/clamp` and compares its resistance and capacitance with ngspice's models of the kit at every pad corner.
