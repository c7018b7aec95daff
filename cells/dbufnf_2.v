// dbufnf_2: footless domino buffer, drive 2.
// Pins: A input (data), CLK input (clock), Y output.
// Precharge (CLK = 0): Y = 0.
// Evaluate (CLK = 1): Y rises when A is 1 and then holds 1 until CLK falls.
// Y is monotonic: at most one rise per evaluate phase; A falling during
// evaluate does not lower Y (the keeper holds the discharged dynamic node).
// A is x/z in evaluate while Y is still 0: Y = x. CLK x/z: Y = x.
// Footless: there is no clock footer, so A MUST be low throughout precharge
// (drive it from a domino output or a launch cell). A not 0 while CLK = 0 is
// a violation (precharge fights the pull-down): Y = x.
// Supplies: VPWR VGND VPB VNB are inout ports, always present (the kit's
// sky130_fd_sc_hd "functional with power pins" style), named and ordered as in the
// CDL subckt. Outputs are x unless VPWR = 1 and VGND = 0; VPB/VNB are not checked.
// Timing arcs (footless: no CLK-rise arc, A is low at CLK rise): ta_y (A rise -> Y
// rise in evaluate), tpre_y (CLK fall -> Y fall, precharge). Placeholder values.
`timescale 1ns / 1ps
`default_nettype none
module dbufnf_2 (
    input wire A,
    input wire CLK,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire Y
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg y;
    assign Y = y;
    // State, not a function of the present inputs: once Y has risen in evaluate it holds.
    always @(CLK, A, pwrgood)
        if (!pwrgood || (CLK !== 1'b0 && CLK !== 1'b1)) y = 1'bx;
        else if (CLK == 1'b0) y = (A === 1'b0) ? 1'b0 : 1'bx;
        else if (A === 1'b1) y = 1'b1;
        else if (A !== 1'b0 && y !== 1'b1) y = 1'bx;

    specify
        specparam ta_y = 0.1, tpre_y = 0.1;
        (posedge A => (Y +: A)) = ta_y;
        (negedge CLK => (Y -: CLK)) = tpre_y;
    endspecify
endmodule
`default_nettype wire
