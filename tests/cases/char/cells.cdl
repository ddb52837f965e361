* Dual-rail AND gates Y = A & B, one subcircuit for each function file of this directory.
* Only the ports and their directions matter here, so the subcircuits hold no devices.
.SUBCKT garbled_line CLK A A_N B B_N Y Y_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
.ENDS

.SUBCKT unknown_pin CLK A A_N B B_N Y Y_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
.ENDS

.SUBCKT no_function CLK A A_N B B_N Y Y_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
.ENDS

.SUBCKT no_legal CLK A A_N B B_N Y Y_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
.ENDS

* written in upper case, which SPICE reads as the same name
.SUBCKT UNBALANCED CLK A A_N B B_N Y Y_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
.ENDS

.SUBCKT mixed_xor CLK A A_N B B_N Y Y_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
.ENDS

.SUBCKT no_pininfo CLK A A_N B B_N Y Y_N VDD VSS
.ENDS
