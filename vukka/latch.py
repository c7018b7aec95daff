"""The domino-to-static boundary latch: transparent while CLK is high, holding through
precharge (CLK low), so static logic after a domino stage sees a stable level.

A clocked-inverter (C2MOS) latch with its own clock inverter (CB = !CLK):
  X = !D while CLK = 1 (input branch), X = !Q while CLK = 0 (feedback branch), Q = !X.
Data gates sit inside, clocks outside, so each data gate is one poly column and the
clocks cross instead, on poly bars over and under the rows:
  nmos  CB | CLK | VGND | CLK | D | X | . Q | CB | VGND | VGND | X | Q
  pmos  CB | CLK | VPWR | CB  | D | X | . Q | CLK | VPWR | VPWR | X | Q
- CLK: the clock inverter's column joins the nmos CLK gate on a bar on the pad track
  (the CLK pad at its left end) and the pmos CLK gate on a bar above the pmos.
- CB: its drains join through the middle; the lower channel carries it to the nmos CB
  gate, the upper one to the pmos CB gate.
- X: its straps join on met1, which drops onto the upper channel to the output stage.
- Q: the output drains join through the middle (the pin); met1 on the pad track carries
  Q back to the feedback column's pad under the nmos.
One width per row over the latch (a wider neighbour segment would come within poly.4 of
a gate's endcap); the output stage, past a gateless rail segment, has its own.
"""
from .draw import (Cell, devrow, col_x, wire_rails, poly_pad, m1_via, m1_wire, join_straps_m1,
                   track_clear_of_rail)
from .families import sites_for
from .rules import r, snap


def dlatch(name, wn, wp, wn_out, wp_out):
    P, L0 = r("gate.pitch"), r("poly.width")
    lo, hi = r("chan.low"), r("chan.high")

    def draw(c):
        x0 = col_x(0)
        X = lambda k: snap(x0 + k * P)
        gn = lambda net, k, w=wn: ("g", net, k * P, w, L0, "nfet")
        gp = lambda net, k, w=wp: ("g", net, k * P, w, L0, "pfet")
        n = devrow(c, "n", x0, [("c", "CB", 0), gn("CLK", .5), ("c", "VGND", P), gn("CLK", 1.5), gn("D", 2.5),
                                ("c", "X", 3 * P), gn("Q", 4.5), gn("CB", 5.5), ("c", "VGND", 6 * P),
                                ("c", "VGND", 7 * P), gn("X", 7.5, wn_out), ("c", "Q", 8 * P)])
        p = devrow(c, "p", x0, [("c", "CB", 0), gp("CLK", .5), ("c", "VPWR", P), gp("CB", 1.5), gp("D", 2.5),
                                ("c", "X", 3 * P), gp("Q", 4.5), gp("CLK", 5.5), ("c", "VPWR", 6 * P),
                                ("c", "VPWR", 7 * P), gp("X", 7.5, wp_out), ("c", "Q", 8 * P)])
        wire_rails(c, n)
        wire_rails(c, p)
        ng = {round(g[0], 3): g for g in n["gates"]}
        pg = {round(g[0], 3): g for g in p["gates"]}
        strap = lambda row, net: [s for x, nn, s in row["contacts"] if nn == net][0]
        # columns with one net in both rows
        for k in (.5, 2.5, 4.5, 7.5):
            g = ng[X(k)]
            c.box("poly", g[0] - L0 / 2, g[3][1], g[0] + L0 / 2, pg[X(k)][3][0])
        ya = track_clear_of_rail()
        # CLK: bar on the pad track under the nmos (pad and pin at column 0) ...
        for k in (.5, 1.5):
            c.poly_wire(X(k), ng[X(k)][3][0], X(k), ya)
        c.poly_wire(X(0), ya, X(1.5), ya)
        pins = {"CLK": [poly_pad(c, X(0), ya, "CLK")]}
        # ... and a bar above the pmos, clear of the latch's pmos endcaps
        crossed = [pg[X(k)][3][1] for k in (1.5, 2.5, 4.5)]
        ytop = snap(max(crossed) + r("poly.endcap") + r("poly.space") + L0 / 2)
        for k in (.5, 5.5):
            c.poly_wire(X(k), pg[X(k)][3][1], X(k), ytop)
        c.poly_wire(X(.5), ytop, X(5.5), ytop)
        # CB: drains through the middle, lower channel to the nmos gate, upper to the pmos gate
        sn, sp = strap(n, "CB"), strap(p, "CB")
        c.li(sn[0], sn[1], sn[2], sp[3], "CB")
        c.poly_wire(X(5.5), ng[X(5.5)][3][1], X(5.5), lo)
        poly_pad(c, X(5.5), lo, "CB")
        c.li_wire(X(0), lo, X(5.5), lo, "CB")
        c.poly_wire(X(1.5), pg[X(1.5)][3][0], X(1.5), hi)
        poly_pad(c, X(1.5), hi, "CB")
        c.li_wire(X(0), hi, X(1.5), hi, "CB")
        # D: pad under the nmos, pin back to the site centre before it
        c.poly_wire(X(2.5), ng[X(2.5)][3][0], X(2.5), ya)
        poly_pad(c, X(2.5), ya, "D")
        pins["D"] = [c.li_wire(X(2), ya, X(2.5), ya, "D")]
        # X: straps on met1, down onto the upper channel, along it to the output stage's pad
        join_straps_m1(c, X(3), strap(n, "X"), strap(p, "X"), "X")
        c.li_wire(X(3), hi, X(7), hi, "X")
        m1_via(c, X(3), hi)
        c.poly_wire(X(7), hi, X(7.5), hi)
        poly_pad(c, X(7), hi, "X")
        # Q: output drains through the middle (the pin); met1 on the pad track to the
        # feedback column's pad
        sn, sp = strap(n, "Q"), strap(p, "Q")
        pins["Q"] = [c.li(sn[0], sn[1], sn[2], sp[3], "Q")]
        c.poly_wire(X(4.5), ng[X(4.5)][3][0], X(4.5), ya)
        poly_pad(c, X(4.5), ya, "Q")
        yq = snap(sn[1] + r("mcon.size") / 2)
        m1_via(c, X(4.5), ya)
        m1_via(c, X(8), yq)
        m1_wire(c, X(4.5), ya, X(8), ya)
        m1_wire(c, X(8), ya, X(8), yq)
        return pins, X(8)

    c = Cell(name, sites_for(draw(Cell(name, 1))[1]))
    c.frame()
    pins, _ = draw(c)
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c
