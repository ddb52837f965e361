module weftpad_demo (CLK, SCLK, SE, SI, RESET_B, SO);
    input CLK;
    input SCLK;
    input SE;
    input SI;
    input RESET_B;
    output SO;

    wire a_true, a_false;

    sg13g2_sdfrbp_1 operand_a (.CLK(SCLK), .RESET_B(RESET_B), .SCE(SE), .SCD(SI), .D(a_true), .Q(a_true), .Q_N(a_false));
    sg13g2_dlhq_1 latch (.GATE(CLK), .D(a_false), .Q(SO));
endmodule
