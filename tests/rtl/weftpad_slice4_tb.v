`timescale 1ns/1ps

module weftpad_slice4_tb;
    localparam PERIOD = 10.0;

    reg CLK = 1'b0;
    reg [3:0] A = 4'b0;
    reg [3:0] B = 4'b0;
    reg C0 = 1'b0;
    wire [3:0] S;
    wire [3:0] S_N;
    wire C4;
    wire C4_N;

    integer mismatches = 0;
    integer violations = 0;
    integer code;
    integer index;

    weftpad_slice4 dut (.CLK(CLK), .A(A), .A_N(~A), .B(B), .B_N(~B), .C0(C0), .C0_N(~C0),
        .S(S), .S_N(S_N), .C4(C4), .C4_N(C4_N));

    // an output counts once when its pair does not read as the expected bit
    task judge_output(input [8*8-1:0] name, input rail, input complement, input expected);
        if (rail !== expected || complement !== !expected) begin
            mismatches = mismatches + 1;
            $display("mismatch: A=%b B=%b C0=%b %0s=%b %0s_N=%b, expected %b",
                A, B, C0, name, rail, name, complement, expected);
        end
    endtask

    task judge_group(input [8*12-1:0] name, input [2:0] rails);
        if (^rails === 1'bx || $countones(rails) != 1) begin
            violations = violations + 1;
            $display("violation: A=%b B=%b C0=%b %0s of bit %0d = %b", A, B, C0, name, index, rails);
        end
    endtask

    task judge_evaluate;
        reg [4:0] total;
        begin
            total = A + B + C0;
            for (index = 0; index < 4; index = index + 1) begin
                judge_output("S", S[index], S_N[index], total[index]);
                judge_group("G N P", {dut.G[index], dut.N[index], dut.P[index]});
                judge_group("P P_N", {1'b0, dut.P[index], dut.P_N[index]});
                judge_group("S S_N", {1'b0, S[index], S_N[index]});
                judge_group("C C_N", {1'b0, dut.C[index + 1], dut.C_N[index + 1]});
            end
            judge_output("C4", C4, C4_N, total[4]);
        end
    endtask

    // Operands change 1 ns into precharge, as from flip-flops on the scan clock, and
    // every pair is judged 0.1 ns before CLK falls.
    initial begin
        for (code = 0; code < 512; code = code + 1) begin
            #1.0 {C0, B, A} = code;
            #4.0 CLK = 1'b1;
            #4.9 judge_evaluate;
            #0.1 CLK = 1'b0;
        end

        $display("combinations = %0d", code);
        $display("mismatches = %0d", mismatches);
        $display("violations = %0d", violations);
        if (mismatches != 0 || violations != 0)
            $fatal(1, "the slice fails");
        $finish;
    end
endmodule
