.subckt unknown_model_x A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.35u l=0.13u
X2 Y A VDD VDD sg13g2_inv_1
.ends unknown_model_x
