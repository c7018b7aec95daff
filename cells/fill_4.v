// fill_4: filler, no logic function.
// Pins: supplies only (VGND VNB VPB VPWR).
// Supplies are inout ports named and ordered as in the CDL subckt (the kit's
// "functional with power pins" style). Empty specify block: no paths.
`timescale 1ns / 1ps
`default_nettype none
module fill_4 (
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
);
    specify
    endspecify
endmodule
`default_nettype wire
