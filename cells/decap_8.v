// decap_8: decoupling capacitor with its own taps, no logic function.
// Pins: supplies only (VGND VPWR; the taps tie the bodies to them).
// Supplies are inout ports named and ordered as in the CDL subckt (the kit's
// "functional with power pins" style). Empty specify block: no paths.
`timescale 1ns / 1ps
`default_nettype none
module decap_8 (
    inout wire VGND,
    inout wire VPWR
);
    specify
    endspecify
endmodule
`default_nettype wire
