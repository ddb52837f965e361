* Two domino nodes whose pull-ups are gated by the other node's inverter.
* Each pull-up looks like a keeper, but its gate is not the output of its own node's inverter.
.SUBCKT crossed_feedback CLK A B Y1 Y2 VDD VSS
*.PININFO CLK:I A:I B:I Y1:O Y2:O VDD:B VSS:B
MA X1 A F VSS sg13_lv_nmos w=0.35u l=0.13u
MB X2 B F VSS sg13_lv_nmos w=0.35u l=0.13u
MF F CLK VSS VSS sg13_lv_nmos w=0.35u l=0.13u
MK1 X1 Y2 VDD VDD sg13_lv_pmos w=0.35u l=0.52u
MK2 X2 Y1 VDD VDD sg13_lv_pmos w=0.35u l=0.52u
MN1 Y1 X1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
MP1 Y1 X1 VDD VDD sg13_lv_pmos w=0.35u l=0.13u
MN2 Y2 X2 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
MP2 Y2 X2 VDD VDD sg13_lv_pmos w=0.35u l=0.13u
.ENDS
