# Checks of the characterisation

Sign-off does not simulate two of the characteriser's figures again. These are the least precharge time of each cell in `build/char/precharge.txt` and the setup and hold constraints of the operand pins of wp_gpn_1 in the Liberty files. `make check` compares each of them once with a second simulation by the scripts in `tests/char/`. The scripts measure the same property in a different way, and they share no code with the characteriser. The comparison is tight enough to catch a figure that is off by a factor of 2 or that belongs to the other edge. The scripts need only Python's standard library, ngspice and the kit. A third script, described under Slowest states, accounts for the arcs items that sign-off fails because its own search for the slowest state misses one. A fourth, described under Bounds over the legal states, holds each timing table to the slowest of every legal state at three points of the table.

## Simulation

Every run is one ngspice deck in a folder of its own under the work folder. The kit's `.spiceinit` is copied beside the deck, and ngspice runs in batch mode with `PDK=ihp-sg13g2` and one thread. The deck loads `cornerMOSlv.lib` at the section of the corner and includes the extracted netlist `build/extracted/CELL.spice`. The cell is instantiated as `xdut` with its ports in the order of the subcircuit, which must be that of the schematic's `*.PININFO` line. Each output carries 8 fF. The clock and every input that switches move as straight ramps with a 20 to 80 % slew of 0.07 ns, so each ramp lasts 0.07/0.6 ns from rail to rail. The transient uses gear integration with a relative tolerance of 1e-4 and steps of at most 2 ps.

| corner | models | VDD | temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.2 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

The precharged node under an output is the gate net of the nmos from that output to VSS in the extracted netlist. Decks probe it inside the instance as `v(xdut.NODE)`. A run fails when ngspice exits with an error, when a line of its log begins with `Error` or reports a failed measurement, or when `result.txt` lacks a measurement.

## Least precharge time

Each line of `precharge.txt` gives a cell, a corner, the figure in ps, the state as a `when` condition and the output. The characteriser's figure is the time from CLK's falling 50 % crossing until the node under the output rises back through 90 % of VDD while CLK stays low.

`precharge_check.py` holds the inputs at the state of the line, keeps CLK high for 2 ns of evaluate, and then lets CLK fall and stay low for 2 ns. ngspice only writes the clock and the node as waveforms with `wrdata`. The script itself finds CLK's falling 50 % crossing and the node's first rise through 90 % of VDD after it, each by straight interpolation between the written points, and takes their distance as the second figure. The characteriser times the same interval with ngspice's `meas` inside its long search transient, at a tolerance ten times looser and steps ten times longer. A line agrees when the two figures differ by no more than 10 % of the characteriser's.

```
tests/char/precharge_check.py --precharge build/char/precharge.txt --netlists build/extracted \
    --cells cells --work build/second/precharge --jobs 2 wp_gpn_1 wp_cla4_1 wp_dxor2_1
```

The runs are `WORK/CORNER/CELL`. The file must have a line for every cell named, at both corners.

## Setup and hold

`constraint_check.py` reads the `setup_rising` and `hold_falling` groups of the cell's operand pins, with related pin CLK, from one Liberty file per corner. It takes the entry at 0.07 ns on both axes. Each pin X with its complement X_N forms a pair that switches together, complementary. The rise_constraint of X is the case of X rising, and the tables of X_N are those of X with rise and fall exchanged. The other pair sits at either of its values, which gives two side states.

| kind | stimulus | a run fails when |
|---|---|---|
| setup | CLK low, then rising. The pair's 50 % crossing is s before CLK's rising 50 % crossing. | a node under an output that stays low in the new state falls more than 10 % of VDD below the least level that it reaches when the pair moved 0.5 ns before the edge, or an output that is high in the new state is below 90 % of VDD at the end of the run |
| hold | CLK high long before, evaluating the old state, then falling. The pair's 50 % crossing is h after CLK's falling 50 % crossing. | an output that is low in the old state rises above 10 % of VDD |

Both kinds are judged from the start of CLK's ramp to 2 ns after its 50 % crossing. A Liberty figure agrees when both side states pass with the pair moved 10 ps earlier than the figure for setup, or 10 ps later for hold, and at least one side state fails with the pair moved 10 ps the other way. This holds only when the figure is the larger of the two side states' limits. A pin's figure and its complement's exchanged figure describe the same stimulus, so their runs are shared.

```
tests/char/constraint_check.py --liberty views/lib/weftpad_typ_1p20V_25C.lib \
    --liberty views/lib/weftpad_slow_1p08V_125C.lib --netlists build/extracted --cells cells \
    --work build/second/constraint --jobs 2 wp_gpn_1
```

## Results

Each script prints one table and exits with 0 only when every row agrees.

| column | precharge_check.py | constraint_check.py |
|---|---|---|
| cell, corner | the line's cell and corner | the cell and the corner of the Liberty file |
| output or pin, kind, edge | the output whose node is restored | the constrained pin, setup or hold, rise or fall |
| figure ps | the characteriser's figure | the Liberty entry |
| second | the restore time read from the written waveforms, in ps | side states that pass 10 ps on the safe side, and side states that fail 10 ps on the other |
| difference | the second figure less the first, in % of the first | |
| verdict | agree, DISAGREE or run failed | agree, DISAGREE or run failed |

Both scripts exit with 1 and give the reason on standard error when a file is missing, when a line or table cannot be read, when a cell, pin, corner or table is missing, or when a run fails.

## Slowest states

Sign-off's arcs check compares each delay and slew table at some grid points with a run of its own, from the slowest of a sample of the legal states. For wp_cla4_1 the sample can miss the state that the characteriser found slowest over all of them, and the item fails with the table slower than sign-off's figure. Such an item stays in `signoff/pending` with a reason that begins `tool:`, and `slowest_check.py` shows in `make check` that the miss explains it.

The script takes every failed item of the arcs check from the sign-off report. From the item's text it reads the table figure, the slew and load of the point, sign-off's ngspice figure, the difference that is allowed and sign-off's state. From `build/char/slowest.txt` it takes the characteriser's states for the same cell, arc, edge and table kind. That file gives each edge of an arc a line for its delay and a line for its slew at each of the characteriser's three search points, because the characteriser sweeps each table at every state that is slowest for it at any of them and takes the largest. A slew item is therefore timed from the slew's states and a delay item from the delay's. The script simulates the arc at the item's slew and load once from sign-off's state and once from each different state of the characteriser's, and the largest of the latter is the characteriser's figure. The runs follow the conventions of the section Simulation, except that every output carries the item's load and that the switching edge has the item's slew.

| arc | stimulus | delay measured from |
|---|---|---|
| clock, rise | the inputs held at the state, CLK rising at 0.2 ns | CLK's rising 50 % crossing |
| clock, fall | the inputs held, CLK rising at 0.2 ns and falling after one wait, both edges with the item's slew | CLK's falling 50 % crossing |
| data | CLK rising at 0.1 ns, the side inputs held, the arc's input rising 2 ns later (3 ns at the slow corner) | the input's rising 50 % crossing |

Delays end at the output's 50 % crossing, and slews run from 20 to 80 % of VDD. A wait lasts the ramp, 2.5 ns (5 ns at the slow corner) and 40 ns per pF of load, and the run ends one wait after the timed edge.

The arc's input rises only after the side state has evaluated, which reproduces sign-off's figures for data arcs to within 1 %. A side state that raises a carry through the propagate chain takes most of a nanosecond to evaluate, and an input that rose earlier would time the end of that evaluation as part of the arc. The characteriser's data decks wait for the same reason, by their own rule.

A run agrees with a figure when the two differ by no more than 5 % of the figure or 2 ps, whichever is larger. An item is explained when all three conditions hold.

| condition | holds when |
|---|---|
| same measurement | the run from sign-off's state agrees with sign-off's figure |
| slower state | the characteriser's figure exceeds sign-off's figure by more than 1 % |
| same table | the characteriser's figure agrees with the table figure |

An item whose table is faster than sign-off's figure is never explained, as it is a miss of the characteriser's own search.

```
tests/char/slowest_check.py --report build/signoff/weftpad/report.json --slowest build/char/slowest.txt \
    --netlists build/extracted --cells cells --work build/second/slowest --jobs 2 --pending signoff/pending
```

Runs that share a cell, corner, arc, point and state are made once, in `WORK/CELL/CORNER/RUN`. The script prints one table.

| column | meaning |
|---|---|
| item | the name of the failed item |
| table ps | the table figure that the item states |
| sign-off ps | sign-off's ngspice figure |
| again ps | the run from sign-off's state |
| characteriser ps | the characteriser's figure, the largest of the runs from its states |
| verdict | explained, run failed, or UNEXPLAINED followed by the conditions that fail, which are table faster, runs differ, not slower and table differs |

With `--pending`, every explained item needs a row `weftpad:arcs:ITEM` whose reason begins `tool:`, and every such row of the arcs check must name an item that failed and is explained. Each mismatch is given on standard error.

The script exits with 0 only when every failed item is explained and the pending rows agree. It exits with 1 and gives the reason on standard error when the report or the slowest file is missing or cannot be read, when a failed item is not a delay or slew item or its text cannot be read, when an arc has no slowest state of the item's kind or a state does not fit its arc, or when a run fails.

## Bounds over the legal states

No timing arc of the Liberty has a `when` condition, so timing analysis reads each table as a bound over every legal state of the other inputs. At each index point and corner, no legal state may be slower than the table by more than 5 % of it and more than 2 ps. The characteriser finds its slowest states at three points of each table, and sign-off times one grid point and the bends from a sample of the states. `bound_check.py` times every legal state of each cell at the points that it is given, at both corners, and compares the slowest of them with the table's entry at that point.

| arc | states timed | wp_cla4_1 |
|---|---|---|
| CLK to each output | every legal state that raises the output in evaluate, for the rise in evaluate and the fall in the precharge that follows | 736 of the 768 legal states |
| each data input to each output that it raises | every legal side state in which the input, rising with CLK high, raises the output | 2,674 side states in 2,176 cycles, 932 of them with every other group arrived as the characteriser takes them |

Each deck is one long transient of up to 64 cycles. In each cycle the data inputs take the state 0.3 ns before CLK starts to rise, with edges of 20 ps. For a clock arc CLK rises and falls with the point's slew. For a data arc CLK rises with a slew of 0.07 ns, the side state evaluates, and then the input rises with the point's slew. Every output carries the point's load. Each phase lasts its ramp, a wait of the corner and a time per pF of load.

| phase | typ_1p20V_25C | slow_1p08V_125C | per pF |
|---|---|---|---|
| precharge | 0.6 ns | 1.0 ns | 25 ns |
| settle of the side state, data arcs only | 1.1 ns | 1.8 ns | 20 ns |
| evaluate | 1.2 ns | 2.0 ns | 40 ns |

The transient takes steps of up to 20 ps instead of the 2 ps of the other scripts, as 736 and 2,176 cycles at 2 ps would not fit the time that `make check` has. Into a load under 8 fF an edge lasts under 100 ps, and with its default truncation tolerance ngspice takes steps of the full 20 ps along it. At such a point the deck sets `trtol=0.03`, so that the steps along each edge shorten to a few ps. The table below compares the figures of 12 clock cycles and 12 data cycles of wp_cla4_1 at each point and corner, from clock cycle 300 and data cycle 1000 of the check's order, with the same cycles at steps of at most 1 ps. In those runs the cut tolerance made the decks at 1.2 ns and 0.001 pF 1.2 to 1.7 times as long to run.

| point | steps | delay moved by | slew moved by |
|---|---|---|---|
| 0.5 ns, 0.04 pF and 0.2 ns, 0.018 pF | up to 20 ps | -0.78 to +1.51 ps | +0.05 to +1.72 ps |
| 1.2 ns, 0.001 pF | up to 20 ps | -1.81 to +0.10 ps | +1.53 to +4.93 ps |
| 1.2 ns, 0.001 pF | up to 20 ps, `trtol=0.03` | -0.40 to +0.05 ps | +0.14 to +0.66 ps |

A run fails when a rise, a fall or the settle of the side state ends after its window, as the edge would be timed from the wrong cycle, and when a measurement is missing, cannot be read or could not be made.

An item is one table at one point and corner, named `CELL/CORNER/KIND/INPUT-OUTPUT/EDGE/POINT`, as in `wp_cla4_1/slow_1p08V_125C/slew/CLK-C1/rise/0.5ns_0.04pF`. Its worst state is the slowest, the first of equals. The table's entry must be at an index point of that table, which bends may have added, and a point that is none fails the run. An item fails when its worst state exceeds the table by more than 5 % and more than 2 ps. With `--pending`, a failing item that has a row `bound:ITEM` is printed as a listed miss and does not fail the run, and a `bound:` row whose item passes or that names no item fails it. A point given with `--clock-point` instead of `--point` times the clock arcs alone.

```
tests/char/bound_check.py --liberty views/lib/weftpad_typ_1p20V_25C.lib \
    --liberty views/lib/weftpad_slow_1p08V_125C.lib --point 0.5 0.04 --point 0.2 0.018 --clock-point 1.2 0.001 \
    --netlists build/extracted --cells cells --work build/second/bound --jobs 4 --pending signoff/pending \
    wp_gpn_1 wp_cla4_1 wp_dxor2_1
```

`make check` runs it at these three points, beside both sign-offs and at the lowest priority, so that it takes only the cores that they leave idle. The script prints one line per item with the table's entry, the worst state's figure, the difference in % of the entry, the worst state as its high inputs, and the verdict ok, FAIL, listed miss or run failed. A table of the decks, cycles and ngspice seconds of each cell, corner and point follows.

In `.ci/run` on a clean clone of commit f07882b, the first with the characteriser's search at the light corner, the check passed all 784 items. It ran 224 decks on 8 jobs and ended 18 s after the cells' sign-off beside it, after 2,166 s. The decks reported 17,205 ngspice seconds, which include the time that they waited at the lowest priority. The largest excess was 3.5 %, the rise_transition of CLK to C1 at 1.2 ns and 0.001 pF at the typical corner, 114.3 ps in the state C0 P1 P2 G3 P4 against 110.5 ps. At the other two points it was 1.4 %, the rise_transition of CLK to C1_N at 0.2 ns and 0.018 pF at the typical corner, in the state C0_N P1 P2 P3 N4. The rise_transition of CLK to C1 at 0.5 ns and 0.04 pF at the slow corner read 798.4 ps in the state C0 P1 P2 P3 P4, against the 798.0 ps that the characteriser swept from the same state, so the two simulations agree within 0.1 %. The whole of `.ci/run` took 3,407 s.

A run at the first two of these points and at 1.2 ns and 0.04 pF, against the views built before the characteriser searched the far corner, failed 14 items, all of wp_cla4_1 and 10 of them at those two points, the largest the rise_transition of CLK to C1 at 0.5 ns and 0.04 pF at the slow corner, at 29.6 % over.

At 1.2 ns and 0.001 pF, a slow edge into the smallest load, the check times the clock arcs alone, as `make check` has no room for the data arcs there. A run against the views of commit f07882b that timed the data arcs at that point as well, and the clock arcs at 0.02 ns and 0.001 pF and at 1.2 ns and 0.003 pF, passed every item at both corners. Its largest excesses were 3.5 % at 1.2 ns and 0.001 pF, where no data arc passed 0.7 %, 3.0 % at 0.02 ns and 0.001 pF and 2.6 % at 1.2 ns and 0.003 pF. It took 9,594 ngspice seconds in 154 decks on 8 jobs. A run of the clock arcs alone at 1.2 ns and 0.001 pF, against the same views, took 1,494, so the data arcs there cost about 5,300.

The check applies each state 0.3 ns before CLK rises, late in the precharge, where the characteriser's table decks hold it from the start of the run. At 1.2 ns and 0.001 pF the cell is about 1 % faster the first way. In the CI run above the cell_rise of CLK to C2_N at the slow corner read 1194.1 ps in the state C0_N P1 P2 G3 N4, where the table, swept with the same state held, gives 1206.7 ps, and the cell_rise of CLK to C1_N read 965.7 ps against 977.6 ps. So at that point a table can lie up to about 1 % further below a held state than the limit allows and still pass.

The corners of the fastest edge are not timed in `make check`. A run at 0.02 ns and 0.04 pF against the views of commit e259eff passed every item, with 2.7 % the largest excess, and the tables have only grown since.

