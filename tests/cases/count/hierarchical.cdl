* the inverter is defined below the cell that uses it
.SUBCKT buffer A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XI1 A M VDD VSS / inverter
XI2 M Y VDD VSS / inverter
.ENDS

.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=0.35u l=0.13u
.ENDS
