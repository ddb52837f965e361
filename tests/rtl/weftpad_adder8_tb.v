`timescale 1ns/1ps

module weftpad_adder8_tb;
    reg CLK = 1'b0;
    reg [7:0] A = 8'b0;
    reg [7:0] B = 8'b0;
    reg CI = 1'b0;
    wire [7:0] S;
    wire [7:0] S_N;
    wire CO;
    wire CO_N;

    integer mismatches = 0;
    integer sweep_mismatches = 0;
    integer failures = 0;
    integer code;
    integer index;

    weftpad_adder8 dut (.CLK(CLK), .A(A), .A_N(~A), .B(B), .B_N(~B), .CI(CI), .CI_N(~CI),
        .S(S), .S_N(S_N), .CO(CO), .CO_N(CO_N));

    // an output counts once when its pair does not read as the expected bit
    task judge(input [8:0] expected);
        begin
            failures = 0;
            for (index = 0; index < 8; index = index + 1)
                if (S[index] !== expected[index] || S_N[index] !== !expected[index]) begin
                    failures = failures + 1;
                    $display("mismatch: A=%b B=%b CI=%b S[%0d]=%b S_N[%0d]=%b, expected %b",
                        A, B, CI, index, S[index], index, S_N[index], expected[index]);
                end
            if (CO !== expected[8] || CO_N !== !expected[8]) begin
                failures = failures + 1;
                $display("mismatch: A=%b B=%b CI=%b CO=%b CO_N=%b, expected %b", A, B, CI, CO, CO_N, expected[8]);
            end
        end
    endtask

    task cycle(input [7:0] a, input [7:0] b, input ci);
        begin
            #1.0 {CI, B, A} = {ci, b, a};
            #4.0 CLK = 1'b1;
            #4.9;
        end
    endtask

    // The operands before the vector raise the other rail of every output, so that the
    // vector's evaluate cannot pass on values left from the cycle before.
    initial begin
        cycle(8'b01000000, 8'b10000000, 1'b1);
        #0.1 CLK = 1'b0;
        cycle(8'b10111111, 8'b01111111, 1'b0);
        judge(9'b1_00111110);
        mismatches = failures;
        $display("S = %b, CO = %b", S, CO);
        #0.1 CLK = 1'b0;

        // every operand and carry in, A counting fastest
        for (code = 0; code < 1 << 17; code = code + 1) begin
            cycle(code[7:0], code[15:8], code[16]);
            judge(code[7:0] + code[15:8] + code[16]);
            sweep_mismatches = sweep_mismatches + failures;
            #0.1 CLK = 1'b0;
        end

        $display("mismatches = %0d", mismatches);
        $display("sweep_combinations = %0d", code);
        $display("sweep_mismatches = %0d", sweep_mismatches);
        if (mismatches != 0 || sweep_mismatches != 0)
            $fatal(1, "the eight-bit adder fails");
        $finish;
    end
endmodule
