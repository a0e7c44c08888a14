// ----------------------------------------------------------------------------
// dcvs_conb_1.v  constant high and low tie
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module dcvs_conb_1 (
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire HI,
    output wire LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

`default_nettype wire
