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
