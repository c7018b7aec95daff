// drha_2: dual-rail (DCVS) domino half adder, drive 2.
// Pins: A_h/A_l, B_h/B_l dual-rail inputs (data), CLK input (clock), S_h/S_l (sum) and
// C_h/C_l (carry) dual-rail outputs.
// Precharge (CLK = 0): every output 0.
// Evaluate (CLK = 1): S_h rises when A ^ B (A_h B_l or A_l B_h), S_l when !(A ^ B), C_h when
// A & B (A_h B_h), C_l when !(A & B): on B_l, or on A_l once B has arrived on B_h (the carry's
// rails share one tree, A_l discharges C_l's node through B_h's); each then holds 1 until CLK falls. With
// valid codes exactly one rail of each output pair rises. Inputs falling in evaluate do
// not lower an output.
// An input x/z in evaluate while an output is still 0: that output is x.
// Supplies: VPWR VGND VPB VNB are inout ports (functional with power pins, as the
// other Vukka models), named and ordered as in the CDL subckt.
// Timing arcs: CLK rise -> output rise, input rise -> output rise, CLK fall -> output fall.
// Placeholder values.
`timescale 1ns / 1ps
`default_nettype none
module drha_2 (
    input wire A_h,
    input wire A_l,
    input wire B_h,
    input wire B_l,
    input wire CLK,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire S_h,
    output wire S_l,
    output wire C_h,
    output wire C_l
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg sh, sl, ch, cl;
    assign S_h = sh;
    assign S_l = sl;
    assign C_h = ch;
    assign C_l = cl;
    wire ok = (A_h === 1'b0 || A_h === 1'b1) && (B_h === 1'b0 || B_h === 1'b1) &&
              (A_l === 1'b0 || A_l === 1'b1) && (B_l === 1'b0 || B_l === 1'b1);
    always @(CLK, A_h, A_l, B_h, B_l, pwrgood)
        if (!pwrgood || (CLK !== 1'b0 && CLK !== 1'b1)) begin sh = 1'bx; sl = 1'bx; ch = 1'bx; cl = 1'bx; end
        else if (CLK == 1'b0) begin sh = 1'b0; sl = 1'b0; ch = 1'b0; cl = 1'b0; end
        else begin
            if ((A_h === 1'b1 && B_l === 1'b1) || (A_l === 1'b1 && B_h === 1'b1)) sh = 1'b1;
            else if (!ok && sh !== 1'b1) sh = 1'bx;
            if ((A_h === 1'b1 && B_h === 1'b1) || (A_l === 1'b1 && B_l === 1'b1)) sl = 1'b1;
            else if (!ok && sl !== 1'b1) sl = 1'bx;
            if (A_h === 1'b1 && B_h === 1'b1) ch = 1'b1;
            else if (!ok && ch !== 1'b1) ch = 1'bx;
            if (B_l === 1'b1 || (A_l === 1'b1 && B_h === 1'b1)) cl = 1'b1;
            else if (!ok && cl !== 1'b1) cl = 1'bx;
        end

    specify
        specparam tclk_y = 0.1, tpre_y = 0.1, ta_y = 0.1, tb_y = 0.1;
        (posedge CLK => (S_h +: CLK)) = tclk_y;
        (posedge CLK => (S_l +: CLK)) = tclk_y;
        (posedge CLK => (C_h +: CLK)) = tclk_y;
        (posedge CLK => (C_l +: CLK)) = tclk_y;
        (posedge A_h => (S_h +: A_h)) = ta_y;
        (posedge A_l => (S_h +: A_l)) = ta_y;
        (posedge B_h => (S_h +: B_h)) = tb_y;
        (posedge B_l => (S_h +: B_l)) = tb_y;
        (posedge A_h => (S_l +: A_h)) = ta_y;
        (posedge A_l => (S_l +: A_l)) = ta_y;
        (posedge B_h => (S_l +: B_h)) = tb_y;
        (posedge B_l => (S_l +: B_l)) = tb_y;
        (posedge A_h => (C_h +: A_h)) = ta_y;
        (posedge B_h => (C_h +: B_h)) = tb_y;
        (posedge A_l => (C_l +: A_l)) = ta_y;
        (posedge B_l => (C_l +: B_l)) = tb_y;
        (posedge B_h => (C_l +: B_h)) = tb_y;
        (negedge CLK => (S_h -: CLK)) = tpre_y;
        (negedge CLK => (S_l -: CLK)) = tpre_y;
        (negedge CLK => (C_h -: CLK)) = tpre_y;
        (negedge CLK => (C_l -: CLK)) = tpre_y;
    endspecify
endmodule
`default_nettype wire
