module weftpad_demo (CLK, SCLK, SE, SI, RESET_B, SO);
    input CLK;
    input SCLK;
    input SE;
    input SI;
    input RESET_B;
    output SO;

    wire a_true, a_false, b_true, b_false;
    wire c_true, c_false, d_false;

    sg13g2_sdfrbp_1 operand_a (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(SI), .D(a_true), .Q(a_true), .Q_N(a_false));
    sg13g2_sdfrbp_1 operand_b (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(a_true), .D(b_true), .Q(b_true), .Q_N(b_false));
    sg13g2_sdfrbp_1 operand_c (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(b_true), .D(c_true), .Q(c_true), .Q_N(c_false));
    sg13g2_sdfrbp_1 operand_d (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(c_true), .D(SO), .Q(SO), .Q_N(d_false));

    wp_gpn_1 first (.CLK(CLK), .A(a_true), .A_N(a_false), .B(b_true), .B_N(b_false), .G(), .N(), .P(), .P_N());
    wp_gpn_1 second (.CLK(CLK), .A(c_true), .A_N(c_false), .B(SO), .B_N(d_false), .G(), .N(), .P(), .P_N());
endmodule
