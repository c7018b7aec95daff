"""Drawing helpers: every shape a cell has is drawn here, from the rule table.

Cell scripts reach them through the family builders (families.py, domino.py,
physical.py) and state only devices, sizes and wiring, e.g.
  static_inv("inv_1", nf=1, wn=0.65, wp=1.00)
  dand("dand2_2", 2, w_eval=1.12, w_pre=0.42, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
Horizontal positions are contact columns on site centres with gates on site edges
(stack), or explicit offsets on the same grid (devrow); vertical positions come from
the template: nmos and pmos rows, two li1 channels between them, pads under the nmos
on the first track a router can reach, pins on li1.
"""
import math

import klayout.db as kdb

from .rules import r, layer, snap, DEVICE_POLARITY, DEVICE_VT, DBU
from .tools import VukkaError


def _dbu(v):
    return int(round(v / DBU))


class Cell:
    """One row cell being drawn: a klayout.db Layout with one top cell."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.W = snap(sites * r("site.width"))
        self.H = r("height")
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.devices = []        # (kind, w, l) as drawn, for reports
        self.pins = {}           # net -> list of (x0,y0,x1,y1) li1 pin boxes
        self._li = []            # (net, box) of li1 drawn, for pin extraction

    # ---- primitives ------------------------------------------------------
    def box(self, lname, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        li = self.layout.layer(*layer(lname))
        self.top.shapes(li).insert(kdb.Box(_dbu(x0), _dbu(y0), _dbu(x1), _dbu(y1)))
        return (x0, y0, x1, y1)

    def cut_out(self, lname, b):
        """Remove box b (x0, y0, x1, y1) from everything drawn on a layer."""
        li = self.layout.layer(*layer(lname))
        reg = kdb.Region(self.top.shapes(li)) - kdb.Region(kdb.Box(*(_dbu(v) for v in b)))
        self.top.shapes(li).clear()
        self.top.shapes(li).insert(reg)

    def text(self, lname, s, x, y):
        li = self.layout.layer(*layer(lname))
        self.top.shapes(li).insert(kdb.Text(s, kdb.Trans(_dbu(x), _dbu(y))))

    def cut(self, lname, x, y):
        """A contact square (licon1, mcon or via) centred at x, y."""
        h = r({"licon1": "licon.size", "mcon": "mcon.size", "via": "via.size"}[lname]) / 2
        return self.box(lname, x - h, y - h, x + h, y + h)

    def li(self, x0, y0, x1, y1, net=None):
        b = self.box("li1", x0, y0, x1, y1)
        self._li.append((net, b))
        return b

    def li_wire(self, x0, y0, x1, y1, net=None):
        """li1 wire of minimum width along a horizontal or vertical centreline."""
        h = r("li.width") / 2
        return self.li(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h, net)

    def poly_wire(self, x0, y0, x1, y1):
        h = r("poly.width") / 2
        return self.box("poly", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def pin(self, net, b, use_label=True):
        """Mark an li1 box as the pin of net (pin purpose + label)."""
        self.box("li1.pin", *b)
        if use_label:
            self.text("li1.label", net, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        self.pins.setdefault(net, []).append(b)

    # ---- template --------------------------------------------------------
    def frame(self, implants=True, nwell=True, body_pins=True):
        """prBoundary, areaid.standardc, rails (met1 over li1, one mcon per site),
        nwell from nwell.bottom to the top edge, n/psdm strips, body pins."""
        W, H = self.W, self.H
        self.box("prBoundary", 0, 0, W, H)
        self.box("areaid.standardc", 0, 0, W, H)
        hm, hl = r("rail.m1_width") / 2, r("rail.li_width") / 2
        for net, y in (("VGND", 0.0), ("VPWR", H)):
            self.box("met1", 0, y - hm, W, y + hm)
            self.li(0, y - hl, W, y + hl, net)
            for k in range(self.sites):
                self.cut("mcon", r("pin.x0") + k * r("site.width"), y)
            self.box("met1.pin", 0, y - hm, W, y + hm)
            self.text("met1.label", net, W / 2, y)
        if nwell:
            o = r("nwell.overhang")
            self.box("nwell", -o, r("nwell.bottom"), W + o, H)
        if nwell and body_pins:
            self.text("nwell.pin", "VPB", W / 2, (r("nwell.bottom") + H) / 2)
        if body_pins:
            self.text("pwell.pin", "VNB", W / 2, r("nwell.bottom") / 2)
        if implants:
            # past the row edge by half an implant width: the same implant of the
            # mirrored row overlaps it, and diagonal neighbours merge with a full-width neck
            e = r("sdm.width") / 2
            self.box("nsdm", 0, -e, W, r("sdm.split"))
            self.box("psdm", 0, r("sdm.split"), W, H + e)

    def save(self, path):
        self.layout.write(str(path))


def track_clear_of_rail():
    """Lowest track on which a pin can take an mcon whose met1 landing keeps m1.space
    from the VGND rail (a pin on a lower track has no router access)."""
    tp = r("track.pitch")
    low = r("rail.m1_width") / 2 + r("m1.space") + r("mcon.size") / 2 + r("m1.mcon_enc1")
    for k in range(r("tracks") + 1):             # a count, not a condition, ends the search
        if r("pin.y0") + k * tp >= low - 1e-9:
            return snap(r("pin.y0") + k * tp)
    raise VukkaError(f"no track of the {r('tracks')} clears the VGND rail by m1.space")


# ---- columns ---------------------------------------------------------------
def col_x(col):
    """x of contact column `col` (0 = first usable column, 1.5 sites in)."""
    return snap(r("diff.margin_sites") * r("site.width") + col * r("gate.pitch"))


def edge_margin():
    """The nearest a diffusion contact column or a poly pad may come to the cell edge
    when the cell abuts itself, straight or mirrored: half the diff spacing outside the
    contact's diffusion (licon.5a along the row), half the npc spacing outside the pad's
    npc. (col_x keeps 1.5 sites; cells drawn with this margin check their other shapes
    in context.)"""
    d = r("diff.space") / 2 + r("licon.diff_enc") + r("licon.size") / 2
    n = r("npc.space") / 2 + r("licon.npc_enc") + r("licon.size") / 2
    return snap(max(d, n))


def edge_col_x():
    """x of the first site edge at least edge_margin() in: contact columns from here on
    the gate pitch lie on site edges, the gates between them on site centres (pin
    points, so a gate's own pad can be its pin)."""
    s = r("site.width")
    return snap(math.ceil(edge_margin() / s - 1e-9) * s)


def sites_past(last_x):
    """Cell width in sites that keeps edge_margin() past the last column at last_x."""
    return int(math.ceil((last_x + edge_margin()) / r("site.width") - 1e-9))


def on_grid(c, box):
    """Whether an li1 box holds an mcon square centred on a site/track crossing whose met1
    landing clears both rails (what a router needs of a pin shape)."""
    lo = track_clear_of_rail()
    h = r("mcon.size") / 2
    x0, y0, x1, y1 = box
    for k in range(c.sites):
        x = r("pin.x0") + k * r("site.width")
        for j in range(r("tracks") + 1):
            y = r("pin.y0") + j * r("track.pitch")
            if lo - 1e-9 <= y <= r("height") - lo + 1e-9 and x0 <= x - h + 1e-9 and x + h <= x1 + 1e-9 \
                    and y0 <= y - h + 1e-9 and y + h <= y1 + 1e-9:
                return True
    return False


def pin_track_in(y0, y1, highest=False):
    """The lowest (or highest) pin track whose centre lies within [y0, y1] (e.g. a contact
    strap) and on which a pin's met1 landing clears the rails."""
    tp, ylo = r("track.pitch"), track_clear_of_rail()
    ys = [snap(r("pin.y0") + k * tp) for k in range(r("tracks") + 1)]
    ys = [y for y in ys if max(y0, ylo) - 1e-9 <= y <= min(y1, r("height") - ylo) + 1e-9]
    if not ys:
        raise VukkaError(f"no pin track within y = {y0:.3f} .. {y1:.3f}")
    return ys[-1] if highest else ys[0]


def site_centre_below(x):
    """The nearest site centre (pin x) at or left of x."""
    s, p0 = r("site.width"), r("pin.x0")
    return snap(p0 + math.floor((x - p0) / s + 1e-9) * s)


def diff_span(pol, w):
    """(y0, y1) of a diffusion of width w: nmos hangs from ndiff.top, pmos stands on pdiff.bottom."""
    if pol == "n":
        y1 = r("ndiff.top")
        y0 = snap(y1 - w)
        if y0 < r("ndiff.bottom") - 1e-9:
            raise ValueError(f"nmos width {w} does not fit the template")
    else:
        y0 = r("pdiff.bottom")
        y1 = snap(y0 + w)
        if y1 > r("pdiff.top") + 1e-9:
            raise ValueError(f"pmos width {w} does not fit the template")
    return y0, y1


def contact_column(c, x, y0, y1, enc=None):
    """licon1 stack along a diffusion column [y0,y1] at x, with its li1 strap.
    Returns the strap box."""
    s, sp = r("licon.size"), r("licon.space")
    enc = r("licon.diff_enc1") if enc is None else enc
    # keep the strap clear of the li1 rails (a drain strap must not touch them)
    clear = r("rail.li_width") / 2 + r("li.space") + r("li.enc1") - enc
    y0, y1 = max(y0, clear), min(y1, c.H - clear)
    n = int((y1 - y0 - 2 * enc - s) // (s + sp) + 1 + 1e-9)
    if n < 1:
        raise ValueError("diffusion too narrow for a contact")
    span = n * s + (n - 1) * sp
    yb = snap((y0 + y1 - span) / 2)
    for i in range(n):
        c.cut("licon1", x, yb + s / 2 + i * (s + sp))
    e = r("li.enc1")
    return (snap(x - s / 2), snap(yb - e), snap(x + s / 2), snap(yb + span + e))


def stack(c, kind, items, w):
    """A row of devices sharing one diffusion.

    items: sequence of ("c", net) contact columns and ("g", net[, L]) gates; contacts
    fall on site centres, min-length gates on site edges between them. Returns
    {"contacts": [(x, net, strapbox)], "gates": [(x, net, L)], "diff": box}.
    """
    pol = DEVICE_POLARITY[kind]
    y0, y1 = diff_span(pol, w)
    pitch, half = r("gate.pitch"), r("gate.pitch") / 2
    ccl = r("licon.size") / 2 + r("licon.gate_space")   # contact centre to gate edge
    xs, x = [], None
    for i, it in enumerate(items):
        if it[0] == "c":
            if x is None:
                x = col_x(it[2]) if len(it) > 2 else col_x(0)
            else:
                prev = xs[-1]
                need = prev[0] + prev[2] / 2 + ccl
                x = xs[-1][0] + half
                for _ in range(int(max(0.0, need - x) / half) + 2):   # the grid points up to need
                    if x >= need - 1e-9:
                        break
                    x += half
                # contacts stay on site centres
                x0 = col_x(0)
                k = round((x - x0) / pitch, 6)
                if k != int(k):
                    x += half
            xs.append((snap(x), "c", 0))
        else:
            L = it[2] if len(it) > 2 else r("poly.width")
            if x is None:
                raise ValueError("a stack starts with a contact")
            prev = xs[-1]
            if prev[1] == "c":
                x = max(prev[0] + half, prev[0] + ccl + L / 2)
            else:   # series gates share uncontacted diffusion
                x = prev[0] + prev[2] / 2 + r("poly.space") + L / 2
                x = max(x, prev[0] + half)
            xs.append((snap(x), "g", L))
    # diffusion box
    enc1 = r("licon.diff_enc1")
    first, last = xs[0], xs[-1]
    dx0 = first[0] - r("licon.size") / 2 - enc1 if first[1] == "c" else first[0] - first[2] / 2 - r("poly.diff_ext")
    dx1 = last[0] + r("licon.size") / 2 + enc1 if last[1] == "c" else last[0] + last[2] / 2 + r("poly.diff_ext")
    diff = c.box("diff", snap(dx0), y0, snap(dx1), y1)
    out = {"contacts": [], "gates": [], "diff": diff, "pol": pol, "kind": kind, "w": w}
    for (x, t, L), it in zip(xs, items):
        if t == "c":
            out["contacts"].append((x, it[1], contact_column(c, x, y0, y1)))
        else:
            ec = r("poly.endcap")
            c.box("poly", x - L / 2, y0 - ec, x + L / 2, y1 + ec)
            out["gates"].append((x, it[1], L))
            c.devices.append((kind, w, L))
            vt = DEVICE_VT[kind]
            if vt:
                e = r("vt.enc_gate")
                c.box(vt, x - L / 2 - e, y0 - e, x + L / 2 + e, y1 + e)
    return out


# ---- wiring ------------------------------------------------------------------
def to_rail(c, strap, net):
    """Extend a contact strap to the VGND (bottom) or VPWR (top) rail."""
    x0, y0, x1, y1 = strap
    if net == "VGND":
        return c.li(x0, 0, x1, y1, net)
    return c.li(x0, y0, x1, c.H, net)


def strap_to(c, strap, y, net):
    """Extend a contact strap vertically so that it covers channel centre y."""
    x0, y0, x1, y1 = strap
    h = r("li.width") / 2
    return c.li(x0, min(y0, y - h), x1, max(y1, y + h), net)


def poly_pad(c, x, y, net):
    """Poly contact: licon1 on a poly pad with npc, covered by an li1 pad (x-oriented
    enclosures, so the li1 pad is one channel tall). Returns the li1 pad box."""
    s = r("licon.size") / 2
    pe1, pe = r("licon.poly_enc1"), r("licon.poly_enc")
    c.box("poly", x - s - pe1, y - s - pe, x + s + pe1, y + s + pe)
    c.cut("licon1", x, y)
    n = r("licon.npc_enc")
    c.box("npc", x - s - n, y - s - n, x + s + n, y + s + n)
    le = r("li.enc1")
    return c.li(x - s - le, y - s, x + s + le, y + s, net)


def wire_rails(c, st):
    """Source contacts on VGND/VPWR go to their rail."""
    for x, net, strap in st["contacts"]:
        if net in ("VGND", "VPWR"):
            to_rail(c, strap, net)


def join_gates(c, n, p):
    """Gates at the same x in an nmos and a pmos stack with the same net become one poly."""
    pg = {round(x, 3): (net, L) for x, net, L in p["gates"]}
    for x, net, L in n["gates"]:
        if pg.get(round(x, 3)) == (net, L):
            c.box("poly", x - L / 2, n["diff"][3], x + L / 2, p["diff"][1])


def inverter(c, col, nf, wn, wp, a, y, kn="nfet", kp="pfet"):
    """A static inverter stage of nf fingers starting at contact column col.

    Contacts alternate rail (even) and output (odd); the input pad sits on the first
    (rail) column in the upper channel, the output joins its drains in the lower one.
    Returns (input pad box, output pin box, x of the last contact, x of the last drain).
    """
    nitems, pitems = [], []
    for i in range(nf + 1):
        nn, pn = ("VGND", "VPWR") if i % 2 == 0 else (y, y)
        nitems.append(("c", nn) if i else ("c", nn, col))
        pitems.append(("c", pn) if i else ("c", pn, col))
        if i < nf:
            nitems.append(("g", a))
            pitems.append(("g", a))
    n, p = stack(c, kn, nitems, wn), stack(c, kp, pitems, wp)
    wire_rails(c, n)
    wire_rails(c, p)
    join_gates(c, n, p)
    lo, hi = r("chan.low"), r("chan.high")
    drains = [(xn, sn, sp) for (xn, nn, sn), (_, _, sp) in zip(n["contacts"], p["contacts"]) if nn == y]
    hw = r("li.width") / 2
    for x, sn, sp in drains:
        c.li(sn[0], sn[1], sn[2], sp[3], y)
    if len(drains) > 1:
        out = c.li_wire(drains[0][0], lo, drains[-1][0], lo, y)
    else:
        x = drains[0][0]
        out = (x - hw, n["diff"][3], x + hw, p["diff"][1])
    gx = [g[0] for g in n["gates"]]
    x0 = n["contacts"][0][0]
    c.poly_wire(x0, hi, gx[-1], hi)
    pad = poly_pad(c, x0, hi, a)
    return pad, out, n["contacts"][-1][0], drains[-1][0]


def tap_column(c, x, net, local=False, span=None):
    """A substrate (VGND, p+ tap) or nwell (VPWR, n+ tap) contact strip at x, with its
    li1 strap to the rail and its implant. The implant spans the cell width, or the
    x span (x0, x1) given (taps side by side merge), and stays half an implant spacing
    inside the row edge (taps in the mirrored row, straight or diagonal, keep the full
    spacing). local: the implant only encloses the tap, cut out of the cell's own
    opposite implant (a tap inside a logic cell)."""
    s, e1 = r("licon.size"), r("licon.tap_enc1")
    e, inset = r("sdm.enc_diff"), r("sdm.width") / 2
    h = 2 * s + r("licon.space") + 2 * e1
    if net == "VGND":
        y0, imp = snap(inset + e), "psdm"
    else:
        y0, imp = snap(c.H - inset - e - h), "nsdm"
    y1 = snap(y0 + h)
    c.box("tap", x - s / 2, y0, x + s / 2, y1)
    if local:
        b = (snap(x - s / 2 - e), y0 - e, snap(x + s / 2 + e), y1 + e)
        c.cut_out("nsdm" if imp == "psdm" else "psdm", b)
        c.box(imp, *b)
    else:
        x0, x1 = span or (0, c.W)
        c.box(imp, x0, y0 - e, x1, y1 + e)
    strap = contact_column(c, x, y0, y1, enc=e1)
    to_rail(c, strap, net)


def devrow(c, pol, x0, items):
    """A diffusion row with explicit placement, for cells whose nmos and pmos rows do
    not line up one to one (domino). x positions are offsets from x0 in um.
    items: ("c", net, dx) contact columns, in order, ("g", net, dx, w, L, kind) gates
    between them, and ("b",) for a break in the diffusion. A segment between two
    contacts has the width of its gates (series gates in one segment share it), a
    gateless segment the smaller of its neighbours'. Returns the same dict as stack().
    ("c", net, dx, "step"): a contact shared by segments of two widths (an output stage
    on the previous stage's rail contact). Its licons stay in the narrower band, and the
    wider segment's diffusion reaches only poly.7 past its own gate towards it, so that
    the narrower side's gate and endcap can keep poly.4 from it (a ValueError says how
    far that gate must move otherwise); without the marker a contact takes the wider
    band and both segments its licon enclosure."""
    cont = [(i, it) for i, it in enumerate(items) if it[0] == "c"]
    step = lambda it: len(it) > 3 and it[3] == "step"
    segs = []
    for (i, a), (j, b) in zip(cont, cont[1:]):
        if ("b",) in items[i + 1:j]:
            continue
        gates = [it for it in items[i + 1:j]]
        ws = {g[3] for g in gates}
        if len(ws) > 1:
            raise ValueError("series gates in one segment must share a width")
        segs.append((a, b, gates, ws.pop() if ws else None))
    for k, s in enumerate(segs):
        if s[3] is None:
            nb = [t[3] for t in segs if (t[1] is s[0] or t[0] is s[1]) and t[3]]
            segs[k] = (*s[:3], min(nb))
    # along the row a contact needs only licon.5a (its column gives licon.5c): a wider
    # neighbour segment then stops short of a gate at licon.11 and bends no transistor
    e = r("licon.size") / 2 + r("licon.diff_enc")
    out = {"contacts": [], "gates": [], "pol": pol, "segs": []}
    widths = lambda ct: [s[3] for s in segs if s[0] is ct or s[1] is ct]

    def stepped(ct, gates, w, side):
        """x where the wider segment's diffusion ends at step contact ct (side -1: the
        segment lies left of it), checking poly.4 to the narrower segment's gate."""
        g = gates[0] if side > 0 else gates[-1]
        x = snap(x0 + g[2] - side * (g[4] / 2 + r("poly.diff_ext")))
        if side * (x - (x0 + ct[2])) > e:        # a gate far off: still overlap the contact's band
            x = snap(x0 + ct[2] + side * e)
        other = [t for t in segs if (t[0] is ct or t[1] is ct) and t[3] < w and t[2]]
        for t in other:
            h = t[2][-1] if side > 0 else t[2][0]
            edge = x0 + h[2] + side * h[4] / 2
            if side * (x - edge) < r("poly.space_diff") - 1e-9:
                raise ValueError(f"gate at dx={h[2]:.3f} within poly.4 of the wider diffusion at the step "
                                 f"contact dx={ct[2]:.3f}: move it {r('poly.space_diff') - side * (x - edge):.3f} away")
        return x

    for a, b, gates, w in segs:
        y0, y1 = diff_span(pol, w)
        xa = stepped(a, gates, w, 1) if step(a) and gates and w > min(widths(a)) else x0 + a[2] - e
        xb = stepped(b, gates, w, -1) if step(b) and gates and w > min(widths(b)) else x0 + b[2] + e
        d = c.box("diff", xa, y0, xb, y1)
        out["segs"].append(d)
        for g in gates:
            net, dx, _, L, kind = g[1:]
            x = snap(x0 + dx)
            ec = r("poly.endcap")
            c.box("poly", x - L / 2, y0 - ec, x + L / 2, y1 + ec)
            c.devices.append((kind, w, L))
            out["gates"].append((x, net, L, (y0, y1)))
            vt = DEVICE_VT[kind]
            if vt:
                ev = r("vt.enc_gate")
                c.box(vt, x - L / 2 - ev, y0 - ev, x + L / 2 + ev, y1 + ev)
    for k, (i, a) in enumerate(cont):
        ws = widths(a)
        y0, y1 = diff_span(pol, min(ws) if step(a) else max(ws))
        x = snap(x0 + a[2])
        out["contacts"].append((x, a[1], contact_column(c, x, y0, y1)))
    return out


def m1_via(c, x, y):
    """mcon at x, y with its met1 landing (li1 must already cover it)."""
    c.cut("mcon", x, y)
    h, e, e1 = r("mcon.size") / 2, r("m1.mcon_enc"), r("m1.mcon_enc1")
    return c.box("met1", x - h - e, y - h - e1, x + h + e, y + h + e1)


def join_straps_m1(c, x, sn, sp, net):
    """Join an nmos and a pmos drain strap at column x on met1 (the middle stays free
    for li1 routes)."""
    h = r("mcon.size") / 2
    c.li(*sn, net)
    c.li(*sp, net)
    yn, yp = snap(sn[3] - h), snap(sp[1] + h)
    m1_via(c, x, yn)
    m1_via(c, x, yp)
    m1_wire(c, x, yn, x, yp)


def m1_wire(c, x0, y0, x1, y1):
    h = r("mcon.size") / 2 + r("m1.mcon_enc")
    return c.box("met1", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def m1_line(c, x0, y0, x1, y1):
    """A bare met1 wire of minimum width (no cut under it)."""
    h = r("m1.width") / 2
    return c.box("met1", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def m2_tracks(top):
    """met2 tracks for joins inside a cell: the pad track itself and those above it,
    one track pitch apart, up to centre `top`."""
    tp = r("track.pitch")
    out, y = [], track_clear_of_rail()
    for _ in range(2 * r("tracks") + 1):         # a count, not a condition, ends the search
        if y > top + 1e-9:
            return out
        out.append(y)
        y = snap(y + tp)
    raise VukkaError(f"met2 tracks up to y = {top:.3f}: more than {2 * r('tracks')} pitches")


def m2_join(c, xs, y0, yt, on_m1=()):
    """Join li1 points (x, y0) on met2 track yt: mcon and a met1 stub up from each, a via
    at the top, and one met2 wire across (via landings long along it). on_m1: columns x
    whose met1 already crosses the track (a via and its landings only)."""
    hv = r("via.size") / 2
    for x in list(xs) + list(on_m1):
        if x not in on_m1:
            m1_via(c, x, y0)
            if abs(yt - y0) > 1e-9:
                m1_wire(c, x, y0, x, yt)
        c.cut("via", x, yt)
        e, e1 = r("m1.via_enc"), r("m1.via_enc1")
        c.box("met1", x - hv - e, yt - hv - e1, x + hv + e, yt + hv + e1)
        e, e1 = r("m2.via_enc"), r("m2.via_enc1")
        c.box("met2", x - hv - e1, yt - hv - e, x + hv + e1, yt + hv + e)
    h, xs = r("m2.width") / 2, list(xs) + list(on_m1)
    c.box("met2", min(xs) - hv - r("m2.via_enc1"), yt - h, max(xs) + hv + r("m2.via_enc1"), yt + h)
