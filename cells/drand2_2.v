// drand2_2: dual-rail (DCVS) domino AND/NAND, drive 2.
// Pins: A_h/A_l, B_h/B_l dual-rail inputs (data), CLK input (clock), Y_h/Y_l dual-rail output.
// Precharge (CLK = 0): Y_h = Y_l = 0.
// Evaluate (CLK = 1): Y_h rises when A_h and B_h are 1 (A & B), Y_l when B_l is 1, or A_l
// once B has arrived on B_h (!(A & B): the rails share one tree, A_l discharges Y_l's node
// through B_h's); each then holds 1 until CLK falls. With valid codes (one rail of a pair
// high) exactly one of Y_h, Y_l rises. Inputs falling in evaluate do not lower an output.
// An input x/z in evaluate while an output is still 0: that output is x.
// Supplies: VPWR VGND VPB VNB are inout ports (functional with power pins, as the
// other Vukka models), named and ordered as in the CDL subckt.
// Timing arcs: CLK rise -> output rise, input rise -> output rise, CLK fall -> output fall.
// Placeholder values.
`timescale 1ns / 1ps
`default_nettype none
module drand2_2 (
    input wire A_h,
    input wire A_l,
    input wire B_h,
    input wire B_l,
    input wire CLK,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire Y_h,
    output wire Y_l
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg yh, yl;
    assign Y_h = yh;
    assign Y_l = yl;
    wire ok = (A_h === 1'b0 || A_h === 1'b1) && (B_h === 1'b0 || B_h === 1'b1) &&
              (A_l === 1'b0 || A_l === 1'b1) && (B_l === 1'b0 || B_l === 1'b1);
    always @(CLK, A_h, A_l, B_h, B_l, pwrgood)
        if (!pwrgood || (CLK !== 1'b0 && CLK !== 1'b1)) begin yh = 1'bx; yl = 1'bx; end
        else if (CLK == 1'b0) begin yh = 1'b0; yl = 1'b0; end
        else begin
            if (A_h === 1'b1 && B_h === 1'b1) yh = 1'b1;
            else if (!ok && yh !== 1'b1) yh = 1'bx;
            if (B_l === 1'b1 || (A_l === 1'b1 && B_h === 1'b1)) yl = 1'b1;
            else if (!ok && yl !== 1'b1) yl = 1'bx;
        end

    specify
        specparam tclk_y = 0.1, tpre_y = 0.1, ta_y = 0.1, tb_y = 0.1;
        (posedge CLK => (Y_h +: CLK)) = tclk_y;
        (posedge CLK => (Y_l +: CLK)) = tclk_y;
        (posedge A_h => (Y_h +: A_h)) = ta_y;
        (posedge B_h => (Y_h +: B_h)) = tb_y;
        (posedge A_l => (Y_l +: A_l)) = ta_y;
        (posedge B_l => (Y_l +: B_l)) = tb_y;
        (posedge B_h => (Y_l +: B_h)) = tb_y;
        (negedge CLK => (Y_h -: CLK)) = tpre_y;
        (negedge CLK => (Y_l -: CLK)) = tpre_y;
    endspecify
endmodule
`default_nettype wire
