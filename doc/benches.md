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

## Hold benches

Every dynamic node of the three row cells has a weak pmos keeper, gated by the node's own output inverter, so that an evaluate phase may last as long as CLK is held high. No other check notices a keeper that is missing from the schematic and the layout alike, because a node leaks far too slowly to lose its level in an evaluate phase of a few ns. The hold benches drive each gate alone, with its own supply, clock and input sources, hold CLK high after an evaluate and judge the outputs whose nodes were not discharged. `benches/hold_gpn.sp`, `benches/hold_cla4.sp` and `benches/hold_dxor2.sp` are written by `benches/hold_decks.py` and are not edited by hand. After a change of the generator, run it and commit the decks with it. CTest compares the committed decks with a fresh copy.

### Codes

A node is held alone when it stays undischarged and every device that joins it to another dynamic node is off. A keeper that is missing then has no other keeper to stand in for it. In a code with P1 to P4 of the carry gate high, for example, a node without its keeper is joined through the chain devices to three nodes that keep theirs, and its output stays low. Most codes also discharge, as far as the gate allows, the nodes and inner nodes behind each of these off devices, so that every leaking device has the full supply across it. A lone node leaks only some tens of pA, so this matters. In a run of hold_cla4 at the slow corner on the carry gate without the keeper of Y2, by `signoff sim signoff/weftpad.toml hold_cla4 --corner slow_1p08V_125C` in a copy with the fault's patch applied and the cell rebuilt, C2_N passed 0.1 of VDD 39.077 us into code 1, whose neighbours of Y2 are discharged. In code 3, with G1 to G4 and C0 high, every chain device beside Y2 had an undischarged node on its other side, and C2_N ended the hold of 50 us at 5.5 uV.

| bench | code | inputs high | nodes discharged | nodes held alone | outputs that must stay low |
|---|---|---|---|---|---|
| hold_gpn | 1 | A, B | DG, DPN | DN, DP | N, P |
| hold_gpn | 2 | A, B_N | DP | DN | G, N, P_N |
| hold_gpn | 3 | A_N, B | DP | DG | G, N, P_N |
| hold_gpn | 4 | B | none | DG, DN, DP, DPN | G, N, P, P_N |
| hold_cla4 | 1 | C0, N1, G2, N3, G4 | Y1, X2, Y3, X4 | X1, Y2, X3, Y4 | C1, C2_N, C3, C4_N |
| hold_cla4 | 2 | C0_N, G1, N2, G3, N4 | X1, Y2, X3, Y4 | Y1, X2, Y3, X4 | C1_N, C2, C3_N, C4 |
| hold_cla4 | 3 | C0, G1, G2, G3, G4 | X1, X2, X3, X4 | Y1, Y2, Y3, Y4 | C1_N, C2_N, C3_N, C4_N |
| hold_cla4 | 4 | C0_N, N1, N2, N3, N4 | Y1, Y2, Y3, Y4 | X1, X2, X3, X4 | C1, C2, C3, C4 |
| hold_dxor2 | 1 | P, C | DSN | DS | S |
| hold_dxor2 | 2 | P, C_N | DS | DSN | S_N |

The inputs that a code does not list stay low. The outputs that must stay low are those of every node that the code leaves undischarged, whether it is alone or not.

In the generator gate the A devices join the nodes through gmid and nmid. MA1 and MA2 join DG and DPN through gmid, MAN1 and MAN2 join DN and DPN through nmid, and MA3 and MAN3 join DP to nmid and to gmid. With A high, MAN1 cuts DN off, and DP reaches only nmid, whose other devices MAN1, MAN2 and MBN are off. With A_N high, MA1 cuts DG off in the same way, and DP reaches only gmid. B grounds gmid and B_N grounds nmid through the foot. Code 1 therefore holds DN and DP with gmid grounded behind MAN3, code 2 holds DN with nmid grounded behind MAN1, and code 3 holds DG with gmid grounded behind MA1. In codes 2 and 3 the other two undischarged nodes are joined through gmid or nmid and share their keepers. DPN is joined to DG or to DN whenever one rail of A is high, so code 4 leaves both rails of A low. That code lies outside the legal codes of the gate's `[[cell]]` entry in `signoff/weftpad.toml`, because A and A_N come from a static flip-flop and are never low together in operation, but it is the only state in which DPN stands alone. B grounds gmid there, behind MA1, MA2 and MAN3.

In the carry gate, MT(i) joins X(i) to X(i-1) and MB(i) joins Y(i) to Y(i-1), where X0 and Y0 are the inner nodes that C0 and C0_N pull to the foot. All four codes keep P1 to P4 low, so every chain device is off and every node stands alone. Code 1 discharges Y1, X2, Y3 and X4 through their kill or generate devices and grounds X0 through C0. Each held node then has a discharged node or the grounded X0 behind every chain device beside it, and the grounded foot behind its own generate or kill device. Code 2 exchanges the two rails. Codes 3 and 4 are the plan's codes, G1 to G4 high with C0 high for the complement nodes and N1 to N4 high with C0 low for the true nodes. They hold every node of one tree alone as well, but each held node has an undischarged neighbour behind both of its chain devices, so it leaks through its own kill or generate device only. Those two codes alone leave the fault of Y2's keeper alive, as the run above shows, and codes 1 and 2 catch it.

In the sum gate, DS reaches b through MT1 and a through MT2, DSN reaches a through MB1 and b through MB2, and a and b reach the foot through MC and MCN. In code 1, C grounds a, so DSN falls through MB1, while DS reaches only b, whose devices MB2 and MCN are off, and MT2 has the grounded a behind it. Code 2 grounds b with C_N instead, so DS falls and DSN is held, with MT2 and MC off beside a and the grounded b behind MB2.

### Stimulus

Each code takes one cycle of a precharge and a hold, in the order of the table. CLK is low for the precharge and high for the hold, whose length is taken between the half-VDD points of the two clock edges. The inputs of the code rise 100 ps after CLK rises and fall 100 ps after it falls. All sources are fed from `{vdd}`.

| quantity | value |
|---|---|
| precharge before each code | 5 ns |
| hold | 50 us |
| clock and input edges | 50 ps |
| input delay after each clock edge | 100 ps |
| load on every output | 4 fF |
| largest time step | 20 ns |

A held node leaks slowly, so the transient may take steps of up to 20 ns while nothing switches. ngspice still cuts its step at every corner of a source and lets it grow again from there, so the edges keep their shape. With the hold shortened to 200 ns, the three decks were run at both corners with a largest step of 50 ps and of 20 ns. The half-VDD points of every switching output moved by at most 22 ps between the two, and the highest level of the outputs that must stay low by at most 0.15 mV. The first code of the carry gate without the keeper of Y2, run alone at the slow corner, took C2_N past 0.1 of VDD at 39.078 us with steps of at most 2 ns and at 39.077 us with steps of at most 20 ns. The shorter step takes about ten times as long.

Each deck writes the clock and the outputs with `wrdata` to `BENCH.dat` in its run folder, with a header line of vector names. As in the one-rail benches, the line of `rusage time` goes to `BENCH.time`.

### Counter

`benches/hold_count.py` runs as the post script of all three benches. It finds every hold from the clock's own waveform, as a stretch above half of VDD with a rise and a fall inside the data, and times it between the two half-VDD points, interpolated between the written rows. It judges the rows of the hold in which the clock is at 0.9 of VDD or above. An output of the hold's code fails when any of these rows has it above 0.1 of VDD, and it counts once in that hold however often it passes the level. Each failure is reported on standard error with its hold, the time after the rise of CLK at which the output passed 0.1 of VDD, and its level in the last judged row.

| argument | meaning |
|---|---|
| WAVES | the wrdata file, relative to `SIGNOFF_DIR` |
| `--clock NAME` | the clock column |
| `--hold-us T` | the least length of every hold, in us |
| `--code OUTPUTS` | the outputs that must stay low in one hold, joined by commas, given once for each hold in their order |
| `--runtime FILE` | the file with ngspice's total analysis time, relative to `SIGNOFF_DIR` |

The supply is read from `SIGNOFF_VDD`, and column names are read as the one-rail counter reads them.

| figure | meaning |
|---|---|
| failures | outputs above 0.1 of VDD in the hold of a code that names them, once for each output and code |
| highest_mv | the highest level of any output in the judged rows of a hold whose code names it, in mV |
| seconds | ngspice's total analysis time of the run |

Sign-off judges `failures` against the rows hold_gpn, hold_cla4 and hold_dxor2, which `signoff/weftpad.toml` adds to the specification's rows with a maximum of 0. It records `highest_mv` and `seconds`.

### Hold time

The planted faults gpn_keeper_dp and cla4_keeper_y2 take the keeper MKP of DP out of the generator gate and the keeper MKY2 of Y2 out of the carry gate. Each patch removes the device from the stick file and the schematic alike, so that the kit's DRC and sign-off's LVS still pass on the faulted cell, and sign-off requires that the faults fail the rows hold_gpn and hold_cla4.

The hold was set from one run of both faulted cells at the slow corner with the generator's hold at 100 us. Each ran as `signoff sim signoff/weftpad.toml BENCH --corner slow_1p08V_125C -j 1` in a copy of the project with the fault's patch applied and the cell rebuilt by the fault's build line. P passed 0.1 of VDD 7.64 us after CLK rose, in the first code of hold_gpn, and C2_N 39.08 us after it, in the first code of hold_cla4. The hold is the later time with a quarter added, rounded up to a whole 10 us. At the typical corner the devices leak less, and neither output reaches 0.1 of VDD within the hold, so both faults fail their rows at the slow corner only.

The carry gate's fault takes longer because the rise of CLK couples Y2 above the supply, to 1.38 V at the slow corner. Without its keeper nothing pulls Y2 back, so the node has to leak away that step before its inverter sees a falling input.

### Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 4482cc1, the good cells in its spec check and the faulted ones in its faults check, which plants each patch in a copy of the project. The time is ngspice's total analysis time as the counter printed it.

| bench | corner | failures | highest_mv | ngspice time |
|---|---|---|---|---|
| hold_gpn | typ_1p20V_25C | 0 | 9.13 | 6.9 s |
| hold_gpn | slow_1p08V_125C | 0 | 12.48 | 6.9 s |
| hold_cla4 | typ_1p20V_25C | 0 | 20.57 | 11.5 s |
| hold_cla4 | slow_1p08V_125C | 0 | 27.43 | 11.0 s |
| hold_dxor2 | typ_1p20V_25C | 0 | 44.72 | 1.5 s |
| hold_dxor2 | slow_1p08V_125C | 0 | 58.13 | 2.2 s |

| fault | corner | failures | highest_mv | output past 0.1 of VDD | ngspice time |
|---|---|---|---|---|---|
| gpn_keeper_dp | typ_1p20V_25C | 0 | 72.21 | none | 9.1 s |
| gpn_keeper_dp | slow_1p08V_125C | 1 | 1075 | P, 7.636 us after CLK rose | 8.6 s |
| cla4_keeper_y2 | typ_1p20V_25C | 0 | 20.53 | none | 21.1 s |
| cla4_keeper_y2 | slow_1p08V_125C | 1 | 834.1 | C2_N, 39.077 us after CLK rose | 21.2 s |

At the slow corner the faulted outputs passed 0.1 of VDD at the same times after the rise of CLK as in the runs that set the hold. The six runs of the good cells took 41 s of ngspice and the four faulted runs 60 s, about 1.7 of the 4 core-minutes that the section Budgets of "weftpad architecture" gives the hold benches with their two faults.

### Failures

The counter prints no figure and exits with status 1 in every case in which the one-rail counter does so for its input files and supply. It does the same when the clock shows another number of holds than `--code` gives, and when a hold is shorter than `--hold-us`, as in a run that stopped early or a deck written for a shorter hold. The cases in `tests/cases/hold` cover each of these.

## Slice and eight-bit benches

The slice and eight-bit benches run the extracted cells together, as the structural Verilog of the four-bit slice and of the eight-bit adder connects them. `benches/slice512.sp` holds one slice and meets all 512 combinations of A[3:0], B[3:0] and C0, one in each clock cycle, and sign-off judges its sum and its pairs. The same deck holds the kit's static four-bit adder beside the slice, fed the same operands, and is the project's comparison of the slice with the kit, which doc/comparison.md describes. `benches/letter.sp` holds the same circuit under the letter's operands. `benches/vector8.sp` holds two slices as the eight-bit adder and applies the vector of the specification, A=10111111, B=01111111 with carry in 0, which must give S=00111110 and carry out 1. Sign-off runs the slice and eight-bit decks at the typical and the slow corner without mismatch samples, and the letter's deck at the typical corner. All decks are written by `benches/adder_decks.py` and are not edited by hand. After a change of the generator, run it and commit the decks with it. CTest compares the committed decks with a fresh copy. The generator reads the static adder from `rtl/weftpad_static4.v` and the pin order of the kit's cells from the kit's CDL, so it needs `PDK_ROOT`.

### Circuit

The instances and their connections follow the Verilog modules weftpad_slice4 and weftpad_adder8, with an `x` before each instance name. Operand bit i drives G(i+1), N(i+1) and P(i+1) of the carry gate, and sum bit i is the exclusive OR of P[i] and C[i], where C[0] is the carry in and C[1] to C[4] are the carries of the carry gate.

| instance | cell | nets |
|---|---|---|
| xgenerator0 ... xgenerator3 | wp_gpn_1 | operand bits a0 ... a3 and b0 ... b3, terms g0 ... g3, n0 ... n3, p0 ... p3 |
| xcarry | wp_cla4_1 | carry in c0, terms of every bit, carries c1 ... c4 |
| xsum0 ... xsum3 | wp_dxor2_1 | p0 ... p3 and c0 ... c3, sum s0 ... s3 |

Every dual-rail net has its complement beside it with `_n` added, as in a0_n, c4_n and s3_n. The slice bench places the nine instances at the top level, so that the counter reads the inner nets by name. The eight-bit bench holds them in a subcircuit weftpad_slice4 with the ports of the Verilog module, instantiated as xlower and xupper. The lower slice takes carry in ci and gives c4 and c4_n, which are the carry in of the upper slice, and the upper slice gives carry out co. The eight-bit nets are a0 ... a7, b0 ... b7 and s0 ... s7 with their complements.

The slice and letter decks drive the slice as a block of the die would be driven, and place the static adder beside it. Each adder and each group of its drivers has a supply source of its own, so that the energy of each is read on its own current.

| instance | cell | supply source | drives |
|---|---|---|---|
| xclock | sg13g2_buf_8 | vclock_vdd | clk, the CLK pins of the nine cells, from the pulse source on clk_in |
| xdrive_a0 ... xdrive_c0_n | sg13g2_buf_1 | vdrive_vdd | each of the 18 operand and carry-in rails of the slice, from its source on NET_in |
| the slice's nine cells | | vvdd | |
| xdrive_static_a0 ... xdrive_static_c0 | sg13g2_buf_1 | vstatic_drive_vdd | static_a0 ... static_a3, static_b0 ... static_b3 and static_c0, from the true rails' sources |
| xstatic | weftpad_static4 | vstatic_vdd | sums static_s0 ... static_s3 and carry out static_c4 |

The subcircuit weftpad_static4 is the module of `rtl/weftpad_static4.v`, instance for instance, with the kit's pin order. Sign-off supplies the extracted netlists of the kit's cells as it does those of the library, so both adders carry the parasitics of their own layouts. Every output of both adders carries 5 fF, and the inner nets carry only the cells that they drive.

### Stimulus

The clock is the one of the one-rail benches, low first, so that each cycle is a precharge half followed by an evaluate half. The operands and the carry in behave as the outputs of static flip-flops. The true and complement rails of each hold complementary levels, and they are not returned to zero. They change only 1 ns after CLK falls, with 50 ps edges at their sources, so they are settled almost 4 ns before CLK rises again.

| quantity | slice512 | letter | vector8 |
|---|---|---|---|
| cycles | 520 | 10 | 4 |
| clock period | 10 ns, 50% duty | 10 ns, 50% duty | 10 ns, 50% duty |
| clock and operand edges at the sources | 50 ps | 50 ps | 50 ps |
| operand change after CLK falls | 1 ns | 1 ns | 1 ns |
| load on every output of the adders | 5 fF | 5 fF | 4 fF |
| largest time step | 100 ps | 100 ps | 50 ps |

In the slice bench, cycle n of the first 512 holds the combination whose number is n minus 1, counted in binary with C0 as its lowest bit, B[3:0] above it and A[3:0] on top. C0 therefore changes in every cycle and A[3] once, after cycle 256. The counting order holds C0 rising with A=1111, B=0000, but not its fall, nor a ripple that A0 or B0 starts alone, so eight cycles follow it. They hold A=1111, B=0000 with C0 at 1 and then 0, then B0 rising and falling with A=1111, then A0 rising and falling with B=1111, and last C0 rising with A=0000, B=1111. The letter's deck holds A=1111, B=0000 throughout, with C0 at 0, 1, 0, 1 and so on in its ten cycles. The eight-bit bench applies the complement of the vector, A=01000000, B=10000000 with carry in 1, in cycles 1 and 3 and the vector in cycles 2 and 4. Every operand rail therefore changes before each evaluate of the vector, and the complement gives S=11000001 with carry out 0, so every output and every carry of both slices ends the cycle before the vector on the other rail. The outputs loaded are S, S_N, C4 and C4_N of the slice and the static adder's outputs in the slice and letter decks, and S, S_N, CO and CO_N of the eight-bit bench. Inner nets carry only the cells that they drive.

Each deck writes the clock, the operand rails and the outputs with `wrdata` to `BENCH.dat`. The slice and letter decks add the carries and the terms g, n, p and p_n of every bit, the static adder's inputs and outputs, and the current of every supply source. As in the one-rail benches, the line of `rusage time` goes to `BENCH.time`.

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
| `--every-combination` | the first phases must show each combination of the operands and the carry in once |
| `--vector A B CARRY_IN SUM CARRY_OUT` | judge only the phases with these operands, against this sum and carry out, in binary with the highest bit first |
| `--vector-phases N` | the phases that must show the vector's operands |
| `--group RAILS ...` | pairs and one-hot groups for the violation count, each as its rails joined by commas |
| `--static PREFIX` | the static adder's nets, named as the slice's single rails with PREFIX before them, whose delays and sums are compared |
| `--supply NAME=SOURCE` | a supply whose energy is reported as `energy_NAME_fj`, from the current of the voltage source SOURCE |
| `--energy-phases FIRST LAST` | the phases over which each supply's energy is averaged |
| `--runtime FILE` | the file with ngspice's total analysis time, relative to `SIGNOFF_DIR` |

The slice bench gives `--phases 520` and `--every-combination`, so that its first 512 phases must hold 512 different combinations, and 16 groups: the pairs s0 ... s3 and c1 ... c4 with their complements, the one-hot group g, n, p of each bit and the pair p, p_n of each bit. Every one of its 520 phases is judged. It gives `--static static_`, its five supplies under the names slice, slice_drivers, clock, static and static_drivers, and `--energy-phases 1 512`. The letter's deck gives the same without the groups and with `--energy-phases 3 10`, so that its first two cycles are left out. The eight-bit bench gives `--vector 10111111 01111111 0 00111110 1` and `--vector-phases 2`.

The comparison measures every delay from one 50 % crossing to another, between rows of the waveform by straight lines. A phase runs from the row after the previous phase's judged row to its own judged row.

- The slice's delay of an output pair in a phase runs from the rise of clk, the CLK pins of its cells behind the clock buffer, to the first rise of the rail that ends the phase high. A pair that ends with no rail high, or whose high rail does not rise after the clock, stops the counter.
- The static adder's delay of an output in a phase runs from the earliest crossing of any of its nine inputs in the phase to the output's last crossing in it, for each output whose level at the judged row differs from the one before. An output that changes in a phase where no input crosses stops the counter, as does an input or output that is neither high nor low at a judged row.
- The worst carry is the largest delay of the carry-out over all phases, and the worst sum the largest of the four sum outputs. Each pick is reported on standard error with its output, phase and operands. A bench in which an output never moves has no worst and stops the counter.
- The static adder's outputs are judged at the slice's judged rows against the sum of its own inputs there, which must equal the slice's operands.
- A supply's energy per phase is the integral of its source's current, with the sign turned so that delivered current counts positive, times VDD, over whole clock periods centred on the clock's rises of the phases given, divided by their number. The period is the time between the clock's first two rises.

| figure | bench | meaning |
|---|---|---|
| mismatches | slice512, letter, vector8 | output bits of the judged phases that do not show the expected value |
| violations | slice512 | groups not left with exactly one rail high, over all phases |
| static_mismatches | slice512, letter | output bits of the static adder that differ from the sum of its inputs |
| slice_carry_ps, slice_sum_ps | slice512, letter | the slice's worst carry-out and sum delay from CLK |
| static_carry_ps, static_sum_ps | slice512, letter | the static adder's worst carry-out and sum delay from its inputs |
| carry_ratio, sum_ratio | slice512, letter | the slice's worst delay over the static adder's |
| energy_NAME_fj | slice512, letter | energy per addition from each supply, in fJ |
| seconds | every bench | ngspice's total analysis time of the run |

Sign-off judges slice512.mismatches against the row slice512_sum, slice512.violations against slice512_rails and vector8.mismatches against vector8. The comparison's rows are given in doc/comparison.md. Each mismatch is reported on standard error with its phase, time, operands and rail voltages, and each violation as in the one-rail counter.

### Carry through all eight bits

The vector of the specification never uses the carry input of the upper carry gate, because the two low bits of the upper slice generate. The project therefore adds `benches/carry8.sp`, written by the same generator with the circuit of the eight-bit bench. It holds A=11111111 and B=00000000 throughout and sets the carry in to 0, 1, 0 and 1 in its four cycles, so that the carry ripples through every bit of both slices. The two values give every output opposite rails, so each judged cycle follows a cycle that left every output on the other rail.

Sign-off runs the deck twice, as the benches carry8_in0 and carry8_in1, whose counters judge the cycles of one carry in each. carry8_in0 expects S=11111111 with carry out 0, and carry8_in1 expects S=00000000 with carry out 1. Their `mismatches` are held at zero by the rows carry8_in0 and carry8_in1, which `signoff/weftpad.toml` adds to the specification's rows. The planted fault carry_rails_exchanged exchanges the carry-in rails at the carry gate of every slice in the decks, which the vector of the specification does not notice, and sign-off requires that it fails the row carry8_in1.

### Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 4482cc1, the first with the static adder and the kit's buffers in the slice bench. The time is ngspice's total analysis time as the counter printed it. doc/comparison.md gives the comparison's figures of the same run.

| bench | corner | mismatches | violations | ngspice time |
|---|---|---|---|---|
| slice512 | typ_1p20V_25C | 0 | 0 | 1391 s |
| slice512 | slow_1p08V_125C | 0 | 0 | 1371 s |
| letter | typ_1p20V_25C | 0 | | 23 s |
| vector8 | typ_1p20V_25C | 0 | | 11 s |
| vector8 | slow_1p08V_125C | 0 | | 16 s |
| carry8_in0 | typ_1p20V_25C | 0 | | 11 s |
| carry8_in0 | slow_1p08V_125C | 0 | | 15 s |
| carry8_in1 | typ_1p20V_25C | 0 | | 14 s |
| carry8_in1 | slow_1p08V_125C | 0 | | 13 s |

The two slice runs took 46 core-minutes of ngspice together, and each writes a waveform file of about 84 MB. Without the static adder and the drivers, in the CI run of commit 73dbf09, they took 500 s and 506 s, 16.8 core-minutes.

### Failures

The counter prints no figure and exits with status 1 in every case in which the one-rail counter does so. It does the same when an operand pair is not at a static level while CLK is high, when `--every-combination` is given and the first phases do not hold each combination once, and when the number of phases that show the vector's operands differs from `--vector-phases`. With the comparison's options it also stops when a column of the static adder or of a supply's current is missing, when a delay cannot be measured as the list above says, and when the phases given for the energy are not among the run's phases or the run ends before their last period. The cases in `tests/cases/adder` cover each of these, and `tests/unit/test_adder_count.py` runs them.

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
