"""Cell families: the static cells differ only in finger counts and widths."""
import math

from .draw import Cell, inverter, col_x
from .rules import r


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
    Q's pad sits under the nmos, CLK's in the lower channel; X runs in the upper channel
    to the inverter's pad (a column further on, clear of CLK's pad); Y's straps join on met1."""
    from .draw import devrow, poly_pad, strap_to, wire_rails, track_clear_of_rail, join_straps_m1
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    lo, hi = r("chan.low"), r("chan.high")

    def draw(c):
        x0 = col_x(0)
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
        nx = [s for x, net, s in n["contacts"] if net == "X"][0]
        px = [s for x, net, s in p["contacts"] if net == "X"][0]
        strap_to(c, nx, hi, "X")
        strap_to(c, px, hi, "X")
        gx = x0 + 7 * H2
        poly_pad(c, gx, hi, "X")
        c.li_wire(x0, hi, gx, hi, "X")
        # Q under the nmos, pin back to x0; CLK in the lower channel, pin back to x0 + P
        ya = track_clear_of_rail()
        gq = x0 + H2
        c.poly_wire(gq, n["segs"][0][1], gq, ya)
        poly_pad(c, gq, ya, "Q")
        pins = {"Q": [c.li_wire(x0, ya, gq, ya, "Q")]}
        gc = x0 + 3 * H2
        poly_pad(c, gc, lo, "CLK")
        pins["CLK"] = [c.li_wire(x0 + P, lo, gc, lo, "CLK")]
        sn = [s for x, net, s in n["contacts"] if net == "Y"][0]
        sp = [s for x, net, s in p["contacts"] if net == "Y"][0]
        xy = x0 + 4 * P
        join_straps_m1(c, xy, sn, sp, "Y")
        pins["Y"] = [sn, sp]
        return pins, xy

    c = Cell(name, sites_for(draw(Cell(name, 1))[1]))
    c.frame()
    pins, _ = draw(c)
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c
