# Routed block weftpad_demo

## Design

weftpad_demo is the block that OpenROAD-flow-scripts places and routes for sign-off's routed check. It holds one eight-bit adder, built from the slice and adder Verilog of the library, and a scan chain of sg13g2 flip-flops that loads its operands and reads its results. The block is to grow with the library, so that it always uses every drawn row cell.

Seventeen sg13g2_sdfrbp_1 flip-flops hold the operands A[7:0], B[7:0] and the carry in. Each drives the true rail of its operand from Q and the complement rail from Q_N. With SE low a flip-flop takes its own Q and holds its value, and with SE high it takes the previous stage of the chain. The sum bits S[7:0] and the carry out CO each go through an sg13g2_dlhq_1 latch whose gate is CLK, so the latch follows the result while the adder evaluates and holds it through precharge. These latches stand in for the capture latch wp_drlatch_1, which is not drawn yet. Nine more flip-flops take the latches' outputs with SE low and shift with SE high, and the last of them drives SO. The complement rails S_N[7:0] and CO_N are not captured and have no load.

| part | cell | instances |
|---|---|---|
| generator gates | wp_gpn_1 | 8 |
| carry gates | wp_cla4_1 | 2 |
| sum gates | wp_dxor2_1 | 8 |
| operand flip-flops | sg13g2_sdfrbp_1 | 17 |
| result latches | sg13g2_dlhq_1 | 9 |
| result flip-flops | sg13g2_sdfrbp_1 | 9 |

The flow flattens the hierarchy and joins the names with a dot, so the row cells keep their names from the adder, such as `adder.lower.generator0`, `adder.lower.carry` and `adder.upper.sum3`.

## Ports

| port | direction | meaning |
|---|---|---|
| CLK | input | precharge clock, precharge low and evaluate high |
| SCLK | input | scan clock, pulsed only while CLK is low |
| SE | input | scan enable, high to shift and low to hold the operands and capture the results |
| SI | input | scan input |
| RESET_B | input | asynchronous reset of every flip-flop, active low |
| SO | output | scan output |

## Scan chain

The chain runs from SI through the operand flip-flops and then the result flip-flops to SO.

| position | instances | holds |
|---|---|---|
| 1 | operand_ci | carry in CI |
| 2 to 9 | operand_a0 to operand_a7 | A[0] to A[7] |
| 10 to 17 | operand_b0 to operand_b7 | B[0] to B[7] |
| 18 to 25 | result_s0 to result_s7 | S[0] to S[7] |
| 26 | result_co | carry out CO |

An operand vector is loaded with SE high by 17 pulses of SCLK, B[7] first and the carry in last. With SE low, one evaluate phase of CLK lets the latches take the sum, and one SCLK pulse in the following precharge phase moves it into the result flip-flops. With SE high again, SO shows CO at once and then S[7] down to S[0], one bit after each pulse. RESET_B low clears every flip-flop, which gives A = B = 0 with legal complement rails.

## Clocks

The constraints hold two clocks with the same period. SCLK rises 1 ns after CLK falls and falls 2 ns before CLK rises, so a scan pulse lies wholly inside the precharge phase and after the hold time that follows CLK's falling edge.

| clock | port | period | rising edge | falling edge |
|---|---|---|---|---|
| CLK | CLK | 10 ns | 0 ns | 5 ns |
| SCLK | SCLK | 10 ns | 6 ns | 8 ns |

SE, SI and RESET_B have an input delay of 2 ns and SO an output delay of 2 ns, all relative to SCLK. The two clocks are not declared asynchronous or exclusive. OpenSTA therefore times each operand that an SCLK edge launches against the setup of wp_gpn_1's operand pins to the next rising edge of CLK and against their hold after the falling edge of CLK before it, as the Liberty of the cell gives them.

The Liberty gives each row cell combinational arcs from CLK to its outputs, so OpenSTA carries CLK through the adder as a clock. It times the path from CLK through the adder into a result latch as clock used as data, with time borrowed from the latch.

## Flow configuration

The flow's configuration, constraints and hook are in `flow/demo`. The flow reads the cells' LEF from `build/lef`, their GDS from `build/gds` and their Liberty from `views/lib`.

| setting | value | reason |
|---|---|---|
| PLATFORM | ihp-sg13g2 | the kit's platform of the flow |
| ADDITIONAL_LEFS, ADDITIONAL_GDS | the three row cells | the library's abstracts and layouts |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | the typical and slow Liberty | the platform adds these to its corner lists, and ignores ADDITIONAL_LIBS |
| CORNERS | typ slow | both corners that the library characterises |
| DIE_AREA | 0 0 150 150 | the platform's power ring needs a core of 100 um or more, 20 um inside the die |
| CORE_AREA | 25 25 125 125 | as above |
| FILL_CELLS | sg13g2_fill_1, _2, _4, _8 | the kit's decap cells break rule M1.b of its DRC |
| GPL_TIMING_DRIVEN | 0 | global placement without timing estimates |
| OR_SEED | 1 | the detailed router's seed, the flow's only one |
| PRE_FLOORPLAN_TCL | `dont_touch.tcl` | marks the row cells before the floorplan |
| MAKE_TRACKS | `make_tracks.tcl` | routing tracks on the pitches of the kit's technology LEF, 0.42 um for the horizontal layers and 0.48 um for the vertical ones |
| CTS_ARGS | `-sink_clustering_enable -repair_clock_nets -clk_nets SCLK` | a clock tree for SCLK only |
| NUM_CORES | `NPROC` of the project's Makefile | |

In the run of `.ci/run` at commit 73dbf09 the floorplan snapped the core to (25.44, 26.46) and (124.80, 124.74) um, and the 53 instances filled 33 % of it.

The platform's own track script lays Metal1 on a 0.48 um grid and Metal2 on a 0.42 um one, the other way round from the kit's technology LEF, which gives Metal1 a pitch of 0.42 um and Metal2 one of 0.48 um. The row cells put every pin under a Metal2 track of the kit's pitch, and the two rails of a pair on adjacent ones, 0.48 um apart. On the platform's tracks the router reached every pin but could not clear a short between the carry-in rails at the pins C0 and C0_N of the lower carry gate. It kept one violation through fifty iterations, at about 1.5 minutes each, before the run was stopped. With `make_tracks.tcl`, which follows the kit's LEF, the same block routes without a violation.

CTS builds no tree for CLK. The tool moves the loads of a clock net onto the buffers of its tree, and the dont_touch mark forbids that at the row cells. With CTS on both clocks the flow stopped with `[ERROR ODB-0370] Attempt to disconnect term CLK of dont_touch instance adder.upper.sum3`. CLK therefore reaches the 18 row cells and the 9 latches as one net from the port, as it will reach one adder from wp_pckbuf_4.

Yosys's abc can hang where the temporary folder's path is long, so the Makefile runs the flow with TMPDIR set to `/tmp`.

## dont_touch

The flow removes and resizes buffers from the floorplan on, so every `wp_*` instance is marked dont_touch by the hook `dont_touch.tcl`, which runs before the floorplan. The hook takes every instance whose master matches `wp_*` and fails if there is none. The mark is stored in the database, and the later stages read it with the design.

OpenROAD's global_connect skips instances that are marked dont_touch, and the platform's power grid script calls it after the floorplan. The hook therefore joins VDD and VSS with the platform's own rules before it sets the mark. It then reads every row cell back from the database, fails unless each is marked and on VDD and VSS, and prints a line in the floorplan log.

```
dont_touch: 18 wp_* instances marked before the floorplan, supplies joined
```

The OpenSTA report reads the mark again from the database that it is given.

## Building

`make` builds the block after the cells, and `make demo` builds it alone. Either runs the flow from the start in `build/demo/flow`, because the flow's own make does not see a change of the cells. It then copies the final files into `build/demo` and prints the OpenSTA report. The target depends on the cells' GDS and LEF, on the committed Liberty, on the Verilog and on the files in `flow/demo`. It does not depend on the characterisation. The Makefile prints the wall time of the flow and of the report.

| file | contents |
|---|---|
| build/demo/6_final.odb | routed database, which sign-off's routed check reads |
| build/demo/6_final.gds | merged GDS, which sign-off's routed check reads |
| build/demo/6_final.def | DEF written by the flow's final stage |
| build/demo/6_final.spef | parasitics extracted by the flow's final stage |
| build/demo/6_final.sdc | constraints of the final stage |
| build/demo/sta.txt | the OpenSTA report |

## OpenSTA report

`scripts/demo_sta.tcl` runs in OpenROAD on the final database with the final constraints and parasitics, propagates both clocks, and reads the kit's and the library's Liberty at the typical and slow corners. It prints the number of row cells and how many of them are marked dont_touch. For each corner it then prints the worst setup check and the worst hold check that end at an operand pin A, A_N, B or B_N of a wp_gpn_1, with the slack, the endpoint and the whole path. The report is printed and is no gate. It fails if an input is missing or unreadable, if the parasitics leave a driver with a load unannotated, if the design holds no wp_gpn_1, or if no setup or hold path ends at the operand pins.

The tests run the report on a netlist of two generator gates fed by four flip-flops, with written parasitics that load the operand nets of one gate or of the other. The worst setup check must end at the loaded gate and the worst hold check at the other, in both cases. Further cases give a design without a generator gate, constraints without SCLK, parasitics with a net left out, garbled parasitics, a missing parasitics file, a missing database and a missing list of libraries, each of which must fail.

## State

The block routes with no violation left in the detailed router, and sign-off's routed check passes. It finds all three row cells in the block as they are now drawn, the kit's DRC finds no error in the block's GDS, and Magic and Netgen match its 1860 devices. In the run of `.ci/run` on a clean clone of commit 73dbf09 the flow took 99 s of wall time on 8 cores and 130 s of processor time, as the stages' logs count it, which is under 3 of the 15 core-minutes that the section Budgets of "weftpad architecture" gives the routed block.

`make check` prints the table of pair lengths that `weftpad pairs` measures in the block's DEF. OpenROAD routes the two rails of a pair as unrelated nets, and in the same run the table held 35 rows, whose greatest difference between the two wires was 24.905 um, from operand_ci to the carry-in pins of the lower carry gate, against the specification's bound of 1.0 um. This table is the comparison for the project's pair router, which is not written yet.

OpenSTA on the routed database of the same run, with the flow's extracted parasitics, gives the following worst checks at the operand pins.

| check | corner | slack | endpoint |
|---|---|---|---|
| setup to CLK rising | typical | 3.649 ns | adder.upper.generator3/A |
| hold after CLK falling | typical | 1.425 ns | adder.lower.generator3/A_N |
| setup to CLK rising | slow | 3.426 ns | adder.upper.generator3/A |
| hold after CLK falling | slow | 1.698 ns | adder.lower.generator3/A_N |

Every operand reaches its generator gate more than 3.4 ns before CLK rises and changes more than 1.4 ns after CLK falls, at both corners.

The cells as drawn before commits 62eef36 and 27dbcfc gave the router no access to 23 pins of wp_gpn_1 and wp_cla4_1, and the flow stopped at global routing with `[ERROR DRT-0073] No access point for adder.lower.generator2/CLK (wp_gpn_1)`. The Metal1 of each of those pins lay under a Metal2 lane inside the cell. For CLK and A of wp_gpn_1, and for CLK and P1 to P4 of wp_cla4_1, the lane belonged to the pin's own net and the LEF listed it as an obstruction. For the others it belonged to another net. A pin on a Metal2 wire now takes in its net's Metal2, and the compactor keeps the Metal2 lanes of other nets off a Metal1 pin's slot over its column and the column beside it. The stick files of both gates were rearranged under that rule, as the cell reference describes.

With those cells the block routed, but sign-off's LVS of the routed block joined the nets B_N[3] and B_N[7] to CLK. In both generator gates the router had dropped a Via1 cut on the pin B_N 0.22 um below the cell's own cut on CLK, which is the kit's least Via1 spacing, and the kit's DRC passed. Magic's extraction with the kit's technology file joins two such cuts when it reads the flattened layout, and keeps them apart at 0.222 um, as a two-cut layout showed. The cells' LEF now draws each Via1 cut of the obstruction 10 nm larger, as the cell reference gives, and the router keeps its cuts clear of that.
