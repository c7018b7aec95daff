// dlatch_2: domino-to-static boundary latch, drive 2.
// Pins: D input (data, from a domino output), CLK input (clock), Q output.
// CLK = 1: transparent, Q = D. CLK = 0 (precharge): Q holds the value D had when CLK fell,
// so the precharge fall of a domino D (after CLK falls) does not reach Q.
// An x/z on CLK makes Q x unless D equals Q.
// Supplies: VPWR VGND VPB VNB are inout ports (functional with power pins, as the
// other Vukka models), named and ordered as in the CDL subckt.
// Timing: tclk_q (CLK rise -> Q, opening), td_q (D -> Q while open), placeholders; checks:
// setup of D before CLK falls, hold of D after CLK falls, written as behaviour below.
`timescale 1ns / 1ps
`default_nettype none
module dlatch_2 (
    input wire CLK,
    input wire D,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire Q
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg q;
    assign Q = q;
    // Setup and hold as behaviour (iverilog ignores $setup/$hold): a D edge closer to the
    // CLK fall than tsu before it or th after it leaves Q unknown.
    parameter real tsu = 0.09, th = -0.11;       // ns, tt (vukka sim; reports/compare.md)
    realtime t_d = -1.0e9, t_fall = -1.0e9;
    always @(D) begin
        t_d = $realtime;
        if (CLK === 1'b0 && $realtime - t_fall < th) q = 1'bx;
    end
    always @(negedge CLK) begin
        t_fall = $realtime;
        if ($realtime - t_d < tsu) q = 1'bx;
    end
    always @(CLK, D, pwrgood)
        if (!pwrgood) q = 1'bx;
        else if (CLK === 1'b1) q = (D === 1'b0 || D === 1'b1) ? D : 1'bx;
        else if (CLK !== 1'b0 && q !== D) q = 1'bx;

    specify
        specparam tclk_q = 0.1, td_q = 0.1;
        (posedge CLK => (Q +: D)) = tclk_q;
        (D => Q) = td_q;
    endspecify
endmodule
`default_nettype wire
