// ----------------------------------------------------------------------------
// dcvs_fill_1.v  filler, 1 site
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module dcvs_fill_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VPWR
`endif
);
endmodule

`default_nettype wire
