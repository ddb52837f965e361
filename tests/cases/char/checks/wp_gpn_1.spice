* wp_gpn_1 cut down to its precharge devices and output inverters
.subckt wp_gpn_1 CLK A A_N B B_N G N P P_N
+ VDD VSS
X0 P_N dpn VSS VSS sg13_lv_nmos w=0.35u l=0.13u
X1 N dn VSS VSS sg13_lv_nmos w=0.35u l=0.13u
X2 VDD CLK dg VDD sg13_lv_pmos w=0.3u l=0.13u
X3 P dp VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X4 N dn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X6 VDD CLK dpn VDD sg13_lv_pmos w=0.3u l=0.13u
X9 VSS dg G VSS sg13_lv_nmos w=0.35u l=0.13u
X14 VDD dpn P_N VDD sg13_lv_pmos w=0.6u l=0.13u
X17 dp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X19 VDD dg G VDD sg13_lv_pmos w=0.6u l=0.13u
X21 dn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X25 VSS dp P VSS sg13_lv_nmos w=0.35u l=0.13u
Cw0 A A_N 6.5401e-16
.ends
