// ----------------------------------------------------------------------------
// dcvs_ao21_1.v  dual-rail AO21, drive 1
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module dcvs_ao21_1 (
    input  wire A1,
    input  wire A1_N,
    input  wire A2,
    input  wire A2_N,
    input  wire B1,
    input  wire B1_N,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Q,
    output wire Q_N
);
    assign Q   = (A1 & A2) | B1;
    assign Q_N = ~((A1 & A2) | B1);
endmodule

`default_nettype wire
