// drxor3_2: dual-rail (DCVS) domino sum (3-input XOR/XNOR), drive 2.
// Pins: A_h/A_l, B_h/B_l, C_h/C_l dual-rail inputs (data), CLK input (clock), S_h/S_l
// dual-rail output.
// Precharge (CLK = 0): both outputs 0.
// Evaluate (CLK = 1): S_h rises when A ^ B ^ C is 1 (an odd number of _h rails high), S_l
// when it is 0; each then holds 1 until CLK falls. With valid codes exactly one rail
// rises. Inputs falling in evaluate do not lower an output.
// An input x/z in evaluate while an output is still 0: that output is x.
// Supplies: VPWR VGND VPB VNB are inout ports (functional with power pins, as the
// other Vukka models), named and ordered as in the CDL subckt.
// Timing arcs: CLK rise -> output rise, input rise -> output rise, CLK fall -> output fall.
// Placeholder values.
`timescale 1ns / 1ps
`default_nettype none
module drxor3_2 (
    input wire A_h,
    input wire A_l,
    input wire B_h,
    input wire B_l,
    input wire C_h,
    input wire C_l,
    input wire CLK,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire S_h,
    output wire S_l
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg sh, sl;
    assign S_h = sh;
    assign S_l = sl;
    wire ok = (A_h === 1'b0 || A_h === 1'b1) && (B_h === 1'b0 || B_h === 1'b1) && (C_h === 1'b0 || C_h === 1'b1) &&
              (A_l === 1'b0 || A_l === 1'b1) && (B_l === 1'b0 || B_l === 1'b1) && (C_l === 1'b0 || C_l === 1'b1);
    wire odd  = (A_h === 1'b1 && B_l === 1'b1 && C_l === 1'b1) || (A_l === 1'b1 && B_h === 1'b1 && C_l === 1'b1) ||
                (A_l === 1'b1 && B_l === 1'b1 && C_h === 1'b1) || (A_h === 1'b1 && B_h === 1'b1 && C_h === 1'b1);
    wire even = (A_l === 1'b1 && B_l === 1'b1 && C_l === 1'b1) || (A_h === 1'b1 && B_h === 1'b1 && C_l === 1'b1) ||
                (A_h === 1'b1 && B_l === 1'b1 && C_h === 1'b1) || (A_l === 1'b1 && B_h === 1'b1 && C_h === 1'b1);
    always @(CLK, odd, even, ok, pwrgood)
        if (!pwrgood || (CLK !== 1'b0 && CLK !== 1'b1)) begin sh = 1'bx; sl = 1'bx; end
        else if (CLK == 1'b0) begin sh = 1'b0; sl = 1'b0; end
        else begin
            if (odd) sh = 1'b1;
            else if (!ok && sh !== 1'b1) sh = 1'bx;
            if (even) sl = 1'b1;
            else if (!ok && sl !== 1'b1) sl = 1'bx;
        end

    specify
        specparam tclk_y = 0.1, tpre_y = 0.1, td_y = 0.1;
        (posedge CLK => (S_h +: CLK)) = tclk_y;
        (posedge CLK => (S_l +: CLK)) = tclk_y;
        (posedge A_h => (S_h +: A_h)) = td_y;
        (posedge A_l => (S_h +: A_l)) = td_y;
        (posedge B_h => (S_h +: B_h)) = td_y;
        (posedge B_l => (S_h +: B_l)) = td_y;
        (posedge C_h => (S_h +: C_h)) = td_y;
        (posedge C_l => (S_h +: C_l)) = td_y;
        (posedge A_h => (S_l +: A_h)) = td_y;
        (posedge A_l => (S_l +: A_l)) = td_y;
        (posedge B_h => (S_l +: B_h)) = td_y;
        (posedge B_l => (S_l +: B_l)) = td_y;
        (posedge C_h => (S_l +: C_h)) = td_y;
        (posedge C_l => (S_l +: C_l)) = td_y;
        (negedge CLK => (S_h -: CLK)) = tpre_y;
        (negedge CLK => (S_l -: CLK)) = tpre_y;
    endspecify
endmodule
`default_nettype wire
