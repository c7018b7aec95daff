// tap_1: well tap, no logic function.
// Pins: supplies only (VGND VPWR).
// Supplies are inout ports named and ordered as in the CDL subckt (the kit's
// "functional with power pins" style). Empty specify block: no paths.
`timescale 1ns / 1ps
`default_nettype none
module tap_1 (
    inout wire VGND,
    inout wire VPWR
);
    specify
    endspecify
endmodule
`default_nettype wire
