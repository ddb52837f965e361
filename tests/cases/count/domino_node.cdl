* Footed domino node X with its output inverter, Y = A while CLK is high.
.SUBCKT domino_node CLK A Y VDD VSS
*.PININFO CLK:I A:I Y:O VDD:B VSS:B

* precharge
MP X CLK VDD VDD sg13_lv_pmos w=0.35u l=0.13u

* evaluate and foot
MA X A F VSS sg13_lv_nmos
+ w=0.35u l=0.13u
MF F CLK VSS VSS sg13_lv_nmos w=0.35u l=0.13u $ one finger

* keeper, drain on VDD as Magic writes it
MK VDD Y X VDD sg13_lv_pmos w=0.35u
* a comment between a line and its continuation
+ l = 0.52u

* output inverter
MN Y X VSS VSS sg13_lv_nmos w=0.35u l=0.13u
MI Y X VDD VDD sg13_lv_pmos w=0.35u l=0.13u
.ENDS domino_node
