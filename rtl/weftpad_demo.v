// SCLK must pulse only while CLK is low, so that no operand changes during evaluate. The latches
// stand in for the capture latch wp_drlatch_1 until that cell is drawn.
module weftpad_demo (CLK, SCLK, SE, SI, RESET_B, SO);
    input CLK;
    input SCLK;
    input SE;
    input SI;
    input RESET_B;
    output SO;

    wire [7:0] A;
    wire [7:0] A_N;
    wire [7:0] B;
    wire [7:0] B_N;
    wire CI;
    wire CI_N;
    wire [7:0] S;
    wire CO;
    wire [7:0] S_held;
    wire CO_held;
    wire [7:0] S_scan;

    weftpad_adder8 adder (.CLK(CLK), .A(A), .A_N(A_N), .B(B), .B_N(B_N), .CI(CI), .CI_N(CI_N),
        .S(S), .S_N(), .CO(CO), .CO_N());

    // operand chain
    sg13g2_sdfrbp_1 operand_ci (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(SI), .D(CI), .Q(CI), .Q_N(CI_N));

    sg13g2_sdfrbp_1 operand_a0 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(CI), .D(A[0]), .Q(A[0]), .Q_N(A_N[0]));
    sg13g2_sdfrbp_1 operand_a1 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[0]), .D(A[1]), .Q(A[1]), .Q_N(A_N[1]));
    sg13g2_sdfrbp_1 operand_a2 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[1]), .D(A[2]), .Q(A[2]), .Q_N(A_N[2]));
    sg13g2_sdfrbp_1 operand_a3 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[2]), .D(A[3]), .Q(A[3]), .Q_N(A_N[3]));
    sg13g2_sdfrbp_1 operand_a4 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[3]), .D(A[4]), .Q(A[4]), .Q_N(A_N[4]));
    sg13g2_sdfrbp_1 operand_a5 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[4]), .D(A[5]), .Q(A[5]), .Q_N(A_N[5]));
    sg13g2_sdfrbp_1 operand_a6 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[5]), .D(A[6]), .Q(A[6]), .Q_N(A_N[6]));
    sg13g2_sdfrbp_1 operand_a7 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[6]), .D(A[7]), .Q(A[7]), .Q_N(A_N[7]));

    sg13g2_sdfrbp_1 operand_b0 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(A[7]), .D(B[0]), .Q(B[0]), .Q_N(B_N[0]));
    sg13g2_sdfrbp_1 operand_b1 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[0]), .D(B[1]), .Q(B[1]), .Q_N(B_N[1]));
    sg13g2_sdfrbp_1 operand_b2 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[1]), .D(B[2]), .Q(B[2]), .Q_N(B_N[2]));
    sg13g2_sdfrbp_1 operand_b3 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[2]), .D(B[3]), .Q(B[3]), .Q_N(B_N[3]));
    sg13g2_sdfrbp_1 operand_b4 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[3]), .D(B[4]), .Q(B[4]), .Q_N(B_N[4]));
    sg13g2_sdfrbp_1 operand_b5 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[4]), .D(B[5]), .Q(B[5]), .Q_N(B_N[5]));
    sg13g2_sdfrbp_1 operand_b6 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[5]), .D(B[6]), .Q(B[6]), .Q_N(B_N[6]));
    sg13g2_sdfrbp_1 operand_b7 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[6]), .D(B[7]), .Q(B[7]), .Q_N(B_N[7]));

    // result latches, open while the adder evaluates
    sg13g2_dlhq_1 latch_s0 (.GATE(CLK), .D(S[0]), .Q(S_held[0]));
    sg13g2_dlhq_1 latch_s1 (.GATE(CLK), .D(S[1]), .Q(S_held[1]));
    sg13g2_dlhq_1 latch_s2 (.GATE(CLK), .D(S[2]), .Q(S_held[2]));
    sg13g2_dlhq_1 latch_s3 (.GATE(CLK), .D(S[3]), .Q(S_held[3]));
    sg13g2_dlhq_1 latch_s4 (.GATE(CLK), .D(S[4]), .Q(S_held[4]));
    sg13g2_dlhq_1 latch_s5 (.GATE(CLK), .D(S[5]), .Q(S_held[5]));
    sg13g2_dlhq_1 latch_s6 (.GATE(CLK), .D(S[6]), .Q(S_held[6]));
    sg13g2_dlhq_1 latch_s7 (.GATE(CLK), .D(S[7]), .Q(S_held[7]));
    sg13g2_dlhq_1 latch_co (.GATE(CLK), .D(CO), .Q(CO_held));

    // result chain
    sg13g2_sdfrbp_1 result_s0 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(B[7]), .D(S_held[0]), .Q(S_scan[0]), .Q_N());
    sg13g2_sdfrbp_1 result_s1 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[0]), .D(S_held[1]), .Q(S_scan[1]), .Q_N());
    sg13g2_sdfrbp_1 result_s2 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[1]), .D(S_held[2]), .Q(S_scan[2]), .Q_N());
    sg13g2_sdfrbp_1 result_s3 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[2]), .D(S_held[3]), .Q(S_scan[3]), .Q_N());
    sg13g2_sdfrbp_1 result_s4 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[3]), .D(S_held[4]), .Q(S_scan[4]), .Q_N());
    sg13g2_sdfrbp_1 result_s5 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[4]), .D(S_held[5]), .Q(S_scan[5]), .Q_N());
    sg13g2_sdfrbp_1 result_s6 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[5]), .D(S_held[6]), .Q(S_scan[6]), .Q_N());
    sg13g2_sdfrbp_1 result_s7 (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[6]), .D(S_held[7]), .Q(S_scan[7]), .Q_N());
    sg13g2_sdfrbp_1 result_co (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(S_scan[7]), .D(CO_held), .Q(SO), .Q_N());
endmodule
