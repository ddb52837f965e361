* fingers, written as Magic writes an extraction
.subckt fingers A B C Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.119p pd=1.38u as=66.5f ps=0.73u w=0.35u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos ad=66.5f pd=0.73u as=0.119p ps=1.38u w=0.35u l=0.13u
X2 Y B VSS VSS sg13_lv_nmos ad=0.119p pd=1.38u as=66.5f ps=0.73u w=0.35u l=0.13u
X3 VSS C Y VSS sg13_lv_nmos ad=66.5f pd=0.73u as=0.119p ps=1.38u w=0.35u l=0.13u
Cw0 A Y 1.2e-17
Cw1 Y VSS 3.4e-17
.ends fingers
