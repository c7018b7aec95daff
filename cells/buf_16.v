// buf_16: static buffer, drive 16. Y = A.
// Pins: A input, Y output.
// Supplies: VPWR VGND VPB VNB are inout ports, always present (the kit's
// sky130_fd_sc_hd "functional with power pins" style), named and ordered as in the
// CDL subckt. Outputs are x unless VPWR = 1 and VGND = 0; VPB/VNB are not checked.
// Delays are placeholders (ta_y) until characterised.
`timescale 1ns / 1ps
`default_nettype none
module buf_16 (
    input wire A,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire Y
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? A : 1'bx;

    specify
        specparam ta_y = 0.1;
        (A +=> Y) = ta_y;
    endspecify
endmodule
`default_nettype wire
