* a two-stage driver written for the clock hand check's tests
.subckt case_driver X A VDD VSS
X1 net1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.1p pd=1u as=0.1p ps=1u
X2 net1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.1p pd=1u as=0.1p ps=1u
X3 X net1 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.2p pd=2u as=0.2p ps=2u
X4 X net1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.2p pd=2u as=0.2p ps=2u
C1 X VSS 2f
C2 net1 VSS 1f
C3 VDD VSS 5f
C4 A VSS 3f
.ends case_driver
