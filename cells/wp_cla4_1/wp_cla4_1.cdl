* Four-bit carry lookahead in multi-output DCVS logic, footed, with a keeper on each dynamic node.
* C(i) = G(i) + P(i).C(i-1) and C(i)_N = N(i) + P(i).C(i-1)_N, while CLK is high.
.SUBCKT wp_cla4_1 CLK C0 C0_N G1 N1 P1 G2 N2 P2 G3 N3 P3 G4 N4 P4 C1 C1_N C2 C2_N C3 C3_N C4 C4_N VDD VSS
*.PININFO CLK:I C0:I C0_N:I G1:I N1:I P1:I G2:I N2:I P2:I G3:I N3:I P3:I G4:I N4:I P4:I C1:O C1_N:O C2:O C2_N:O C3:O C3_N:O C4:O C4_N:O VDD:B VSS:B

* foot, which the layout may draw as two fingers
MF F CLK VSS VSS sg13_lv_nmos m=1 w=1200.00n l=130.00n ng=1

* carry input
MC0 X0 C0 F VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MC0N Y0 C0_N F VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1

* true chain, narrowing from P1 to P4
MT1 X1 P1 X0 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MT2 X2 P2 X1 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MT3 X3 P3 X2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MT4 X4 P4 X3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* complement chain
MB1 Y1 P1 Y0 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MB2 Y2 P2 Y1 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MB3 Y3 P3 Y2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MB4 Y4 P4 Y3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* generate and kill
MG1 X1 G1 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MG2 X2 G2 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MG3 X3 G3 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MG4 X4 G4 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 Y1 N1 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 Y2 N2 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 Y3 N3 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN4 Y4 N4 F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* precharge
MPX1 X1 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPX2 X2 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPX3 X3 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPX4 X4 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPY1 Y1 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPY2 Y2 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPY3 Y3 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPY4 Y4 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1

* keepers, gated by the node's own inverter, narrow and long to stay weak
MKX1 X1 C1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKX2 X2 C2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKX3 X3 C3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKX4 X4 C4 VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKY1 Y1 C1_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKY2 Y2 C2_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKY3 Y3 C3_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1
MKY4 Y4 C4_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=650.00n ng=1

* output inverters
MINX1 C1 X1 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPX1 C1 X1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINX2 C2 X2 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPX2 C2 X2 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINX3 C3 X3 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPX3 C3 X3 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINX4 C4 X4 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPX4 C4 X4 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINY1 C1_N Y1 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPY1 C1_N Y1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINY2 C2_N Y2 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPY2 C2_N Y2 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINY3 C3_N Y3 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPY3 C3_N Y3 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MINY4 C4_N Y4 VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MIPY4 C4_N Y4 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
.ENDS
