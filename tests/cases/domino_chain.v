// A domino chain for OpenSTA (tests/test_views.py): a launch gate, then footed
// dbuf_2 -> dbuf_4 -> dbuf_8 and a footless dbufnf_4, all on one clock.
module domino_chain (clk, q, y);
    input clk, q;
    output y;
    wire a, y1, y2, y3;
    dlaunch_2 l0 (.CLK(clk), .Q(q), .Y(a));
    dbuf_2 u1 (.A(a), .CLK(clk), .Y(y1));
    dbuf_4 u2 (.A(y1), .CLK(clk), .Y(y2));
    dbuf_8 u3 (.A(y2), .CLK(clk), .Y(y3));
    dbufnf_4 u4 (.A(y3), .CLK(clk), .Y(y));
endmodule
