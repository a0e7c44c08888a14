// ----------------------------------------------------------------------------
// dcvs_xor2_1.v  dual-rail XOR2, drive 1
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module dcvs_xor2_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Q,
    output wire Q_N
);
    assign Q   = A ^ B;
    assign Q_N = ~(A ^ B);
endmodule

`default_nettype wire
