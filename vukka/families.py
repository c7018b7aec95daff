"""Cell families: the static cells differ only in finger counts and widths."""
import math

from .draw import Cell, inverter, col_x
from .rules import r, snap


def sites_for(last_x):
    """Cell width in sites so the last contact column keeps the same margin as the first."""
    return int(math.ceil((last_x + col_x(0)) / r("site.width") - 1e-9))


def static_inv(name, nf, wn, wp):
    probe = Cell(name, 1)
    last = inverter(probe, 0, nf, wn, wp, "A", "Y")[2]
    c = Cell(name, sites_for(last))
    c.frame()
    a, y = inverter(c, 0, nf, wn, wp, "A", "Y")[:2]
    c.pin("A", a)
    c.pin("Y", y)
    return c


def static_buf(name, s1, s2):
    """Two inverter stages A -> X -> Y; s1, s2 = (nf, wn, wp). The stages sit on
    separate diffusions; X runs in the upper channel to the second stage's pad."""
    def draw(c):
        a, _, last1, drain1 = inverter(c, 0, *s1, "A", "X")
        col2 = int(round((last1 - col_x(0)) / r("gate.pitch"))) + 2
        xpad, y, last2, _ = inverter(c, col2, *s2, "X", "Y")
        # X: from stage 1's last drain to stage 2's pad, in the upper channel
        hi = r("chan.high")
        c.li_wire(drain1, hi, (xpad[0] + xpad[2]) / 2, hi, "X")
        return a, y, last2
    probe = Cell(name, 1)
    last = draw(probe)[2]
    c = Cell(name, sites_for(last))
    c.frame()
    a, y, _ = draw(c)
    c.pin("A", a)
    c.pin("Y", y)
    return c


def launch(name, wn, wp):
    """Launch gate Y = Q & CLK (static NAND2 + inverter), so that a domino input is low
    whenever the clock is (precharge). One width per row: a wider neighbour segment would
    come within poly.4 of the next gate's endcap.
      nmos  X | Q | CLK | VGND | VGND | X | Y        pmos  VPWR | Q | X | CLK | VPWR | VPWR | X | Y
    Contact columns on site edges from the edge margin, so the gates sit on site centres
    and Q's pad under the nmos and CLK's in the lower channel are the pins themselves.
    X runs in the upper channel to the inverter's pad (a column further on, clear of
    CLK's pad); Y's straps join on met1, its pin a stub to the next site centre."""
    from .draw import (devrow, poly_pad, strap_to, wire_rails, track_clear_of_rail, join_straps_m1,
                       edge_col_x, sites_past, pin_track_in)
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    lo, hi = r("chan.low"), r("chan.high")

    def draw(c):
        x0 = edge_col_x()
        n = devrow(c, "n", x0, [("c", "X", 0), ("g", "Q", H2, wn, L0, "nfet"), ("g", "CLK", 3 * H2, wn, L0, "nfet"),
                                ("c", "VGND", 2 * P), ("c", "VGND", 3 * P), ("g", "X", 7 * H2, wn, L0, "nfet"),
                                ("c", "Y", 4 * P)])
        p = devrow(c, "p", x0, [("c", "VPWR", 0), ("g", "Q", H2, wp, L0, "pfet"), ("c", "X", P),
                                ("g", "CLK", 3 * H2, wp, L0, "pfet"), ("c", "VPWR", 2 * P), ("c", "VPWR", 3 * P),
                                ("g", "X", 7 * H2, wp, L0, "pfet"), ("c", "Y", 4 * P)])
        wire_rails(c, n)
        wire_rails(c, p)
        for g in n["gates"]:
            c.box("poly", g[0] - L0 / 2, g[3][1], g[0] + L0 / 2, p["segs"][0][1])
        strap = lambda row, net: [s for x, nn, s in row["contacts"] if nn == net][0]
        strap_to(c, strap(n, "X"), hi, "X")
        strap_to(c, strap(p, "X"), hi, "X")
        gx = x0 + 7 * H2
        poly_pad(c, gx, hi, "X")
        c.li_wire(x0, hi, gx, hi, "X")
        # Q: pad under the nmos; CLK: pad in the lower channel (both on site centres)
        ya = track_clear_of_rail()
        gq = x0 + H2
        c.poly_wire(gq, n["segs"][0][1], gq, ya)
        pins = {"Q": [poly_pad(c, gq, ya, "Q")], "CLK": [poly_pad(c, x0 + 3 * H2, lo, "CLK")]}
        # Y: the straps join on met1; the pin a stub from the nmos strap to the next site
        # centre, on the lowest track the strap reaches (clear of the join's met1)
        sn, sp = strap(n, "Y"), strap(p, "Y")
        xy = x0 + 4 * P
        join_straps_m1(c, xy, sn, sp, "Y")
        yt = pin_track_in(sn[1], sn[3])
        pins["Y"] = [sn, c.li_wire(xy, yt, xy + H2, yt, "Y"), sp]
        return pins, xy

    c = Cell(name, sites_past(draw(Cell(name, 1))[1]))
    c.frame()
    pins, _ = draw(c)
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c
