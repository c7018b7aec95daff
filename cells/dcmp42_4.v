// dcmp42_4: dual-rail (DCVS) domino 4:2 compressor, drive 4: two full adders cascaded in one
// evaluate phase.
// Pins: X1..X4 and CI dual-rail inputs (_h/_l; CI the carry in from the neighbouring column),
// CLK input (clock), S (sum), C (carry) and CO (carry out) dual-rail outputs.
// Precharge (CLK = 0): every output 0.
// Evaluate (CLK = 1): the inner sum S1 = X1 ^ X2 ^ X3 (its own dual-rail pair, not a pin);
// S_h rises when S1 ^ X4 ^ CI is 1, S_l when it is 0; C_h when at least two of S1, X4, CI are 1,
// C_l when at least two are 0; CO_h when at least two of X1_h, X2_h, X3_h are high, CO_l when
// at least two of X1_l, X2_l, X3_l are (CO does not depend on CI); each holds 1 until CLK falls.
// X1 + X2 + X3 + X4 + CI = S + 2 (C + CO). With valid codes exactly one rail of each pair
// rises. Inputs falling in evaluate do not lower an output. An input x/z in evaluate while an
// output is still 0: that output is x.
// Supplies: VPWR VGND are inout ports (functional with power pins, as the other Vukka
// models), named and ordered as in the CDL subckt; the cell's own taps tie the bodies.
// Timing arcs: CLK rise -> output rise, input rise -> output rise, CLK fall -> output fall.
// Placeholder values.
`timescale 1ns / 1ps
`default_nettype none
module dcmp42_4 (
    input wire X1_h,
    input wire X1_l,
    input wire X2_h,
    input wire X2_l,
    input wire X3_h,
    input wire X3_l,
    input wire X4_h,
    input wire X4_l,
    input wire CI_h,
    input wire CI_l,
    input wire CLK,
    inout wire VGND,
    inout wire VPWR,
    output wire S_h,
    output wire S_l,
    output wire C_h,
    output wire C_l,
    output wire CO_h,
    output wire CO_l
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg sh, sl, ch, cl, oh, ol;
    assign S_h = sh;
    assign S_l = sl;
    assign C_h = ch;
    assign C_l = cl;
    assign CO_h = oh;
    assign CO_l = ol;
    wire ok = (X1_h === 1'b0 || X1_h === 1'b1) && (X2_h === 1'b0 || X2_h === 1'b1) && (X3_h === 1'b0 || X3_h === 1'b1) &&
              (X4_h === 1'b0 || X4_h === 1'b1) && (CI_h === 1'b0 || CI_h === 1'b1) &&
              (X1_l === 1'b0 || X1_l === 1'b1) && (X2_l === 1'b0 || X2_l === 1'b1) && (X3_l === 1'b0 || X3_l === 1'b1) &&
              (X4_l === 1'b0 || X4_l === 1'b1) && (CI_l === 1'b0 || CI_l === 1'b1);
    // each rail is an OR of products of high rails; the inner sum's rails feed the second adder
    wire s1h = (X3_h === 1'b1 && X1_l === 1'b1 && X2_l === 1'b1) || (X3_l === 1'b1 && X1_h === 1'b1 && X2_l === 1'b1) ||
               (X3_l === 1'b1 && X1_l === 1'b1 && X2_h === 1'b1) || (X3_h === 1'b1 && X1_h === 1'b1 && X2_h === 1'b1);
    wire s1l = (X3_l === 1'b1 && X1_l === 1'b1 && X2_l === 1'b1) || (X3_h === 1'b1 && X1_h === 1'b1 && X2_l === 1'b1) ||
               (X3_h === 1'b1 && X1_l === 1'b1 && X2_h === 1'b1) || (X3_l === 1'b1 && X1_h === 1'b1 && X2_h === 1'b1);
    wire odd  = (s1h && X4_l === 1'b1 && CI_l === 1'b1) || (s1l && X4_h === 1'b1 && CI_l === 1'b1) ||
                (s1l && X4_l === 1'b1 && CI_h === 1'b1) || (s1h && X4_h === 1'b1 && CI_h === 1'b1);
    wire even = (s1l && X4_l === 1'b1 && CI_l === 1'b1) || (s1h && X4_h === 1'b1 && CI_l === 1'b1) ||
                (s1h && X4_l === 1'b1 && CI_h === 1'b1) || (s1l && X4_h === 1'b1 && CI_h === 1'b1);
    wire c_h = (s1h && X4_h === 1'b1) || (CI_h === 1'b1 && s1h) || (X4_h === 1'b1 && CI_h === 1'b1);
    wire c_l = (s1l && X4_l === 1'b1) || (CI_l === 1'b1 && s1l) || (X4_l === 1'b1 && CI_l === 1'b1);
    wire o_h = (X3_h === 1'b1 && X1_h === 1'b1) || (X2_h === 1'b1 && X3_h === 1'b1) || (X1_h === 1'b1 && X2_h === 1'b1);
    wire o_l = (X3_l === 1'b1 && X1_l === 1'b1) || (X2_l === 1'b1 && X3_l === 1'b1) || (X1_l === 1'b1 && X2_l === 1'b1);
    always @(CLK, odd, even, c_h, c_l, o_h, o_l, ok, pwrgood)
        if (!pwrgood || (CLK !== 1'b0 && CLK !== 1'b1)) begin sh = 1'bx; sl = 1'bx; ch = 1'bx; cl = 1'bx; oh = 1'bx; ol = 1'bx; end
        else if (CLK == 1'b0) begin sh = 1'b0; sl = 1'b0; ch = 1'b0; cl = 1'b0; oh = 1'b0; ol = 1'b0; end
        else begin
            if (odd) sh = 1'b1;
            else if (!ok && sh !== 1'b1) sh = 1'bx;
            if (even) sl = 1'b1;
            else if (!ok && sl !== 1'b1) sl = 1'bx;
            if (c_h) ch = 1'b1;
            else if (!ok && ch !== 1'b1) ch = 1'bx;
            if (c_l) cl = 1'b1;
            else if (!ok && cl !== 1'b1) cl = 1'bx;
            if (o_h) oh = 1'b1;
            else if (!ok && oh !== 1'b1) oh = 1'bx;
            if (o_l) ol = 1'b1;
            else if (!ok && ol !== 1'b1) ol = 1'bx;
        end

    specify
        specparam tclk_y = 0.1, tpre_y = 0.1, td_y = 0.1;
        (posedge CLK => (S_h +: CLK)) = tclk_y;
        (posedge CLK => (S_l +: CLK)) = tclk_y;
        (posedge CLK => (C_h +: CLK)) = tclk_y;
        (posedge CLK => (C_l +: CLK)) = tclk_y;
        (posedge CLK => (CO_h +: CLK)) = tclk_y;
        (posedge CLK => (CO_l +: CLK)) = tclk_y;
        (posedge X1_h => (S_h +: X1_h)) = td_y;
        (posedge X1_l => (S_h +: X1_l)) = td_y;
        (posedge X2_h => (S_h +: X2_h)) = td_y;
        (posedge X2_l => (S_h +: X2_l)) = td_y;
        (posedge X3_h => (S_h +: X3_h)) = td_y;
        (posedge X3_l => (S_h +: X3_l)) = td_y;
        (posedge X4_h => (S_h +: X4_h)) = td_y;
        (posedge X4_l => (S_h +: X4_l)) = td_y;
        (posedge CI_h => (S_h +: CI_h)) = td_y;
        (posedge CI_l => (S_h +: CI_l)) = td_y;
        (posedge X1_h => (S_l +: X1_h)) = td_y;
        (posedge X1_l => (S_l +: X1_l)) = td_y;
        (posedge X2_h => (S_l +: X2_h)) = td_y;
        (posedge X2_l => (S_l +: X2_l)) = td_y;
        (posedge X3_h => (S_l +: X3_h)) = td_y;
        (posedge X3_l => (S_l +: X3_l)) = td_y;
        (posedge X4_h => (S_l +: X4_h)) = td_y;
        (posedge X4_l => (S_l +: X4_l)) = td_y;
        (posedge CI_h => (S_l +: CI_h)) = td_y;
        (posedge CI_l => (S_l +: CI_l)) = td_y;
        (posedge X1_h => (C_h +: X1_h)) = td_y;
        (posedge X1_l => (C_h +: X1_l)) = td_y;
        (posedge X2_h => (C_h +: X2_h)) = td_y;
        (posedge X2_l => (C_h +: X2_l)) = td_y;
        (posedge X3_h => (C_h +: X3_h)) = td_y;
        (posedge X3_l => (C_h +: X3_l)) = td_y;
        (posedge X4_h => (C_h +: X4_h)) = td_y;
        (posedge X4_l => (C_h +: X4_l)) = td_y;
        (posedge CI_h => (C_h +: CI_h)) = td_y;
        (posedge CI_l => (C_h +: CI_l)) = td_y;
        (posedge X1_h => (C_l +: X1_h)) = td_y;
        (posedge X1_l => (C_l +: X1_l)) = td_y;
        (posedge X2_h => (C_l +: X2_h)) = td_y;
        (posedge X2_l => (C_l +: X2_l)) = td_y;
        (posedge X3_h => (C_l +: X3_h)) = td_y;
        (posedge X3_l => (C_l +: X3_l)) = td_y;
        (posedge X4_h => (C_l +: X4_h)) = td_y;
        (posedge X4_l => (C_l +: X4_l)) = td_y;
        (posedge CI_h => (C_l +: CI_h)) = td_y;
        (posedge CI_l => (C_l +: CI_l)) = td_y;
        (posedge X1_h => (CO_h +: X1_h)) = td_y;
        (posedge X2_h => (CO_h +: X2_h)) = td_y;
        (posedge X3_h => (CO_h +: X3_h)) = td_y;
        (posedge X1_l => (CO_l +: X1_l)) = td_y;
        (posedge X2_l => (CO_l +: X2_l)) = td_y;
        (posedge X3_l => (CO_l +: X3_l)) = td_y;
        (negedge CLK => (S_h -: CLK)) = tpre_y;
        (negedge CLK => (S_l -: CLK)) = tpre_y;
        (negedge CLK => (C_h -: CLK)) = tpre_y;
        (negedge CLK => (C_l -: CLK)) = tpre_y;
        (negedge CLK => (CO_h -: CLK)) = tpre_y;
        (negedge CLK => (CO_l -: CLK)) = tpre_y;
    endspecify
endmodule
`default_nettype wire
