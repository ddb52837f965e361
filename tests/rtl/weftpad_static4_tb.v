`timescale 1ns/1ps

module weftpad_static4_tb;
    reg [3:0] A = 4'b0;
    reg [3:0] B = 4'b0;
    reg C0 = 1'b0;
    wire [3:0] S;
    wire C4;

    integer mismatches = 0;
    integer code;

    weftpad_static4 dut (.A(A), .B(B), .C0(C0), .S(S), .C4(C4));

    initial begin
        for (code = 0; code < 512; code = code + 1) begin
            {C0, B, A} = code;
            #5.0;
            if ({C4, S} !== A + B + C0) begin
                mismatches = mismatches + 1;
                $display("mismatch: A=%b B=%b C0=%b gives C4=%b S=%b", A, B, C0, C4, S);
            end
        end

        $display("combinations = %0d", code);
        $display("mismatches = %0d", mismatches);
        if (mismatches != 0)
            $fatal(1, "the static adder fails");
        $finish;
    end
endmodule
