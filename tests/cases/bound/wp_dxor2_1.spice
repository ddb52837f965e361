* wp_dxor2_1 cut down to its output inverters
.subckt wp_dxor2_1 CLK P P_N C C_N S S_N VDD VSS
X0 S ds VSS VSS sg13_lv_nmos w=0.35u l=0.13u
X1 S ds VDD VDD sg13_lv_pmos w=0.35u l=0.13u
X2 S_N dsn VSS VSS sg13_lv_nmos w=0.35u l=0.13u
X3 S_N dsn VDD VDD sg13_lv_pmos w=0.35u l=0.13u
.ends
