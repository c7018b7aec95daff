"""Domino cells: precharge pmos, nfet_01v8_lvt evaluation (and footer), HI-skew output
inverter, long-channel pfet_01v8_hvt keeper fed back from the output."""
from .draw import Cell, devrow, wire_rails, poly_pad, strap_to, m1_via, m1_wire
from .families import sites_for
from .rules import r, snap

KEEPER_L = 1.0


def dbuf(name, footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p):
    """Domino buffer: Y rises in evaluate (CLK high) when A is high; low in precharge.

    Columns (x0 = the dynamic node DYN): pmos  VPWR | keeper(Y) | DYN | CLK | VPWR | DYN.. Y..
                                          nmos          DYN | A | CLK | VGND | VGND | DYN.. Y..
    (footless: DYN | A | VGND under CLK | VGND | DYN.. Y..)
    A's pad sits under the nmos, CLK's in the lower channel, the inverter's gate pad in
    the upper one; Y joins its straps and the keeper gate on met1. The keeper shares
    the precharge device's width (a wider neighbour would come within poly.4 of the
    keeper's endcap); its strength is set by its length."""
    w_keep = w_pre
    P, H2 = r("gate.pitch"), r("gate.pitch") / 2
    lo, hi = r("chan.low"), r("chan.high")
    kx = -(r("licon.size") / 2 + r("licon.gate_space") + KEEPER_L / 2)
    kc = -3 * P                                    # keeper's VPWR column
    inv0 = 3 * P                                   # inverter's first rail column

    def inv_items(rail, w, kind):
        its = [("c", rail, inv0)]
        for i in range(n_inv):
            its += [("g", "DYN", inv0 + H2 + i * P, w, r("poly.width"), kind),
                    ("c", "Y" if i % 2 == 0 else rail, inv0 + (i + 1) * P)]
        return its

    def draw(c, x0):
        p = devrow(c, "p", x0, [("c", "VPWR", kc), ("g", "Y", kx, w_keep, KEEPER_L, "pfet_hvt"),
                                ("c", "DYN", 0), ("g", "CLK", 1.5 * P, w_pre, r("poly.width"), "pfet"),
                                *inv_items("VPWR", w_inv_p, "pfet")[0:]])
        nev = [("c", "DYN", 0), ("g", "A", H2, w_eval, r("poly.width"), "nfet_lvt")]
        if footed:
            nev += [("g", "CLK", 1.5 * P, w_eval, r("poly.width"), "nfet_lvt"), ("c", "VGND", 2 * P)]
        else:
            nev += [("c", "VGND", 1.5 * P)]     # clear of A's pad
        n = devrow(c, "n", x0, nev + inv_items("VGND", w_inv_n, "nfet"))
        wire_rails(c, n)
        wire_rails(c, p)
        pc = {net: (x, s) for x, net, s in p["contacts"]}
        nc = {net: (x, s) for x, net, s in n["contacts"]}
        # DYN: one strap through the middle, then the upper channel to the inverter gate pad
        xd, sdn = nc["DYN"]
        c.li(sdn[0], sdn[1], sdn[2], pc["DYN"][1][3], "DYN")
        ginv = [g[0] for g in n["gates"] if g[1] == "DYN"]
        for g in ginv:
            c.box("poly", g - r("poly.width") / 2, n["segs"][-1][3], g + r("poly.width") / 2, p["segs"][-1][1])
        c.poly_wire(ginv[0], hi, ginv[-1], hi)
        poly_pad(c, ginv[0], hi, "DYN")
        c.li_wire(xd, hi, ginv[0], hi, "DYN")
        # CLK: pad on the CLK column in the lower channel, pin reaches back to a site centre
        gclk = [g for g in p["gates"] if g[1] == "CLK"][0]
        if footed:
            c.poly_wire(gclk[0], n["segs"][0][3], gclk[0], p["segs"][1][1])
        else:
            c.poly_wire(gclk[0], lo, gclk[0], p["segs"][1][1])
        poly_pad(c, gclk[0], lo, "CLK")
        clk_pin = c.li_wire(x0 + P, lo, gclk[0], lo, "CLK")
        # A: pad under the evaluation device, pin reaches a site centre
        ga = [g for g in n["gates"] if g[1] == "A"][0]
        ya = r("pin.y0") + r("track.pitch")
        c.poly_wire(ga[0], ga[3][0], ga[0], ya)
        poly_pad(c, ga[0], ya, "A")
        a_pin = c.li_wire(x0, ya, ga[0], ya, "A")     # to the DYN site centre (its strap stops above)
        # Y: nmos and pmos drains and the keeper gate, on met1
        ys = [(x, sn, sp) for (x, net, sn), (_, _, sp) in zip(
            [t for t in n["contacts"] if t[1] == "Y"], [t for t in p["contacts"] if t[1] == "Y"])]
        gk = [g for g in p["gates"] if g[1] == "Y"][0]
        c.poly_wire(gk[0], lo, gk[0], gk[3][0])
        poly_pad(c, gk[0], lo, "Y")
        m1_via(c, gk[0], lo)
        h = r("mcon.size") / 2
        for x, sn, sp in ys:
            c.li(*sn, "Y")
            c.li(*sp, "Y")
            yn, yp = snap(sn[3] - h), snap(sp[1] + h)
            m1_via(c, x, yn)
            m1_via(c, x, yp)
            m1_wire(c, x, yn, x, yp)
        m1_wire(c, gk[0], lo, ys[-1][0], lo)
        x, sn, sp = ys[0]
        return a_pin, clk_pin, (sn, sp), max(t[0] for t in n["contacts"] + p["contacts"])

    xk = -kc + r("diff.margin_sites") * r("site.width")   # x0 so the keeper column is column 0
    c = Cell(name, sites_for(draw(Cell(name, 1), xk)[3]))
    c.frame()
    a, clk, y, _ = draw(c, xk)
    c.pin("A", a)
    c.pin("CLK", clk)
    for b in y:                                     # both drain straps carry the pin
        c.pin("Y", b)
    return c
