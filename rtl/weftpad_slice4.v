// The carry gate numbers its bits 1 to 4 and the buses here count from 0, so operand bit i
// drives pins G(i+1), N(i+1) and P(i+1) of the carry gate, and sum bit i takes carry C[i].
module weftpad_slice4 (CLK, A, A_N, B, B_N, C0, C0_N, S, S_N, C4, C4_N);
    input CLK;
    input [3:0] A;
    input [3:0] A_N;
    input [3:0] B;
    input [3:0] B_N;
    input C0;
    input C0_N;
    output [3:0] S;
    output [3:0] S_N;
    output C4;
    output C4_N;

    wire [3:0] G;
    wire [3:0] N;
    wire [3:0] P;
    wire [3:0] P_N;
    wire [4:0] C;
    wire [4:0] C_N;

    assign C[0] = C0;
    assign C_N[0] = C0_N;
    assign C4 = C[4];
    assign C4_N = C_N[4];

    wp_gpn_1 generator0 (.CLK(CLK), .A(A[0]), .A_N(A_N[0]), .B(B[0]), .B_N(B_N[0]),
        .G(G[0]), .N(N[0]), .P(P[0]), .P_N(P_N[0]));
    wp_gpn_1 generator1 (.CLK(CLK), .A(A[1]), .A_N(A_N[1]), .B(B[1]), .B_N(B_N[1]),
        .G(G[1]), .N(N[1]), .P(P[1]), .P_N(P_N[1]));
    wp_gpn_1 generator2 (.CLK(CLK), .A(A[2]), .A_N(A_N[2]), .B(B[2]), .B_N(B_N[2]),
        .G(G[2]), .N(N[2]), .P(P[2]), .P_N(P_N[2]));
    wp_gpn_1 generator3 (.CLK(CLK), .A(A[3]), .A_N(A_N[3]), .B(B[3]), .B_N(B_N[3]),
        .G(G[3]), .N(N[3]), .P(P[3]), .P_N(P_N[3]));

    wp_cla4_1 carry (.CLK(CLK), .C0(C[0]), .C0_N(C_N[0]),
        .G1(G[0]), .N1(N[0]), .P1(P[0]),
        .G2(G[1]), .N2(N[1]), .P2(P[1]),
        .G3(G[2]), .N3(N[2]), .P3(P[2]),
        .G4(G[3]), .N4(N[3]), .P4(P[3]),
        .C1(C[1]), .C1_N(C_N[1]), .C2(C[2]), .C2_N(C_N[2]),
        .C3(C[3]), .C3_N(C_N[3]), .C4(C[4]), .C4_N(C_N[4]));

    wp_dxor2_1 sum0 (.CLK(CLK), .P(P[0]), .P_N(P_N[0]), .C(C[0]), .C_N(C_N[0]), .S(S[0]), .S_N(S_N[0]));
    wp_dxor2_1 sum1 (.CLK(CLK), .P(P[1]), .P_N(P_N[1]), .C(C[1]), .C_N(C_N[1]), .S(S[1]), .S_N(S_N[1]));
    wp_dxor2_1 sum2 (.CLK(CLK), .P(P[2]), .P_N(P_N[2]), .C(C[2]), .C_N(C_N[2]), .S(S[2]), .S_N(S_N[2]));
    wp_dxor2_1 sum3 (.CLK(CLK), .P(P[3]), .P_N(P_N[3]), .C(C[3]), .C_N(C_N[3]), .S(S[3]), .S_N(S_N[3]));
endmodule
