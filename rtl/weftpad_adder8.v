module weftpad_adder8 (CLK, A, A_N, B, B_N, CI, CI_N, S, S_N, CO, CO_N);
    input CLK;
    input [7:0] A;
    input [7:0] A_N;
    input [7:0] B;
    input [7:0] B_N;
    input CI;
    input CI_N;
    output [7:0] S;
    output [7:0] S_N;
    output CO;
    output CO_N;

    wire C4;
    wire C4_N;

    weftpad_slice4 lower (.CLK(CLK), .A(A[3:0]), .A_N(A_N[3:0]), .B(B[3:0]), .B_N(B_N[3:0]),
        .C0(CI), .C0_N(CI_N), .S(S[3:0]), .S_N(S_N[3:0]), .C4(C4), .C4_N(C4_N));
    weftpad_slice4 upper (.CLK(CLK), .A(A[7:4]), .A_N(A_N[7:4]), .B(B[7:4]), .B_N(B_N[7:4]),
        .C0(C4), .C0_N(C4_N), .S(S[7:4]), .S_N(S_N[7:4]), .C4(CO), .C4_N(CO_N));
endmodule
