# Characterisation

The timing and power views of the row cells come from the project's own characteriser, `weftpad char`. It simulates the netlist that `signoff extract` writes for each cell, `build/extracted/CELL.spice`, with the kit's ngspice models, so that the views describe the same extraction that sign-off simulates again. The kit's own Liberty tables cannot serve, because the kit has no precharged dual-rail cells.

## Views

| view | built | committed | generator |
|---|---|---|---|
| Liberty, typical corner | build/lib/weftpad_typ_1p20V_25C.lib | views/lib/ | `weftpad char views` |
| Liberty, slow corner | build/lib/weftpad_slow_1p08V_125C.lib | views/lib/ | `weftpad char views` |
| Verilog model of each cell | build/verilog/CELL.v | views/verilog/ | `weftpad char views`, from the typical Liberty |
| schematics of all cells | build/cdl/weftpad.cdl | views/cdl/ | the Makefile, from cells/*/*.cdl |
| LEF abstract of each cell | build/lef/CELL.lef | views/lef/ | `weftpad cell` |
| datasheet of each cell | build/datasheet/CELL.pdf | no | `make datasheets` |

Each view names its generator in its first line. `make` builds them all, and `make views` copies the built ones over the committed ones. Sign-off's rebuilt check holds every committed view equal to the one just built, Liberty figures within 1 % or 0.5 ps.

## Corners

| corner | models | supply | temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.2 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

The extraction holds capacitors only, so the kit's resistor and capacitor corners do not enter.

## Running

`make` runs the characteriser in four stages after extraction. Each of the first three writes its decks under `build/char/CORNER/CELL/DECK/` and a Makefile fragment `build/char/STAGE.mk` with one target per deck, which a make of its own runs with one job per core. Each deck is one ngspice process with one thread in its own folder, and each sweeps a whole table or search, so the models are loaded once for many transients.

| stage | decks |
|---|---|
| search | the legal states and side states at the typical corner at the three search points, leakage, pin capacitance, and the constraints of wp_gpn_1 |
| tables | the 5 by 5 tables of every arc at both corners, at each slowest state that the search found, and the restore times at the slow corner |
| bends | the rows and columns added where a table bends sharply |
| views | no decks: reads every result and writes the views and the report |

`scripts/run_deck` runs one deck. A deck that fails, a line of the log that begins with `Error`, and a deck that writes no results stop the run with the deck's name. The reader of the results then refuses a line that it cannot parse, a measurement that ngspice could not make and a measurement that is missing, again naming the deck. A measurement of the search whose edge ends after its cycle's window is refused too, as it would be timed from the wrong cycle.

The views stage prints the report `build/char/report.txt`, one line per cell and corner with the number of decks, the number of analyses, the ngspice seconds summed over the decks, and the least precharge time. A second table follows, which gives the slowest states of every edge whose tables are swept at more than one state, as the section Slowest states describes. `make check` prints the report again.

## Arcs

All arcs are positive unate. Liberty's functions include CLK, as in `C1 = CLK & (G1 | P1 & C0)`.

| arc | timing_type | tables | measured at |
|---|---|---|---|
| CLK to each output | combinational | cell_rise, rise_transition for evaluate, cell_fall, fall_transition for precharge | the slowest legal states of each table, the largest at each point |
| each input to each output that it can raise | combinational_rise | cell_rise, rise_transition | the slowest side states of each table, the largest at each point |
| operand pins of wp_gpn_1 | setup_rising and hold_falling to CLK | rise_constraint, fall_constraint | the larger over the side states |

An input can raise an output when, with CLK high and the other inputs held, the output is low with the input low and high with the input high, and both states are legal. The legal inputs of the carry and sum gates allow a pair or group with no rail high, which is how it stands in precharge and until it arrives, so their inputs can rise one at a time. The generator gate's operands always form complementary pairs, as a flip-flop's Q and Q_N do, so none of its inputs can rise alone, and it has constraints instead of data arcs.

### Slowest states

A group is a set of inputs of which no legal state raises two, such as a pair or the G, N and P inputs of one bit. A complete state has one input high in every group, which is how the inputs stand at the end of an evaluate. Each data arc is searched over every side state in which all other groups have arrived, 932 side states for the carry gate. A data arc is slowest there, because every arrived input connects more of the dynamic node's neighbours to it.

The clock arcs are searched over every legal state, 768 for the carry gate, not only over the 162 complete ones. A precharge is slowest when few other nodes share the foot's charge. With a single group arrived, the node of that output is the only one that charges the foot through the device that is still on, so the precharge of a carry after its own generate input alone, with the other bits not arrived, can be slower than after any complete state.

The search runs at the typical corner only, at three points of the tables.

| search point | slew | load on every output | steps up to |
|---|---|---|---|
| the search point | 0.07 ns | 0.008 pF | 20 ps |
| the far corner | 1.2 ns | 0.04 pF | 50 ps |
| the light corner | 1.2 ns | 0.001 pF | 20 ps |

One long transient steps through the states, one clock cycle each, and times the delay and the 20 to 80 % slew of every output that rises, and of the same output as it falls in the next precharge. The inputs change 0.3 ns before CLK rises, late in the precharge, so that they do not disturb the nodes that are still being restored. The data arcs of one input share a transient, and each cycle times every output that the input raises in that side state. In the data arcs' search at either corner the input rises with the slew of 1.2 ns and CLK keeps the search slew.

The two corners of the slowest edge are searched as well because the order of the states changes across a table. With P2 to P4 high, the node under C1 discharges together with the nodes of bits 2 to 4 through the shared foot, and with a slow CLK and a large load this makes C1's edge slower than in any state that is slowest at the search point. With a slow CLK into the smallest load, the slowest state of a lower carry is one in which the generate or kill nodes of the upper bits discharge through the foot at the same time as the chain, as with P1, G2, G3 and N4 high for C1. The cycles at either corner wait the ramp and 40 ns per pF of load longer than those at the search point, and the side states are given the load's share of that to evaluate. Edges into 0.04 pF last a nanosecond or more, so that transient takes steps of up to 50 ps. Edges into 0.001 pF last under 100 ps, so the light corner keeps the steps of the search point.

The corners are taken in the order of the table above. A state found slowest at a corner is swept only where it is more than 1 % slower there than every state that the points before it chose for the same table. For a delay table these are the delay's states, and for a slew table the slew's states and the search point's delay state. Otherwise the slowest of those stands in for it, so that a state that differs by less adds no deck. Of the 168 tables of the three cells, three gain a state of their own at the far corner, the rise_transition of CLK to C1 and to C1_N and the cell_rise of C0 to C2, each in a state with P1 to P4 high. Fifteen gain one at the light corner, all of them clock arcs of the carry gate, six delays of the evaluate and nine slews, six of them of the precharge. No data arc gains a state there.

The two corners of the fastest edge, 0.02 ns with 0.001 pF and with 0.04 pF, are not searched. Their edge is close to that of the search point, and doc/char_checks.md gives under Bounds over the legal states what a run at one of them found.

Each table has a slowest state at each search point, a corner's standing in as above. A delay table's state is the one with the largest delay, and a slew table's the one with the largest slew, so the states of a delay and of a slew of the same edge need not be the same. Of equal figures the first state is taken. A slew is read with the same care as a delay, so a slew measurement that is missing, that ngspice could not make or whose edge ends after its cycle's window stops the run. Every state is used at both corners, and `build/char/slowest.txt` gives them one line per table kind and search point, as in `wp_cla4_1 C0-C2 rise slew 1.2ns_0.04pF CLK&!C0&!C0_N&...`, with each state as it stands before the edge.

The tables are swept in plans, each one deck at each corner. The first plan of every output or data arc holds the state of its largest delay at the search point, for the rising and the falling edge, and times every table of the output or arc and the energies. Each other slowest state has a plan that times only the tables that it is slowest for, holds that state through both edges of a clock arc, and is named for what it times, as in `slew_clock_c1` for slews alone and `state_clock_c1_c2` where a delay is among them. A second such plan of the same outputs takes a number, as in `slew_clock_c1_2`. Outputs whose plans hold the same states and time the same tables share one deck. Each entry of a Liberty table is the largest over every plan that times that table, at that point.

### Tables

The index points are the same for every table before bends add any.

| index | points |
|---|---|
| input slew, ns | 0.02, 0.07, 0.2, 0.5, 1.2 |
| output load, pF | 0.001, 0.003, 0.008, 0.018, 0.04 |

Delays run from 50 % to 50 % of VDD, and slews from 20 % to 80 %, with slew_derate_from_library 1. Inputs are straight ramps that last slew / 0.6 from rail to rail. Every output carries the same load, as in sign-off's own runs. Each point waits one and a half times the cell's longest delay in the search, twice that at the slow corner, plus the ramp and 40 ns per pF of load, before the next edge.

A table bends sharply at an index point when its slope changes there by more than half of the steeper of the two slopes, and the straight line through that point and the one before it misses the next point by more than 5 % and 2 ps. The middles of both intervals beside a bend are added to that index for the whole timing group, and the bends stage sweeps the new rows and columns. The usual bend is that of a fall slew, flat over fast clock edges and rising once the clock's own ramp is the slower one. A gentle curve, such as the delay of C1 over load, is left to the five points.

A table takes the bends that any of its plans finds in any table that the plan times, and every plan sweeps the added rows and columns of each table that it times. So all plans of a table hold values at all of its points, and the largest can be taken at each. The index points of a table can differ from those of the other tables beside it, and the energies take those of their plan.

### Constraints

The operand pairs of wp_gpn_1 switch together, complementary, as straight ramps. Pin A's rise_constraint is the case of A rising and A_N falling, its fall_constraint A falling, and A_N's tables are A's with rise and fall exchanged. The other pair sits at either value, and the larger limit over the two is kept. The index points are 0.07 and 0.5 ns for both the operand's slew (index_1) and CLK's slew (index_2). Each limit is found by bisection inside one ngspice run, to about 2.5 ps.

| constraint | offset | failure |
|---|---|---|
| setup_rising | from the pair's 50 % crossing to CLK's rising 50 % crossing | a precharged node under an output that should stay low falls more than 10 % of VDD below its level with the operands settled 0.5 ns before, or an output that should rise ends below 90 % of VDD |
| hold_falling | from CLK's falling 50 % crossing to the pair's 50 % crossing | an output that should stay low rises above 10 % of VDD |

The setup reference is needed because charge sharing alone takes up to a tenth of VDD off some nodes of the generator gate. In evaluate only the weak keeper restores a node that dips further, so the node is judged. After CLK falls the precharge device restores such a dip at once, so for hold the outputs are judged. Both limits come out negative: a late operand takes some tens of picoseconds to move a node through a stack of three devices.

### Capacitance, leakage and energy

| figure | definition |
|---|---|
| pin capacitance | the charge that the pin's source delivers over a 50 ps ramp and the 1 ns after it, divided by VDD, averaged over rising and falling edges with CLK low and high and every other input low |
| leakage | the power from all sources at the operating point of three states: precharge with every input low (or the first legal state), and evaluate in the first state that raises each of the first two outputs |
| rise_power | the supply energy from CLK's rising edge until its falling edge, less the CV² of every load that the evaluate charges and the leakage over the window |
| fall_power | the supply energy from CLK's falling edge to the end of the precharge window, less the leakage over it |

The leakage states are solved as operating points, one copy of the cell per state, with node sets that choose the state a precharge and evaluate would leave. A transient cannot serve here, because the nodes between off devices settle over microseconds. Energies are in pJ and are held by the output pin's internal_power group related to CLK.

## Least precharge time

The least precharge time is the time from CLK's falling 50 % crossing until every node that discharged in evaluate is back above 90 % of VDD, with the inputs held, CLK's slew at 0.07 ns and 8 fF on every output. It is measured on the precharged node under each output that rose. At the typical corner every legal state is timed in the search. At the slow corner the eight states whose restore took longest at the typical corner are timed again, as the slowest states of the arcs are reused. The largest time of each corner is reported. The figure at the slow corner is the one that the clocking relies on. It is not in Liberty. The views stage writes it, with the state and output that set it, to `build/char/precharge.txt`.

## Verilog models

Each model assigns every output its Liberty function and carries a specify block. A combinational arc becomes `(CLK => OUT) = (rise, fall);` and a data arc `(IN => OUT) = (rise, rise);`, each delay being the typical table's entry at slew 0.07 ns and load 0.008 pF, which are index points of every table. Setup and hold become `$setup(IN, posedge CLK, limit);` and `$hold(negedge CLK, IN, limit);`, the limit being the larger of the rise and fall constraints at 0.07 ns on both axes. Verilog takes no negative limit, so a negative one is written as zero, which asks the simulation for more than Liberty asks of a timing run.

## Sign-off's search for the slowest state

Sign-off's arcs check times each table at one grid point and at its bends from what it takes for the slowest side state. For the carry gate it tries a sample of the legal states rather than all of them, and for some arcs the sample misses the state that the characteriser found slowest. The table then lies above sign-off's figure by more than its 5 % or 2 ps, and the item fails although the table is within 5 % of the slowest state. Each such item is a row of `signoff/pending` whose reason begins with `tool:`. `tests/char/slowest_check.py` stands in for them in `make check`. It simulates every failed arcs item again from sign-off's state and from the characteriser's, and passes only when the first agrees with sign-off's figure, the second is more than 1 % slower than it, and the second agrees with the table. The characteriser's states are those of the item's own table at every search point, as `build/char/slowest.txt` gives them, so a slew item is timed again from the slew's states and a delay item from the delay's, and the largest of them is the characteriser's figure. A table that lies below sign-off's figure is never explained this way and fails the check.

## What is checked where

Sign-off's logic, liberty and arcs checks simulate the cells again and compare the functions, the tables at grid points and bends, the capacitances, leakage and energies. Two figures are not simulated again there: the constraints of wp_gpn_1, whose violation needs an operand to move while CLK is high and so lies outside the legal input sequences, and the least precharge time, which is not in Liberty. Each is compared with a second simulation of the project's own in `make check`. Sign-off times the tables from a sample of the legal states, so `make check` also times every legal state at three points of every table, at both corners, the clock arcs alone at the third, and holds each table to the slowest of them within 5 % or 2 ps, as doc/char_checks.md describes under Bounds over the legal states.

## Figures

The figures below are those of `.ci/run` on a clean clone of commit f07882b, the first in which the states are also searched at the light corner of the tables. The characteriser's report gave these decks, analyses and ngspice seconds. The 7,986 seconds of all three cells at both corners are 133 core-minutes, over the 60 that the architecture's budget allows, and the four stages took 1,043 s of wall time on 8 cores, beside the demo block's flow. The searches took 863 s at the search point, 950 s at the far corner and 1,212 s at the light corner. A run of `make` at commit 2b60b99 on the same machine had 86 decks fewer, the 26 of the light corner's search and 60 plans, which took 934 s in the CI run. In the CI run of commit 73dbf09, where every slew table was swept at its delay's state, the three cells took 2,244 s, 37 core-minutes, and the stages 300 s.

| cell | corner | decks | analyses | ngspice s | least precharge ps |
|---|---|---|---|---|---|
| wp_gpn_1 | typ_1p20V_25C | 21 | 902 | 191 | 228.9 |
| wp_cla4_1 | typ_1p20V_25C | 209 | 3485 | 5058 | 521.9 |
| wp_dxor2_1 | typ_1p20V_25C | 35 | 410 | 54 | 183.1 |
| wp_gpn_1 | slow_1p08V_125C | 19 | 890 | 226 | 335.1 |
| wp_cla4_1 | slow_1p08V_125C | 139 | 2836 | 2405 | 815.4 |
| wp_dxor2_1 | slow_1p08V_125C | 20 | 381 | 52 | 263.4 |

The clock arcs of the committed Liberty of commit 73dbf09, which sign-off's rebuilt check in that run held equal to the Liberty built there, at slew 0.07 ns and load 0.008 pF, the point of the Verilog delays, give the evaluate (rise) and precharge (fall) delays below, in ps.

| cell | output | typical rise | typical fall | slow rise | slow fall |
|---|---|---|---|---|---|
| wp_gpn_1 | G | 282 | 192 | 460 | 297 |
| wp_gpn_1 | N | 274 | 187 | 448 | 289 |
| wp_gpn_1 | P | 248 | 248 | 397 | 391 |
| wp_gpn_1 | P_N | 310 | 222 | 509 | 349 |
| wp_cla4_1 | C1 | 395 | 446 | 656 | 728 |
| wp_cla4_1 | C4 | 1005 | 366 | 1708 | 589 |
| wp_cla4_1 | C4_N | 1027 | 404 | 1752 | 656 |
| wp_dxor2_1 | S | 300 | 186 | 490 | 287 |
| wp_dxor2_1 | S_N | 368 | 223 | 612 | 348 |

The carry gate's C4 evaluates through the propagate chain of all four bits and the carry input, six devices in series, in about a nanosecond at the typical corner. The least precharge time at the slow corner, 815 ps for the carry gate, is well inside the 5 ns precharge phase of the 100 MHz clock.

