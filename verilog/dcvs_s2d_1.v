// ----------------------------------------------------------------------------
// dcvs_s2d_1.v  single-rail to dual-rail converter, drive 1
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module dcvs_s2d_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Q,
    output wire Q_N
);
    assign Q   = A;
    assign Q_N = ~A;
endmodule

`default_nettype wire
