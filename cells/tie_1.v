// tie_1: tie cell. HI = 1, LO = 0.
// Pins: HI output, LO output.
// Supplies: VPWR VGND VPB VNB are inout ports, always present (the kit's
// sky130_fd_sc_hd "functional with power pins" style), named and ordered as in the
// CDL subckt. Outputs are x unless VPWR = 1 and VGND = 0; VPB/VNB are not checked.
// No inputs, so the specify block holds no path.
`timescale 1ns / 1ps
`default_nettype none
module tie_1 (
    output wire HI,
    output wire LO,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign HI = pwrgood ? 1'b1 : 1'bx;
    assign LO = pwrgood ? 1'b0 : 1'bx;

    specify
    endspecify
endmodule
`default_nettype wire
