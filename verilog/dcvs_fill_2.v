// ----------------------------------------------------------------------------
// dcvs_fill_2.v  filler, 2 sites
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module dcvs_fill_2 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VPWR
`endif
);
endmodule

`default_nettype wire
