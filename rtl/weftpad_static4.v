// The kit's four-bit ripple adder, which the comparison sets beside the slice. The carry alternates in
// polarity, so each bit takes one inverting a21oi_1: bits 0 and 2 carry in true and pass on C_N with the
// generate term, bits 1 and 3 carry in C_N and pass on the true carry with the kill term.
module weftpad_static4 (A, B, C0, S, C4);
    input [3:0] A;
    input [3:0] B;
    input C0;
    output [3:0] S;
    output C4;

    wire [3:0] P;
    wire G0;
    wire G2;
    wire K1;
    wire K3;
    wire C1_N;
    wire C2;
    wire C3_N;

    sg13g2_xor2_1 propagate0 (.A(A[0]), .B(B[0]), .X(P[0]));
    sg13g2_xor2_1 propagate1 (.A(A[1]), .B(B[1]), .X(P[1]));
    sg13g2_xor2_1 propagate2 (.A(A[2]), .B(B[2]), .X(P[2]));
    sg13g2_xor2_1 propagate3 (.A(A[3]), .B(B[3]), .X(P[3]));

    sg13g2_and2_1 generate0 (.A(A[0]), .B(B[0]), .X(G0));
    sg13g2_nor2_1 kill1 (.A(A[1]), .B(B[1]), .Y(K1));
    sg13g2_and2_1 generate2 (.A(A[2]), .B(B[2]), .X(G2));
    sg13g2_nor2_1 kill3 (.A(A[3]), .B(B[3]), .Y(K3));

    sg13g2_a21oi_1 carry1 (.A1(P[0]), .A2(C0), .B1(G0), .Y(C1_N));
    sg13g2_a21oi_1 carry2 (.A1(P[1]), .A2(C1_N), .B1(K1), .Y(C2));
    sg13g2_a21oi_1 carry3 (.A1(P[2]), .A2(C2), .B1(G2), .Y(C3_N));
    sg13g2_a21oi_1 carry4 (.A1(P[3]), .A2(C3_N), .B1(K3), .Y(C4));

    sg13g2_xor2_1 sum0 (.A(P[0]), .B(C0), .X(S[0]));
    sg13g2_xnor2_1 sum1 (.A(P[1]), .B(C1_N), .Y(S[1]));
    sg13g2_xor2_1 sum2 (.A(P[2]), .B(C2), .X(S[2]));
    sg13g2_xnor2_1 sum3 (.A(P[3]), .B(C3_N), .Y(S[3]));
endmodule
