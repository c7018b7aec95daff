"""Physical-only cells: tap, fill, decap, tie."""
from .draw import Cell, tap_column, stack, strap_to, poly_pad, wire_rails
from .rules import r


def tap(name):
    c = Cell(name, 1)
    c.frame(implants=False, body_pins=False)   # the taps join the bodies to the rails
    x = r("pin.x0")
    tap_column(c, x, "VGND")
    tap_column(c, x, "VPWR")
    return c


def fill(name, sites):
    c = Cell(name, sites)
    c.frame(implants=False)
    return c


def tie(name, wn, wp):
    """HI and LO ties: LO is an nmos drain whose gate is HI; HI is a pmos drain whose
    gate is LO (no gate sees a rail directly). The nmos sits left, the pmos right, so
    each gate reaches its pad in its own channel."""
    def draw(c):
        lo, hi = r("chan.low"), r("chan.high")
        n = stack(c, "nfet", [("c", "VGND", 0), ("g", "HI"), ("c", "LO")], wn)
        p = stack(c, "pfet", [("c", "HI", 2), ("g", "LO"), ("c", "VPWR")], wp)
        wire_rails(c, n)
        wire_rails(c, p)
        (xs, _, _), (xlo, _, slo) = n["contacts"][0], n["contacts"][1]
        (xhi, _, shi) = p["contacts"][0]
        gn, gp = n["gates"][0][0], p["gates"][0][0]
        # nmos gate (HI): up to the upper channel, pad over the VGND column
        c.poly_wire(gn, n["diff"][3], gn, hi)
        c.poly_wire(xs, hi, gn, hi)
        pad_hi = poly_pad(c, xs, hi, "HI")
        strap_to(c, shi, hi, "HI")
        c.li_wire(xs, hi, xhi, hi, "HI")
        # pmos gate (LO): down to the lower channel, pad beside the LO drain
        xpad = xlo + r("gate.pitch") / 2
        c.poly_wire(gp, p["diff"][1], gp, lo)
        c.poly_wire(xpad, lo, gp, lo)
        poly_pad(c, xpad, lo, "LO")
        pin_lo = strap_to(c, slo, lo, "LO")
        c.li_wire(xlo, lo, xpad, lo, "LO")
        return pad_hi, pin_lo, p["contacts"][-1][0]
    from .families import sites_for
    c = Cell(name, sites_for(draw(Cell(name, 1))[2]))
    c.frame()
    hi_pin, lo_pin, _ = draw(c)
    c.pin("HI", hi_pin)
    c.pin("LO", (lo_pin[0], r("ndiff.top"), lo_pin[2], lo_pin[3]))
    return c


def decap(name, sites, tapped=False):
    """Gate-oxide decoupling: one long nmos, gate on VPWR, source/drain on VGND. The
    gate pad sits in the upper channel and is strapped straight up to VPWR across
    the (empty) pmos half. A pmos twin would need its gate pad in the same channel
    span, which poly.2 forbids with full-span gates, so the nmos carries it alone.
    tapped: a substrate and an nwell tap column at the left edge (the bodies are the
    rails, so no body pins), the nmos one column on: a decap that fills a gap between
    cells in place of a tap (the place-and-route flow fills every free site with taps
    and tapped decaps)."""
    hi = r("chan.high")
    first = 1 if tapped else 0                        # first contact column
    k = sites - 3                                     # last contact column
    L = round((k - first) * r("gate.pitch") - 2 * (r("licon.size") / 2 + r("licon.gate_space")), 3)
    if L < r("poly.width"):
        raise ValueError(f"{name}: {sites} sites leave no room for the decap's gate")
    c = Cell(name, sites)
    c.frame(body_pins=not tapped)
    if tapped:          # the first site as a tap cell: no implant but the taps' own
        sw = r("site.width")
        for imp in ("nsdm", "psdm"):
            c.cut_out(imp, (0, -c.H, sw, 2 * c.H))
        tap_column(c, r("pin.x0"), "VGND", span=(0, sw))
        tap_column(c, r("pin.x0"), "VPWR", span=(0, sw))
    wn = r("ndiff.top") - r("ndiff.bottom")
    n = stack(c, "nfet", [("c", "VGND", first), ("g", "VPWR", L), ("c", "VGND")], wn)
    wire_rails(c, n)
    gx = n["gates"][0][0]
    c.poly_wire(gx, n["diff"][3], gx, hi)
    poly_pad(c, gx, hi, "VPWR")
    c.li_wire(gx, hi, gx, c.H, "VPWR")
    return c
