// dmcc4_2: domino 4-bit Manchester carry chain (multiple-output domino), drive 2.
// Pins: CI (carry in), G0..G3 (generate), P0..P3 (propagate) inputs (data), CLK input
// (clock), C1..C4 outputs (carries).
// Precharge (CLK = 0): every output 0.
// Evaluate (CLK = 1): carry node D(i) (C(i) = !D(i)) falls when a path of on devices
// joins it to ground: G(i-1) from D(i); the pass device P(i-1) between D(i) and D(i-1)
// (either way: a switch); P0 and CI in series from D1. With G(i) and P(i) never both
// high this is C(i+1) = G(i) + P(i) C(i), C0 = CI; with both high the pass device also
// pulls D(i) down (the network as built). An output that rose holds 1 until CLK falls;
// inputs falling in evaluate do not lower it.
// An input x/z in evaluate while an output is still 0: that output is x.
// Supplies: VPWR VGND are inout ports (functional with power pins, as the other Vukka
// models), named and ordered as in the CDL subckt; the cell's own taps tie the bodies.
// Timing arcs: CLK rise -> output rise, input rise -> output rise, CLK fall -> output fall.
// Placeholder values.
`timescale 1ns / 1ps
`default_nettype none
module dmcc4_2 (
    input wire CI,
    input wire G0,
    input wire G1,
    input wire G2,
    input wire G3,
    input wire P0,
    input wire P1,
    input wire P2,
    input wire P3,
    input wire CLK,
    inout wire VGND,
    inout wire VPWR,
    output wire C1,
    output wire C2,
    output wire C3,
    output wire C4
);
    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    reg [4:1] c;
    assign {C4, C3, C2, C1} = c;
    wire ok = ^{CI, G0, G1, G2, G3, P0, P1, P2, P3} !== 1'bx;
    // nodes joined to ground through on devices (x/z inputs count as off here)
    reg [4:1] d;
    reg x;           // the node between P0 and CI
    integer k;
    always @* begin
        d = 4'b0000;
        x = 1'b0;
        for (k = 0; k < 4; k = k + 1) begin      // a path crosses at most four pass devices
            x = (CI === 1'b1) || (P0 === 1'b1 && d[1]);
            d[1] = (G0 === 1'b1) || (P0 === 1'b1 && x) || (P1 === 1'b1 && d[2]);
            d[2] = (G1 === 1'b1) || (P1 === 1'b1 && d[1]) || (P2 === 1'b1 && d[3]);
            d[3] = (G2 === 1'b1) || (P2 === 1'b1 && d[2]) || (P3 === 1'b1 && d[4]);
            d[4] = (G3 === 1'b1) || (P3 === 1'b1 && d[3]);
        end
    end
    always @(CLK, d, ok, pwrgood)
        if (!pwrgood || (CLK !== 1'b0 && CLK !== 1'b1)) c = 4'bxxxx;
        else if (CLK == 1'b0) c = 4'b0000;
        else
            for (k = 1; k <= 4; k = k + 1)
                if (d[k]) c[k] = 1'b1;
                else if (!ok && c[k] !== 1'b1) c[k] = 1'bx;

    specify
        specparam tclk_y = 0.1, tpre_y = 0.1, td_y = 0.1;
        (posedge CLK => (C1 +: CLK)) = tclk_y;
        (posedge CLK => (C2 +: CLK)) = tclk_y;
        (posedge CLK => (C3 +: CLK)) = tclk_y;
        (posedge CLK => (C4 +: CLK)) = tclk_y;
        (posedge CI => (C1 +: CI)) = td_y;
        (posedge CI => (C2 +: CI)) = td_y;
        (posedge CI => (C3 +: CI)) = td_y;
        (posedge CI => (C4 +: CI)) = td_y;
        (posedge G0 => (C1 +: G0)) = td_y;
        (posedge G0 => (C2 +: G0)) = td_y;
        (posedge G0 => (C3 +: G0)) = td_y;
        (posedge G0 => (C4 +: G0)) = td_y;
        (posedge G1 => (C2 +: G1)) = td_y;
        (posedge G1 => (C3 +: G1)) = td_y;
        (posedge G1 => (C4 +: G1)) = td_y;
        (posedge G2 => (C3 +: G2)) = td_y;
        (posedge G2 => (C4 +: G2)) = td_y;
        (posedge G3 => (C4 +: G3)) = td_y;
        (posedge P0 => (C1 +: P0)) = td_y;
        (posedge P0 => (C2 +: P0)) = td_y;
        (posedge P0 => (C3 +: P0)) = td_y;
        (posedge P0 => (C4 +: P0)) = td_y;
        (posedge P1 => (C2 +: P1)) = td_y;
        (posedge P1 => (C3 +: P1)) = td_y;
        (posedge P1 => (C4 +: P1)) = td_y;
        (posedge P2 => (C3 +: P2)) = td_y;
        (posedge P2 => (C4 +: P2)) = td_y;
        (posedge P3 => (C4 +: P3)) = td_y;
        // the pass devices conduct either way: a later generate or propagate reaches an earlier carry
        (posedge G1 => (C1 +: G1)) = td_y;
        (posedge G2 => (C1 +: G2)) = td_y;
        (posedge G2 => (C2 +: G2)) = td_y;
        (posedge G3 => (C1 +: G3)) = td_y;
        (posedge G3 => (C2 +: G3)) = td_y;
        (posedge G3 => (C3 +: G3)) = td_y;
        (posedge P1 => (C1 +: P1)) = td_y;
        (posedge P2 => (C1 +: P2)) = td_y;
        (posedge P2 => (C2 +: P2)) = td_y;
        (posedge P3 => (C1 +: P3)) = td_y;
        (posedge P3 => (C2 +: P3)) = td_y;
        (posedge P3 => (C3 +: P3)) = td_y;
        (negedge CLK => (C1 -: CLK)) = tpre_y;
        (negedge CLK => (C2 -: CLK)) = tpre_y;
        (negedge CLK => (C3 -: CLK)) = tpre_y;
        (negedge CLK => (C4 -: CLK)) = tpre_y;
    endspecify
endmodule
`default_nettype wire
