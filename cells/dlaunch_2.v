// dlaunch_2: launch gate, Y = Q & CLK (static NAND2 + inverter).
// Pins: Q input (flop output), CLK input (clock), Y output.
// Y follows Q while CLK is 1 and is 0 while CLK is 0, so the domino inputs it drives
// are low through precharge.
// Supplies: VPWR VGND VPB VNB are inout ports (functional with power pins, as the
// other Vukka models), named and ordered as in the CDL subckt. Outputs are x unless
// VPWR = 1 and VGND = 0. Timing arcs: tclk_y (CLK -> Y at CLK's edges: Y rises with
// CLK when Q is 1 and falls with CLK, as the Liberty's rising_edge and falling_edge
// arcs), tq_y (Q -> Y). Placeholders.
`timescale 1ns / 1ps
`default_nettype none
module dlaunch_2 (
    input wire CLK,
    input wire Q,
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR,
    output wire Y
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign Y = pwrgood ? (Q & CLK) : 1'bx;

    specify
        specparam tclk_y = 0.1, tq_y = 0.1;
        (posedge CLK => (Y +: Q)) = tclk_y;
        (negedge CLK => (Y -: CLK)) = tclk_y;
        (Q +=> Y) = tq_y;
    endspecify
endmodule
`default_nettype wire
