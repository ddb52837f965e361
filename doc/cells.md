# Cell reference

The row cells of weftpad are 3.78 um high and a whole number of 0.48 um sites wide, with VDD and VSS on Metal1 along the top and bottom edges and their taps underneath, so that they abut sg13g2_stdcell in either flip. Every signal pin is a Metal1 shape under a Metal2 track of its own, and the two rails of a dual-rail pair lie on adjacent tracks with the true rail first. All transistors are sg13_lv_nmos and sg13_lv_pmos for 1.2 V.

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

Each pair is legal when exactly one of its rails is high during evaluate, and both rails are low during precharge. While CLK is high the inputs may only rise. If both rails of an input rise, both nodes discharge and both outputs rise, and the foot does not prevent it.

C and C_N come from static flip-flops in the lower slice of an adder, not from a domino gate. Their Liberty is to carry a setup constraint before CLK rising for falling data only, and a hold constraint after CLK falling for rising data only, so that timing analysis catches a carry input that falls after evaluate has begun. Rising data needs no setup, because the carry gate of an upper slice raises C after CLK. The characteriser that writes these constraints is not built yet, and the rule stands as a row of `signoff/pending`.
