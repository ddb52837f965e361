* Generate, kill and propagate terms of one operand bit in DCVS logic, footed, with a keeper on each dynamic node.
* G = A.B, N = A_N.B_N, P = A.B_N + A_N.B and P_N = A.B + A_N.B_N, while CLK is high.
.SUBCKT wp_gpn_1 CLK A A_N B B_N G N P P_N VDD VSS
*.PININFO CLK:I A:I A_N:I B:I B_N:I G:O N:O P:O P_N:O VDD:B VSS:B

* foot
MF F CLK VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1

* B devices shared by all four trees. Their drains are gmid and nmid, because SPICE and netgen
* ignore case and would join nodes named g and n to the outputs G and N.
MB gmid B F VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MBN nmid B_N F VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* A devices, DG and DPN fall for A.B and DP for A.B_N
MA1 DG A gmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MA2 DPN A gmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MA3 DP A nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* A_N devices, DN and DPN fall for A_N.B_N and DP for A_N.B
MAN1 DN A_N nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MAN2 DPN A_N nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MAN3 DP A_N gmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* precharge
MPG DG CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPN DN CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPP DP CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPPN DPN CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* keepers, gated by the node's own inverter, narrow and long to stay weak
MKG DG G VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKN DN N VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKP DP P VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKPN DPN P_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1

* output inverters
MING G DG VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPG G DG VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINN N DN VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPN N DN VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINP P DP VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPP P DP VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINPN P_N DPN VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPPN P_N DPN VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
.ENDS
