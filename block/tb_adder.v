// ----------------------------------------------------------------------------
// tb_adder.v  all 256 input pairs of the dual-rail adder and GT
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_adder;
    reg  [3:0] a_in, b_in;
    wire [3:0] s, s_n;
    wire co, co_n, gt, gt_n;
    integer errors, checked, i, j;

    adder4 dut (.A(a_in), .B(b_in), .S(s), .S_N(s_n), .CO(co), .CO_N(co_n), .GT(gt), .GT_N(gt_n));

    initial begin
        errors = 0;
        checked = 0;
        for (i = 0; i < 16; i = i + 1) begin
            for (j = 0; j < 16; j = j + 1) begin
                a_in = i;
                b_in = j;
                // the slowest path crosses every bit in well under 20 ns
                #20;
                checked = checked + 1;
                if ({co, s} !== a_in + b_in) begin
                    errors = errors + 1;
                    $display("sum %0d + %0d gave %0d", a_in, b_in, {co, s});
                end
                if ({co_n, s_n} !== ~{co, s}) begin
                    errors = errors + 1;
                    $display("complement outputs of %0d + %0d are not the inverse", a_in, b_in);
                end
                if (gt !== (a_in > b_in)) begin
                    errors = errors + 1;
                    $display("GT of %0d and %0d gave %b", a_in, b_in, gt);
                end
                if (gt_n !== ~gt) begin
                    errors = errors + 1;
                    $display("GT_N of %0d and %0d is not the inverse of GT", a_in, b_in);
                end
`include "pairs.vh"
            end
        end
        $display("adder: %0d pairs, %0d errors", checked, errors);
        if (errors == 0 && checked == 256) $display("ADDER PASS");
        else $display("ADDER FAIL");
        $finish;
    end
endmodule
