* DCVS exclusive OR S = P ^ C, footed, with a keeper on each dynamic node.
* Precharge while CLK is low; in evaluate exactly one of DS and DSN falls.
.SUBCKT wp_dxor2_1 CLK P P_N C C_N S S_N VDD VSS
*.PININFO CLK:I P:I P_N:I C:I C_N:I S:O S_N:O VDD:B VSS:B

* foot, two fingers
MF1 F CLK VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MF2 F CLK VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1

* carry devices shared by both trees
MC a C F VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MCN b C_N F VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1

* true tree, DS falls for P.C_N + P_N.C
MT1 DS P b VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MT2 DS P_N a VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1

* complement tree, DSN falls for P.C + P_N.C_N
MB1 DSN P a VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MB2 DSN P_N b VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1

* precharge
MP1 DS CLK VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP2 DSN CLK VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1

* keepers, gated by the node's own inverter; the long gate keeps them weak
MK1 DS S VDD VDD sg13_lv_pmos m=1 w=350.00n l=520.00n ng=1
MK2 DSN S_N VDD VDD sg13_lv_pmos m=1 w=350.00n l=520.00n ng=1

* output inverters
MIN1 S DS VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIP1 S DS VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MIN2 S_N DSN VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIP2 S_N DSN VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
.ENDS
