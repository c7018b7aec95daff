"""The domino-to-static boundary latch: transparent while CLK is high, holding through
precharge (CLK low), so static logic after a domino stage sees a stable level.

A clocked-inverter (C2MOS) latch with its own clock inverter (CB = !CLK):
  X = !D while CLK = 1 (input branch), X = !Q while CLK = 0 (feedback branch), Q = !X.
Data gates sit inside, clocks outside, so each data gate is one poly column and the
clocks cross instead, on poly bars over and under the rows:
  nmos  CB | CLK | VGND | CLK | D | X | Q | CB  | VGND | X | Q
  pmos  CB | CLK | VPWR | CB  | D | X | Q | CLK | VPWR | X | Q
Contact columns on site edges from the edge margin (draw.edge_col_x), so the gates, and
the D pad on its column, sit on site centres. Q's feedback column follows X's contact
at the contacted pitch; its pad under the nmos sits past it, npc.2 from D's pad.
- CLK: the clock inverter's column joins the nmos CLK gate on a bar on the pad track
  (the CLK pad at its left end, its li on to the site centre before as the pin) and the
  pmos CLK gate on a bar above the pmos.
- CB: its drains join through the middle; the lower channel carries it to the nmos CB
  gate, the upper one to the pmos CB gate.
- X: its straps join on met1, which runs along the upper channel (over CB's li, not
  beside it) and drops onto li just before the output stage's pad.
- Q: the output straps join on met1 in a jog around X's pad; met1 on the pad track
  carries Q back to the feedback column's pad under the nmos; the pin is the pmos strap
  with a stub to the next site centre.
One width per row over the latch (a wider neighbour segment would come within poly.4 of
a gate's endcap); the output stage has its own and shares the latch's rail contacts (a
devrow "step" contact: licons in the narrower band, the wider diffusion poly.7 past the
output gate, the CB/CLK column before it poly.4 away).
"""
from .draw import (Cell, devrow, wire_rails, poly_pad, m1_via, m1_wire, m1_line, join_straps_m1,
                   track_clear_of_rail, edge_col_x, sites_past, site_centre_below, pin_track_in)
from .rules import r, snap


def dlatch(name, wn, wp, wn_out, wp_out):
    P, L0 = r("gate.pitch"), r("poly.width")
    lo, hi = r("chan.low"), r("chan.high")

    def draw(c):
        x0 = edge_col_x()
        X = lambda k: snap(x0 + k * P)
        # the CB/CLK column before the shared rail contact: poly.4 from the output
        # stage's wider diffusion, which reaches poly.7 past the output gate
        # Q's column right after X's contact (licon.11), then CB, the rail contact, the
        # output gate and Q's contact, each on the gate pitch
        kq, kcb, kr, kx, ko = 3.5, 4.5, 5, 5.5, 6
        x55 = snap(min(X(kcb), X(kx) - L0 - r("poly.diff_ext") - r("poly.space_diff")))
        gn = lambda net, k, w=wn: ("g", net, k * P, w, L0, "nfet")
        gp = lambda net, k, w=wp: ("g", net, k * P, w, L0, "pfet")
        n = devrow(c, "n", x0, [("c", "CB", 0), gn("CLK", .5), ("c", "VGND", P), gn("CLK", 1.5), gn("D", 2.5),
                                ("c", "X", 3 * P), gn("Q", kq), gn("CB", (x55 - x0) / P), ("c", "VGND", kr * P, "step"),
                                gn("X", kx, wn_out), ("c", "Q", ko * P)])
        p = devrow(c, "p", x0, [("c", "CB", 0), gp("CLK", .5), ("c", "VPWR", P), gp("CB", 1.5), gp("D", 2.5),
                                ("c", "X", 3 * P), gp("Q", kq), gp("CLK", (x55 - x0) / P), ("c", "VPWR", kr * P, "step"),
                                gp("X", kx, wp_out), ("c", "Q", ko * P)])
        wire_rails(c, n)
        wire_rails(c, p)
        ng = {round(g[0], 3): g for g in n["gates"]}
        pg = {round(g[0], 3): g for g in p["gates"]}
        strap = lambda row, net: [s for x, nn, s in row["contacts"] if nn == net][0]
        # columns with one net in both rows
        for k in (.5, 2.5, kq, kx):
            g = ng[X(k)]
            c.box("poly", g[0] - L0 / 2, g[3][1], g[0] + L0 / 2, pg[X(k)][3][0])
        ya = track_clear_of_rail()
        # CLK: bar on the pad track under the nmos (pad at column 0, its li on to the
        # site centre before as the pin) ...
        for k in (.5, 1.5):
            c.poly_wire(X(k), ng[X(k)][3][0], X(k), ya)
        c.poly_wire(X(0), ya, X(1.5), ya)
        pad = poly_pad(c, X(0), ya, "CLK")
        pins = {"CLK": [pad, c.li_wire(site_centre_below(X(0)), ya, X(0), ya, "CLK")]}
        # ... and a bar above the pmos, clear of the latch's pmos endcaps
        crossed = [pg[X(k)][3][1] for k in (1.5, 2.5, kq)]
        ytop = snap(max(crossed) + r("poly.endcap") + r("poly.space") + L0 / 2)
        for x in (X(.5), x55):
            c.poly_wire(x, pg[x][3][1], x, ytop)
        c.poly_wire(X(.5), ytop, x55, ytop)
        # CB: drains through the middle, lower channel to the nmos gate, upper to the pmos gate
        sn, sp = strap(n, "CB"), strap(p, "CB")
        c.li(sn[0], sn[1], sn[2], sp[3], "CB")
        c.poly_wire(x55, ng[x55][3][1], x55, lo)
        poly_pad(c, X(kcb), lo, "CB")            # on the site centre: poly.2 to both neighbours
        c.li_wire(X(0), lo, X(kcb), lo, "CB")
        c.poly_wire(X(1.5), pg[X(1.5)][3][0], X(1.5), hi)
        poly_pad(c, X(1.5), hi, "CB")
        c.li_wire(X(0), hi, X(1.5), hi, "CB")
        # D: pad under the nmos on its column, a site centre (the pin)
        c.poly_wire(X(2.5), ng[X(2.5)][3][0], X(2.5), ya)
        pins["D"] = [poly_pad(c, X(2.5), ya, "D")]
        # X: straps joined on met1, which branches along the upper channel (over CB's
        # li in the lower one, not beside it) to the output stage's pad, just past its gate
        # as near as poly.2 from CB's pad allows; one npc over both pads
        join_straps_m1(c, X(3), strap(n, "X"), strap(p, "X"), "X")
        pe = r("licon.size") / 2 + r("licon.poly_enc1")
        xp = snap(max(X(kx), X(kcb) + 2 * pe + r("poly.space")))
        c.poly_wire(X(kx), hi, xp, hi)
        poly_pad(c, xp, hi, "X")
        c.li_wire(X(kr), hi, xp, hi, "X")        # met1 down past CB's pad, clear of Q's met1
        m1_via(c, X(kr), hi)
        m1_line(c, X(3), hi, X(kr), hi)
        ne = r("licon.size") / 2 + r("licon.npc_enc")
        c.box("npc", X(kcb) - ne, lo - ne, xp + ne, hi + ne)
        # Q: output straps join on met1 around X's pad (a jog on the next site centre),
        # and run on along the pad track to the feedback column's pad under the nmos; the
        # pin is the pmos strap up to the highest pin track and on to the next site centre
        sn, sp = strap(n, "Q"), strap(p, "Q")
        h = r("mcon.size") / 2
        yn, yp, xj = snap(sn[3] - h), snap(sp[1] + h), X(ko + .5)
        c.li(*sn, "Q")
        m1_via(c, X(ko), yn)
        m1_via(c, X(ko), yp)
        hl = r("m1.width") / 2
        ml = h + r("m1.mcon_enc")
        for y in (yn, yp):                       # as tall as the landings (no met1 notch)
            c.box("met1", X(ko) - ml, y - h - r("m1.mcon_enc1"), xj + hl, y + h + r("m1.mcon_enc1"))
        m1_line(c, xj, yn, xj, yp)
        # Q's pad under the nmos: on its column, or past it as far as npc.2 from D's pad
        ne = r("licon.size") / 2 + r("licon.npc_enc")
        xq = snap(max(X(kq), X(2.5) + 2 * ne + r("npc.space")))
        c.poly_wire(X(kq), ng[X(kq)][3][0], X(kq), ya)
        c.poly_wire(X(kq), ya, xq, ya)
        poly_pad(c, xq, ya, "Q")
        m1_via(c, xq, ya)
        m1_wire(c, xq, ya, X(ko), ya)
        m1_wire(c, X(ko), ya, X(ko), yn)
        yq = pin_track_in(sp[1], sp[3], highest=True)
        pins["Q"] = [sn, c.li(*sp, "Q"), c.li_wire(X(ko), yq, X(ko + .5), yq, "Q")]
        return pins, X(ko)

    c = Cell(name, sites_past(draw(Cell(name, 1))[1]))
    c.frame()
    pins, _ = draw(c)
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c
