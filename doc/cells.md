# Cell reference

The row cells of weftpad are 3.78 um high and a whole number of 0.48 um sites wide, with VDD and VSS on Metal1 along the top and bottom edges and their taps underneath, so that they abut sg13g2_stdcell in either flip. Every signal pin is a Metal1 shape under a Metal2 track of its own, and the two rails of a dual-rail pair lie on adjacent tracks with the true rail first. All transistors are sg13_lv_nmos and sg13_lv_pmos for 1.2 V.

The LEF abstract of each cell gives every signal pin its Metal1 shape, and a pin on a Metal2 wire its net's Metal2 as well. All other Metal1, Via1 and Metal2 of the cell is obstruction. Each Via1 cut of the obstruction is drawn 10 nm larger on every side than in the layout. Magic's extraction with the kit's technology file joins two Via1 cuts of different nets that lie exactly the kit's least spacing of 0.22 um apart, while cuts 0.222 um apart stay two nets. In the demo block a router's cut on the pin B_N of wp_gpn_1 stood 0.22 um below the cell's own cut on CLK, and sign-off's LVS of the routed block, which extracts the flattened layout with Magic, found B_N and CLK joined there, although the kit's DRC passed and a hierarchical extraction kept them apart. The larger obstruction keeps a router's cuts at least 0.23 um from the cell's own.

## wp_gpn_1

The generator gate forms the terms of one operand bit in footed DCVS logic with four precharged nodes. DG falls for A and B, DN for A_N and B_N, DP for A and B_N or A_N and B, and DPN for A and B or A_N and B_N, and an inverter on each node gives G, N, P and P_N. The two lower devices, on B and B_N, are shared by all four trees. The A devices above them reach each node through the internal nodes gmid and nmid, so no node can discharge through another. G, N and P are one-hot while CLK is high, and P and P_N form a pair. N is the kill term A_N and B_N. The letter's printed A_N or B_N would make the carry gate's complement rail wrong at A=1, B=0, C=1.

| pin | direction | meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| A, A_N | input | operand bit, from a static flip-flop's Q and Q_N |
| B, B_N | input | operand bit, from a static flip-flop's Q and Q_N |
| G | output | generate, A and B |
| N | output | kill, A_N and B_N |
| P, P_N | output | propagate pair, A xor B and its complement |
| VDD, VSS | supply | |

The port order of the schematic and the LEF is CLK, A, A_N, B, B_N, G, N, P, P_N, VDD, VSS.

| device | function | W/L (um) |
|---|---|---|
| MF | foot, drawn as two fingers of 0.35 | 0.70/0.13 |
| MB, MBN | lower devices shared by all four trees | 0.50/0.13 |
| MA1, MA2, MA3 | A devices to DG, DPN and DP | 0.42/0.13 |
| MAN1, MAN2, MAN3 | A_N devices to DN, DPN and DP | 0.42/0.13 |
| MPG, MPN, MPP, MPPN | precharge | 0.30/0.13 |
| MKG, MKN, MKP, MKPN | keepers, gated by the node's own output | 0.30/0.65 |
| MING ... MINPN | output inverters, nmos | 0.35/0.13 |
| MIPG ... MIPPN | output inverters, pmos | 0.60/0.13 |

Unlike the other row cells, the generator gate's inputs come from static flip-flops and can still be high when precharge begins, which is why the foot stays. The operands may change only while CLK is low, and the cell's Liberty carries a setup constraint to CLK rising and a hold constraint after CLK falling on A, A_N, B and B_N. Both come out negative, as doc/characterisation.md explains, and the Verilog model checks them as zero.

### Layout

The tree is one unbroken diffusion path through every nmos device of the trees, in the order DG, A, gmid, B, F, CLK, VSS, CLK, F, B_N, nmid, A, DP, A_N, gmid, A, DPN, A_N, nmid, A_N, DN. The foot's two fingers share its one VSS contact. The inverter and keeper of G sit at the left end beside DG, and those of N beside DN. The inverters of P and P_N come last, at the right edge, with the keepers and precharge devices of DP and DPN on the pmos strip between them and the pins P and P_N between the two precharge devices. DP and DPN pass the columns that join DN and N to their pmos contacts. gmid and nmid pass each other's contacts, and the lanes leave room for neither of them on Metal1. These four wires therefore run on Metal2 with CLK. Every other wire is on Metal1, and so is every pin but CLK, whose pin takes in its Metal2 wire as well.

A router reaches a Metal1 pin by a via whose Metal2 pad lies in the pin's lane, so the compactor lets no Metal2 lane of another net share that lane over the pin's column or the columns beside it. `weftpad cell --report` gives these lanes, and the seventh lane, over the pmos strip, stays empty.

| lane | height (um) | Metal1 | Metal2 |
|---|---|---|---|
| 0 | 0.67 | | gmid |
| 1 | 1.08 | G, F, DN, P, P_N | nmid |
| 2 | 1.49 | DG, B | DP |
| 3 | 1.90 | A | DPN |
| 4 | 2.31 | B_N, A_N, N | |
| 5 | 2.72 | | CLK |

The cell is 16.8 um wide, 35 sites, as `weftpad cell` reports it, and sign-off's lvs check gives its area as 63.504 um2.

## wp_cla4_1

The carry gate builds all four carries of a four-bit slice and their complements in one multi-output DCVS gate, after the letter's eqns. 3 and 8. The true tree is a chain of four precharged nodes X1 to X4. Node X(i) falls through G(i) to the foot, or through P(i) to X(i-1), and the chain's internal node X0 reaches the foot through C0. The complement tree is the same with Y1 to Y4, N(i) and C0_N. An inverter on each node gives C(i) from X(i) and C(i)_N from Y(i). Because G(i), N(i) and P(i) are one-hot, no node is discharged through a lower one that it should not follow. The longest path holds six nmos in series, P4, P3, P2, P1, C0 and the foot, and these are tapered, widest at the foot.

| pin | direction | meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| C0, C0_N | input | carry in, dual rail |
| G1 ... G4 | input | generate of each bit, from wp_gpn_1 |
| N1 ... N4 | input | kill of each bit, from wp_gpn_1 |
| P1 ... P4 | input | propagate of each bit, from wp_gpn_1 |
| C1, C1_N ... C4, C4_N | output | carries, dual rail |
| VDD, VSS | supply | |

The port order of the schematic and the LEF is CLK, C0, C0_N, G1, N1, P1, G2, N2, P2, G3, N3, P3, G4, N4, P4, C1, C1_N, C2, C2_N, C3, C3_N, C4, C4_N, VDD, VSS.

| device | function | W/L (um) |
|---|---|---|
| MF | foot, drawn as four fingers of 0.30, one in each bit | 1.20/0.13 |
| MC0, MC0N | carry in | 0.70/0.13 |
| MT1 ... MT4, MB1 ... MB4 | chain of each tree, on P(i) | 0.65, 0.55, 0.50, 0.42 /0.13 |
| MG1 ... MG4, MN1 ... MN4 | generate and kill | 0.42/0.13 |
| MPX1 ... MPY4 | precharge | 0.30/0.13 |
| MKX1 ... MKY4 | keepers, gated by the node's own output | 0.30/0.65 |
| MINX1 ... MINY4 | output inverters, nmos | 0.35/0.13 |
| MIPX1 ... MIPY4 | output inverters, pmos, each drawn as two fingers of 0.30 | 0.60/0.13 |

Without keepers the gate has 43 devices, as in the letter, and the keepers add eight. The keepers are the narrowest diffusion that takes a contact, with a long gate, because a keeper fights the six-high chain for as long as the node's inverter has not switched.

### Layout

Each bit is a section of its own. On the left stands the complement side, with the chain device MB(i), the node Y(i) and the kill device. The true side follows, with the chain device MT(i), the node X(i), the generate device and a foot finger. On the right are the two inverters, with the pins C(i) and C(i)_N between them, and the keeper of Y(i), whose drain shares a column with the source of the next bit's MB(i+1). The carry-in devices sit at the left end with the pins C0 and C0_N between them, and MC0N stands beside MB1, so that Y0 is shared diffusion. Every node joins its nmos and pmos contacts in one column, which no other Metal1 wire can cross. The chain links from one section to the next, X0, the propagate inputs that reach both trees, CLK and the foot node F therefore run on Metal2. The pins of P1 to P4 and CLK lie on these Metal2 wires, and each takes in all of its net's Metal2. The diffusion steps at the carry-in devices and at each contact between chain devices of different width.

The compactor keeps a Metal2 lane of another net out of a Metal1 pin's slot where the lane would pass over the pin's column or the columns beside it, so that a router's via on the pin has room. Because both chain devices of a bit stand ahead of its inverters, only X(i) and Y(i) pass over the carry pins, and each pin's lane finds a slot where no Metal2 of another net passes near the pin. The precharge device of Y(i) stands over a foot contact rather than over the kill device. Two gates of different nets in one column keep their lanes at least two slots apart, and CLK would otherwise have to lie two slots above N(i).

| slot | height | wires |
|---|---|---|
| 0 | 0.66 um | F on Metal2, over the nmos strip |
| 1 | 1.07 um | Y1 to Y4 on Metal2 |
| 2 | 1.48 um | CLK on Metal2, C0 and C0_N on Metal1 |
| 3 | 1.89 um | X0 to X4 on Metal2 |
| 4 | 2.30 um | P1 to P4 on Metal2, and G1 to G4, C1 to C4 and C1_N to C4_N on Metal1 |
| 5 | 2.71 um | N1 to N4 on Metal1 |
| 6 | 3.12 um | none, over the pmos strip |

`weftpad cell --report` on the stick file of commit 27dbcfc gives these lanes and a width of 43.2 um, 90 sites. The column order before that commit gave 44.16 um, 92 sites, and no longer compacts under the compactor's rule for Metal1 pins. Sign-off's lvs check gives the cell's area as 163.3 um2.

## wp_dxor2_1

The sum gate forms S = P xor C in footed DCVS logic. While CLK is low, two precharge transistors pull the dynamic nodes DS and DSN to VDD, and the output inverters hold S and S_N low. When CLK rises, the foot turns on, and the tree whose inputs have risen discharges its node: DS falls for P and C_N or for P_N and C, and DSN falls for P and C or for P_N and C_N. The inverter on the discharged node raises its output, and that output turns off the node's keeper. The other node stays high, held by its keeper for as long as CLK stays high. The carry transistors of C and C_N are shared by both trees.

| pin | direction | meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| P, P_N | input | propagate pair, from the generator gate |
| C, C_N | input | carry pair, from the carry gate or the carry input |
| S, S_N | output | sum pair |
| VDD, VSS | supply | |

The port order of the schematic and the LEF is CLK, P, P_N, C, C_N, S, S_N, VDD, VSS.

| device | function | W/L (um) |
|---|---|---|
| MF1, MF2 | foot, two fingers | 0.35/0.13 each |
| MC, MCN | carry devices shared by both trees | 0.35/0.13 |
| MT1, MT2 | true tree, gates P and P_N | 0.35/0.13 |
| MB1, MB2 | complement tree, gates P and P_N | 0.35/0.13 |
| MP1, MP2 | precharge | 0.35/0.13 |
| MK1, MK2 | keepers, gated by the node's own output | 0.35/0.52 |
| MIN1, MIP1, MIN2, MIP2 | output inverters | 0.35/0.13 |

All widths are 0.35 um because the channel between the two diffusion strips must hold five wiring lanes. Wider strips leave four, and no column order found so far fits the sum gate's wires in four. The keepers' long gate keeps them weak against a discharging tree.

### Layout

`weftpad cell` draws the gate from `cells/wp_dxor2_1/wp_dxor2_1.stick`. It is 9.6 um wide, 20 sites, as `make` reports it, and sign-off's lvs check gives its area as 36.288 um2. DS and DSN each have a Metal1 lane on the nmos side and one on the pmos side, joined by a Metal2 jog, and the internal nodes a, b and F run on Metal2. The kit's sg13g2_xor2_1, a static gate with one rail, is 3.84 um wide.

### Input rules

A pair is legal with at most one rail high. Both rails are low during precharge and until the pair arrives, and then exactly one is high. While CLK is high the inputs may only rise. If both rails of an input rise, both nodes discharge and both outputs rise, and the foot does not prevent it.

C and C_N come from static flip-flops in the lower slice of an adder, not from a domino gate. Their Liberty is to carry a setup constraint before CLK rising for falling data only, and a hold constraint after CLK falling for rising data only, so that timing analysis catches a carry input that falls after evaluate has begun. Rising data needs no setup, because the carry gate of an upper slice raises C after CLK. The characteriser gives setup and hold to the generator gate's operands only so far, so this rule stands as a row of `signoff/pending`.

## Device counts

The count step of `make check` runs `weftpad count` on the schematic and the extracted netlist of each row cell. `.ci/run` on a clean clone of commit e054ba1, which added the generator and carry gates, printed these figures. A transistor drawn as fingers counts once after merging, and the keepers are found by their connections.

| cell | schematic | extracted | extracted, fingers merged | keepers | without keepers |
|---|---|---|---|---|---|
| wp_gpn_1 | 25 | 26 | 25 | 4 | 21 |
| wp_cla4_1 | 51 | 62 | 51 | 8 | 43 |
| wp_dxor2_1 | 16 | 16 | 15 | 2 | 13 |

The carry gate's 43 devices without keepers are the letter's count. The count is printed and never judged.
