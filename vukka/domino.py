"""Domino cells: precharge pmos, nfet_01v8_lvt evaluation (and footer), HI-skew output
inverter, long-channel pfet_01v8_hvt keeper fed back from the output."""
from .draw import Cell, devrow, wire_rails, poly_pad, strap_to, m1_via, m1_wire
from .families import sites_for
from .rules import r, snap

KEEPER_L = 1.0


def dseries(name, inputs, footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p):
    """Domino AND of `inputs` (one input: a buffer): Y rises in evaluate (CLK high) when
    every input is high; Y is low in precharge.

    Columns, x0 = the dynamic node DYN, P = site pitch, n inputs:
      pmos  VPWR | keeper(Y) | DYN(0) . . DYN(nP) | CLK | VPWR | VPWR | inverter(DYN) | Y ..
      nmos               DYN(0) | I0 | I1 .. | CLK | VGND | VGND | inverter(DYN) | Y ..
    (footless: no CLK in the nmos stack; VGND half a pitch further, clear of the last pad).
    Input pads alternate under the nmos and in the lower channel; CLK's pad sits above
    the precharge device; the inverter's gate pad and DYN's run use the upper channel;
    Y joins its drain straps and the keeper gate on met1. The keeper shares the precharge
    device's width (a wider neighbour would come within poly.4 of the keeper's endcap);
    its length sets its strength."""
    w_keep = w_pre
    n = len(inputs)
    P, H2 = r("gate.pitch"), r("gate.pitch") / 2
    lo, hi, tp = r("chan.low"), r("chan.high"), r("track.pitch")
    L0 = r("poly.width")
    kx = -(r("licon.size") / 2 + r("licon.gate_space") + KEEPER_L / 2)
    kc = -3 * P                                    # keeper's VPWR column
    xc = H2 + n * P                                # precharge (and footer) column
    inv0 = (n + 2) * P                             # inverter's first rail column

    def inv_items(rail, w, kind):
        its = [("c", rail, inv0)]
        for i in range(n_inv):
            its += [("g", "DYN", inv0 + H2 + i * P, w, L0, kind),
                    ("c", "Y" if i % 2 == 0 else rail, inv0 + (i + 1) * P)]
        return its

    def track_above(y):
        """Centre of the first track whose contact clears y by licon.14."""
        k = 0
        while r("pin.y0") + k * tp - r("licon.size") / 2 < y + r("licon.poly_diff") - 1e-9:
            k += 1
        return snap(r("pin.y0") + k * tp)

    def draw(c, x0):
        p = devrow(c, "p", x0, [("c", "VPWR", kc), ("g", "Y", kx, w_keep, KEEPER_L, "pfet_hvt"),
                                ("c", "DYN", 0), ("c", "DYN", n * P), ("g", "CLK", xc, w_pre, L0, "pfet"),
                                ("c", "VPWR", (n + 1) * P), *inv_items("VPWR", w_inv_p, "pfet")])
        nev = [("c", "DYN", 0)] + [("g", a, H2 + k * P, w_eval, L0, "nfet_lvt") for k, a in enumerate(inputs)]
        if footed:
            nev += [("g", "CLK", xc, w_eval, L0, "nfet_lvt"), ("c", "VGND", (n + 1) * P)]
        else:
            nev += [("c", "VGND", xc)]
        nrow = devrow(c, "n", x0, nev + inv_items("VGND", w_inv_n, "nfet"))
        wire_rails(c, nrow)
        wire_rails(c, p)
        pc = [(x, s) for x, net, s in p["contacts"] if net == "DYN"]
        (xd, sdn) = [(x, s) for x, net, s in nrow["contacts"] if net == "DYN"][0]
        # DYN: one strap through the middle at x0, the second pmos contact down to the
        # upper channel, which carries DYN to the inverter's gate pad
        c.li(sdn[0], sdn[1], sdn[2], pc[0][1][3], "DYN")
        c.text("li1.label", "DYN", xd, hi)          # names the node (not a pin) for margin benches
        strap_to(c, pc[1][1], hi, "DYN")
        ginv = [g[0] for g in nrow["gates"] if g[1] == "DYN"]
        for g in ginv:
            c.box("poly", g - L0 / 2, nrow["segs"][-1][3], g + L0 / 2, p["segs"][-1][1])
        c.poly_wire(ginv[0], hi, ginv[-1], hi)
        poly_pad(c, ginv[0], hi, "DYN")
        c.li_wire(xd, hi, ginv[0], hi, "DYN")
        # CLK: footer and precharge gates join through the middle; the pad sits above
        # the precharge device over the DYN column (a site centre)
        gclk = [g for g in p["gates"] if g[1] == "CLK"][0]
        if footed:
            c.poly_wire(gclk[0], nrow["segs"][0][3], gclk[0], gclk[3][0])
        yc = track_above(gclk[3][1])
        xpad = x0 + n * P
        c.poly_wire(gclk[0], gclk[3][1], gclk[0], yc)
        c.poly_wire(xpad, yc, gclk[0], yc)
        pins = {"CLK": [poly_pad(c, xpad, yc, "CLK")]}
        # inputs: pads alternate under the nmos and in the lower channel; each pin
        # reaches back to the site centre on its left
        ya = r("pin.y0") + tp
        for k, a in enumerate(inputs):
            g = [t for t in nrow["gates"] if t[1] == a][0]
            y = ya if k % 2 == 0 else lo
            c.poly_wire(g[0], g[3][0] if k % 2 == 0 else g[3][1], g[0], y)
            poly_pad(c, g[0], y, a)
            pins[a] = [c.li_wire(x0 + k * P, y, g[0], y, a)]
        # Y: nmos and pmos drains and the keeper gate, on met1
        ys = [(x, sn, sp) for (x, net, sn), (_, _, sp) in zip(
            [t for t in nrow["contacts"] if t[1] == "Y"], [t for t in p["contacts"] if t[1] == "Y"])]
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
        pins["Y"] = [ys[0][1], ys[0][2]]          # both drain straps carry the pin
        return pins, max(t[0] for t in nrow["contacts"] + p["contacts"])

    xk = -kc + r("diff.margin_sites") * r("site.width")   # x0 so the keeper column is column 0
    c = Cell(name, sites_for(draw(Cell(name, 1), xk)[1]))
    c.frame()
    pins, _ = draw(c, xk)
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c


def dbuf(name, footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p):
    """Domino buffer: a one-input domino AND."""
    return dseries(name, ["A"], footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p)


def dand(name, n, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, footed=True):
    """Domino AND of inputs A, B, C, D (first n)."""
    return dseries(name, list("ABCD"[:n]), footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p)
