"""Dense single-rail domino rows.

One frame for every single-rail domino cell: the output inverter on the left, one rail
column shared by the inverter and the gate (VGND in the nmos row, VPWR in the pmos row),
the clocked pair (footer under precharge) beside it, the pull-down network to the
right, and the keeper in the pmos row over the pull-down:

    pmos  [VPWR | DYN |] Y | DYN | VPWR | CLK | DYN | keeper(Y, long) | VPWR
    nmos  [VGND | DYN |] Y | DYN | VGND | CLK | pull-down ...... | DYN

A family builder gives only the pull-down as an ordered list of items (gates with
where their pad goes, contacts with what their strap does) and the device sizes; the
positions come from the rules: each item is placed as close to the previous one as the
rule table lets its poly, pads and li1 be beside everything placed before it.
Wiring:
- DYN: its contacts' straps reach the upper channel, where one li1 run joins them to
  the inverter's gate pad.
- CLK: footer and precharge gates are one straight poly; the pad sits on it in the
  lower channel.
- Inputs: a pad under the nmos (the first track a router reaches) or in the lower
  channel; an input with two gates has one pad and a poly bar under the pads.
- Y: the inverter's drain straps join on met1, which runs over the pmos to the
  keeper's gate pad above the keeper; the pin is the nmos strap, carried down to the
  pad track.
- Inner nodes with two contacts (an OR's footer node) join on met1 over the nmos.
Every pin is a li1 box holding an mcon square on a site/track crossing that a router's
met1 landing can reach; the cell is as wide as its devices and the abutment spacing
need, with the left margin chosen so that every pin reaches such a crossing.
"""
from .draw import (Cell, devrow, wire_rails, poly_pad, strap_to, m1_via, m1_wire, join_straps_m1,
                   track_clear_of_rail)
from .rules import r, snap

KEEPER_L = 1.0
STEP = 0.005            # the placement grid (the manufacturing grid)
MAX_STEPS = 400         # a count, not a distance condition, ends each item's search


# ---- distances from the rule table ------------------------------------------------------
def _cg(L=None):
    """Contact centre to the centre of a gate of length L beside it (licon.11)."""
    L = r("poly.width") if L is None else L
    return snap(r("licon.size") / 2 + r("licon.gate_space") + L / 2)


def _cg_wide(L=None):
    """... when the contact's column is wider than the gate's diffusion: the gate's
    endcap keeps poly.4 from the wider diffusion."""
    L = r("poly.width") if L is None else L
    return snap(r("licon.size") / 2 + r("licon.diff_enc") + r("poly.space_diff") + L / 2)


def _pad_half():
    """Half width (x) and half height (y) of a poly pad, and of its li1 pad."""
    s = r("licon.size") / 2
    return s + r("licon.poly_enc1"), s + r("licon.poly_enc"), s + r("li.enc1"), s


def _strap_span(pol, w):
    """(y0, y1) of the li1 strap of a contact column on a diffusion of width w."""
    from .draw import diff_span
    y0, y1 = diff_span(pol, w)
    s, sp, enc = r("licon.size"), r("licon.space"), r("licon.diff_enc1")
    clear = r("rail.li_width") / 2 + r("li.space") + r("li.enc1") - enc
    y0, y1 = max(y0, clear), min(y1, r("height") - clear)
    n = int((y1 - y0 - 2 * enc - s) // (s + sp) + 1 + 1e-9)
    span = n * s + (n - 1) * sp
    yb = snap((y0 + y1 - span) / 2)
    return snap(yb - r("li.enc1")), snap(yb + span + r("li.enc1"))


def _gap(a, b):
    """Manhattan gap between boxes (negative: they overlap)."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


SPACE = {"poly": "poly.space", "li": "li.space"}


class _Shapes:
    """Shapes placed so far, by layer: (net, box)."""

    def __init__(self):
        self.by = {k: [] for k in SPACE}

    def clear_of(self, shapes):
        """poly keeps poly.2 from any other item's poly, of its own net too (a notch
        between two pieces of one net that are joined elsewhere is a spacing error), unless
        they touch; li1 keeps li.3 from other nets."""
        for lay, net, b in shapes:
            for n2, b2 in self.by[lay]:
                g = _gap(b, b2)
                if g < r(SPACE[lay]) - 1e-9 and (n2 != net or (lay == "poly" and g > 1e-9)):
                    return False
        return True

    def add(self, shapes):
        for lay, net, b in shapes:
            self.by[lay].append((net, b))


def first_clear(shapes, shapes_at, x):
    """(x', shapes_at(x')) for the first x' = x, x + STEP, ... at which the shapes keep
    clear of those placed (at most MAX_STEPS steps: a count), else None."""
    for _ in range(MAX_STEPS):
        sh = shapes_at(x)
        if shapes.clear_of(sh):
            return x, sh
        x = snap(x + STEP)
    return None


# ---- the pull-down items ----------------------------------------------------------------
def gate(net, pad="below"):
    """An nmos gate of the pull-down; pad: "below" (under the nmos), "above" (lower
    channel), "clk" (the footer: straight up to the precharge gate), "bar" (no pad: its
    line runs down to a poly bar under the pads that joins it to the input's gate with
    a pad below)."""
    return ("g", net, pad)


def contact(net, strap="none"):
    """A contact column; strap "up": to the upper channel (DYN), "none": inner node."""
    return ("c", net, strap)


def junction():
    """Uncontacted diffusion between two series gates."""
    return ("x",)


def clocked_offsets(first_w, w_pre, w_inv_n, w_inv_p):
    """(g_clk, g_inv): from a rail column shared by an output inverter (left) and a
    clocked pair, footer under precharge (right), to the clocked gates and to the
    inverter's gates. first_w: the nmos gate beside the column (the footer, or a
    footless cell's first input). A narrower gate than the column keeps poly.4 from it;
    the CLK pad (lower channel) and the inverter's pad (upper channel) side by side keep
    poly.2; the lvt footer and the inverter's nfet keep the Vt markers' spacing."""
    g_clk = max(_cg_wide() if max(w_inv_n, first_w) > first_w + 1e-9 else _cg(),
                _cg_wide() if max(w_inv_p, w_pre) > w_pre + 1e-9 else _cg())
    g_inv = max(_cg_wide() if max(w_inv_n, first_w) > w_inv_n + 1e-9 else _cg(),
                _cg_wide() if max(w_inv_p, w_pre) > w_inv_p + 1e-9 else _cg())
    ph = _pad_half()[0]
    need = max(2 * ph + r("poly.space"), r("poly.width") + r("vt.fet_space"), r("poly.width") + r("vt.sd_space"))
    if g_clk + g_inv < need - 1e-9:
        g_clk = snap(need - g_inv)
    return snap(g_clk), snap(g_inv)


class Frame:
    """Positions (x relative to the shared rail column) of one single-rail cell."""

    def __init__(self, pull, footed, w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p, w_foot=None):
        self.pull, self.footed = pull, footed
        self.w_eval, self.w_pre, self.w_keep = w_eval, w_pre, w_keep
        self.w_foot = w_foot or w_eval
        self.n_inv, self.w_inv_n, self.w_inv_p = n_inv, w_inv_n, w_inv_p
        L0 = r("poly.width")
        self.ya, self.lo, self.hi = track_clear_of_rail(), r("chan.low"), r("chan.high")
        self.nb = snap(r("ndiff.top") - max(w_eval, self.w_foot))        # lowest nmos diffusion edge
        ph, pv, lh, lv = _pad_half()
        if self.ya + lv + r("licon.poly_diff") > self.nb + 1e-9:
            raise ValueError(f"nmos width {max(w_eval, self.w_foot)} leaves no pad track under the nmos (licon.14)")
        self.g_clk, self.g_inv = clocked_offsets(self.w_foot if footed else w_eval, w_pre, w_inv_n, w_inv_p)
        cg = _cg()
        # the inverter, leftwards: Y, and for two fingers a second gate and a rail column
        self.x_y = snap(-self.g_inv - cg)
        self.inv_gates = [-self.g_inv] + ([snap(self.x_y - cg)] if n_inv == 2 else [])
        if n_inv not in (1, 2):
            raise ValueError("the dense frame draws inverters of one or two fingers")
        self.x_left = snap(self.x_y - 2 * cg) if n_inv == 2 else self.x_y
        # the pmos row rightwards: precharge, DYN, keeper, VPWR
        self.x_dp = snap(self.g_clk + (_cg_wide() if w_keep > w_pre + 1e-9 else cg))
        kh = KEEPER_L / 2
        d_k = max(r("licon.size") / 2 + r("licon.gate_space") + kh,
                  (r("licon.size") / 2 + r("licon.diff_enc") + r("poly.space_diff") + kh) if w_pre > w_keep + 1e-9 else 0,
                  -cg + L0 / 2 + r("vt.fet_space") + kh)
        self.x_k = snap(self.x_dp + d_k)
        self.x_vk = snap(self.x_k + kh + r("licon.size") / 2 + r("licon.gate_space"))
        self._keeper_above()
        self.place()

    def _keeper_above(self):
        """Where the pmos row leaves room above the inverter and the precharge device
        (a drive-2 inverter), the keeper goes there instead, on a diffusion strip of its
        own: VPWR (on the rail column's strap) | keeper | DYN, its gate pad below the strip.
        Sets self.above (None: the keeper stays in the row) and the strip's x and y."""
        self.above = None
        kh = KEEPER_L / 2
        low = max(self.w_inv_p, self.w_pre)
        y0 = snap(r("pdiff.bottom") + low + r("diff.space"))
        # its hvtp keeps half vt.space from the top edge, so that a mirrored row's marker
        # is vt.space away whatever cell lies there at whatever site (a marker carried to
        # the edge meets another's end at any site offset: no spacing works for all)
        if y0 + self.w_keep > r("pdiff.top") + 1e-9 or \
                y0 + self.w_keep + r("vt.enc_gate") > r("height") - r("vt.space") / 2 + 1e-9:
            return
        ck = r("licon.size") / 2 + r("licon.gate_space") + kh
        x_k = ck                                  # VPWR_k on the rail column
        # the hvt gate keeps vt.fet_space from the unmarked gates under it, across x
        # where the strip is not that far above them
        L0, ec, ps = r("poly.width"), r("poly.endcap"), r("poly.space")
        ph, pv = _pad_half()[:2]
        hs = r("licon.size") / 2
        yp = snap(y0 - r("licon.poly_pdiff") - hs)                     # the gate pad's centre
        gates = [(g, self.w_inv_p) for g in self.inv_gates] + [(self.g_clk, self.w_pre)]
        for xg, w in gates:
            top = r("pdiff.bottom") + w
            if y0 - top < r("vt.fet_space") - 1e-9:
                x_k = max(x_k, xg + L0 / 2 + r("vt.fet_space") + kh)
            # the long gate and its pad keep poly.2 from the endcaps under them
            if y0 - ec - (top + ec) < ps - 1e-9:
                x_k = max(x_k, xg + L0 / 2 + ps + kh)
            if yp - pv - (top + ec) < ps - 1e-9:
                x_k = max(x_k, xg + L0 / 2 + ps + ph)
        # the pad's licon keeps licon.9 from the diffusions under it (rail, DYN columns)
        e = r("licon.size") / 2 + r("licon.diff_enc")
        for xc, w in [(0.0, low), (self.x_dp, self.w_pre)]:
            if yp - hs - (r("pdiff.bottom") + w) < r("licon.poly_pdiff") - 1e-9:
                x_k = max(x_k, xc + e + r("licon.poly_pdiff") + hs)
        x_k = snap(x_k)
        self.above = {"y0": y0, "x_k": x_k, "x_vk": snap(x_k - ck), "x_dk": snap(x_k + ck)}

    # shapes an item puts beside its neighbours, at x
    def _gate_shapes(self, net, pad, x, w):
        L0 = r("poly.width")
        ph, pv, lh, lv = _pad_half()
        ec = r("poly.endcap")
        y0, y1 = snap(r("ndiff.top") - w) - ec, r("ndiff.top") + ec
        out = []
        if pad == "below":
            y0 = self.ya - pv
            out += [("poly", net, (x - ph, self.ya - pv, x + ph, self.ya + pv)),
                    ("li", net, (x - lh, self.ya - lv, x + lh, self.ya + lv))]
        elif pad == "above":
            y1 = self.lo + pv
            out += [("poly", net, (x - ph, self.lo - pv, x + ph, self.lo + pv)),
                    ("li", net, (x - lh, self.lo - lv, x + lh, self.lo + lv))]
        elif pad == "clk":
            y1 = r("pdiff.bottom")
        elif pad == "bar":
            y0 = snap(self.ya - pv - r("poly.space") - L0)
        out.append(("poly", net, (x - L0 / 2, y0, x + L0 / 2, y1)))
        return out

    def _contact_shapes(self, net, strap, x, w):
        h = r("li.width") / 2
        s0, s1 = _strap_span("n", w)
        if strap == "up":
            s1 = self.hi + h
        return [("li", net, (x - h, s0, x + h, s1))]

    def _fixed(self):
        """Shapes left of the pull-down and in the channels: the inverter's pad, the
        CLK pad, the DYN run and the pmos DYN strap (the run's extent is not known
        yet: it is checked as a strap, the run itself only lies over channel pads)."""
        ph, pv, lh, lv = _pad_half()
        h = r("li.width") / 2
        gi, gc = self.inv_gates[0], self.g_clk
        out = [("poly", "DYN", (gi - ph, self.hi - pv, gi + ph, self.hi + pv)),
               ("li", "DYN", (gi - lh, self.hi - lv, gi + lh, self.hi + lv)),
               ("poly", "CLK", (gc - ph, self.lo - pv, gc + ph, self.lo + pv)),
               ("li", "CLK", (gc - lh, self.lo - lv, gc + lh, self.lo + lv)),
               ("poly", "CLK", (gc - r("poly.width") / 2, self.lo, gc + r("poly.width") / 2, r("pdiff.bottom"))),
               ("li", "DYN", (self.x_dp - h, self.hi - h, self.x_dp + h, r("pdiff.bottom")))]
        return out

    def place(self):
        """x of every pull-down item, left to right from the footer (or the rail)."""
        shapes = _Shapes()
        shapes.add(self._fixed())
        cg, L0 = _cg(), r("poly.width")
        series = snap(L0 + r("poly.space"))
        self.items = []
        gw = lambda it: self.w_foot if it[2] == "clk" else self.w_eval
        real = [it for it in self.pull if it[0] != "x"]

        def col(k):
            """A contact's column: as wide as the wider gate beside it."""
            near = [real[j] for j in (k - 1, k + 1) if 0 <= j < len(real) and real[j][0] == "g"]
            return max(gw(g) for g in near)
        prev, x_prev, k = ("c", "VGND", "rail"), 0.0, -1
        for it in self.pull:
            if it[0] == "x":
                self.items.append((it, None))
                continue
            k += 1
            w = gw(it) if it[0] == "g" else col(k)
            if it[0] == "g":
                if prev[0] == "c":
                    d = self.g_clk if prev[2] == "rail" else (_cg_wide() if col(k - 1) > w + 1e-9 else cg)
                else:
                    d = series
            else:
                d = _cg_wide() if w > gw(prev) + 1e-9 else cg
            x = snap(x_prev + d)
            at = (lambda x: self._gate_shapes(it[1], it[2], x, w)) if it[0] == "g" else \
                (lambda x: self._contact_shapes(it[1], it[2], x, w))
            if it[0] == "g" and it[2] == "clk":
                if abs(x - self.g_clk) > 1e-9:
                    raise ValueError("the footer sits first, under the precharge gate")
                sh = at(x)                   # the footer's place is fixed: under the precharge gate
            else:
                got = first_clear(shapes, at, x)
                if got is None:
                    raise ValueError(f"no room for {it} within {MAX_STEPS} steps")
                x, sh = got
            shapes.add(sh)
            self.items.append((it, x))
            prev, x_prev = it, x
        # the narrower of keeper in the row and keeper above (when there is room)
        inrow = max(x_prev, self.x_vk)
        if self.above is not None and max(x_prev, self.x_dp, self.above["x_dk"]) < inrow - 1e-9:
            self.x_right = max(x_prev, self.x_dp, self.above["x_dk"])
        else:
            self.above = None
            self.x_right = inrow


def _keeper_strip(c, f, X):
    """The keeper on its own pmos strip above the row (Frame._keeper_above): diffusion,
    its two contact columns, the long gate and its hvtp marker. Returns its contacts as
    devrow does."""
    from .draw import contact_column
    a = f.above
    y0, y1 = a["y0"], snap(a["y0"] + f.w_keep)
    e = r("licon.size") / 2 + r("licon.diff_enc")
    xv, xk, xd = (snap(X + a[k]) for k in ("x_vk", "x_k", "x_dk"))
    c.box("diff", xv - e, y0, xd + e, y1)
    kh, ec, ev = KEEPER_L / 2, r("poly.endcap"), r("vt.enc_gate")
    c.box("poly", xk - kh, y0 - ec, xk + kh, y1 + ec)
    c.box("hvtp", xk - kh - ev, y0 - ev, xk + kh + ev, y1 + ev)
    c.devices.append(("pfet_hvt", f.w_keep, KEEPER_L))
    return [(xv, "VPWR", contact_column(c, xv, y0, y1)), (xd, "DYN", contact_column(c, xd, y0, y1))]


def _reach(c, box, net, m1_obs, edge, shift=0.0):
    """Extend a pin's li1 box along x to hold an mcon square on a site/track crossing
    whose met1 landing clears the rails and every met1 of the cell; None if no
    crossing is reachable without coming within li.space of another net's li1.
    shift: the cell's shapes as drawn will move right by it (the crossings, and the
    cell's edges, lie that much further left of them)."""
    hs = r("mcon.size") / 2
    lo_t = track_clear_of_rail()
    hi_t = r("height") - lo_t
    lx, ly = hs + r("m1.mcon_enc"), hs + r("m1.mcon_enc1")
    best = None
    for j in range(r("tracks") + 1):
        t = snap(r("pin.y0") + j * r("track.pitch"))
        if not (lo_t - 1e-9 <= t <= hi_t + 1e-9 and box[1] <= t - hs + 1e-9 and t + hs <= box[3] + 1e-9):
            continue
        for k in range(c.sites):
            s = snap(r("pin.x0") + k * r("site.width") - shift)
            ext = (min(box[0], s - hs), box[1], max(box[2], s + hs), box[3])
            if ext[0] < edge - shift - 1e-9 or ext[2] > c.W - edge - shift + 1e-9:
                continue
            if any(n2 != net and _gap(ext, b2) < r("li.space") - 1e-9 for n2, b2 in c._li):
                continue
            land = (s - lx, t - ly, s + lx, t + ly)
            # the LEF makes every in-cell met1 an obstruction, whatever its net
            if any(_gap(land, b2) < r("m1.space") - 1e-9 for _, b2 in m1_obs):
                continue
            cost = (ext[2] - ext[0]) - (box[2] - box[0])
            if best is None or cost < best[0]:
                best = (cost, ext)
    return best[1] if best else None


def build(name, pull, footed, w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p, w_foot=None):
    """A dense single-rail domino cell (see the module's docstring)."""
    f = Frame(pull, footed, w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p, w_foot)
    diff_edge = snap(r("licon.size") / 2 + r("licon.diff_enc") + r("diff.space") / 2)
    span = f.x_right - f.x_left + 2 * diff_edge
    sites = int(span / r("site.width") - 1e-9) + 1
    for _ in range(3):                       # a count: a site more when no margin suits
        room = snap(sites * r("site.width") - span)
        for k in range(int(room / STEP + 1e-9) + 1):
            m = snap(diff_edge + k * STEP)
            c = _draw(name, f, sites, snap(m - f.x_left))
            if c is not None:
                return c
        sites += 1
    raise ValueError(f"{name}: no left margin lets every pin reach a site/track crossing")


def _draw(name, f, sites, X):
    """Draw the frame with the rail column at x = X; None if a pin cannot reach the grid."""
    c = Cell(name, sites)
    c.frame()
    L0 = r("poly.width")
    # the inverter's items, left to right
    xs_inv = sorted(f.inv_gates)
    if f.n_inv == 1:
        inv_n = [("c", "Y", f.x_y), ("g", "DYN", xs_inv[0], f.w_inv_n, L0, "nfet")]
        inv_p = [("c", "Y", f.x_y), ("g", "DYN", xs_inv[0], f.w_inv_p, L0, "pfet")]
    else:
        inv_n = [("c", "VGND", f.x_left), ("g", "DYN", xs_inv[0], f.w_inv_n, L0, "nfet"), ("c", "Y", f.x_y),
                 ("g", "DYN", xs_inv[1], f.w_inv_n, L0, "nfet")]
        inv_p = [("c", "VPWR", f.x_left), ("g", "DYN", xs_inv[0], f.w_inv_p, L0, "pfet"), ("c", "Y", f.x_y),
                 ("g", "DYN", xs_inv[1], f.w_inv_p, L0, "pfet")]
    n_items = inv_n + [("c", "VGND", 0.0)]
    for it, x in f.items:
        if it[0] == "x":
            continue
        if it[0] == "c":
            n_items.append(("c", it[1], x))
        else:
            w = f.w_foot if it[2] == "clk" else f.w_eval
            n_items.append(("g", it[1], x, w, L0, "nfet_lvt"))
    if n_items[-1][0] != "c":
        raise ValueError("the pull-down ends with a contact")
    p_items = inv_p + [("c", "VPWR", 0.0), ("g", "CLK", f.g_clk, f.w_pre, L0, "pfet"), ("c", "DYN", f.x_dp)]
    if f.above is None:
        p_items += [("g", "Y", f.x_k, f.w_keep, KEEPER_L, "pfet_hvt"), ("c", "VPWR", f.x_vk)]
    nrow = devrow(c, "n", X, n_items)
    prow = devrow(c, "p", X, p_items)
    if f.above is not None:
        prow["contacts"] += _keeper_strip(c, f, X)
    wire_rails(c, nrow)
    wire_rails(c, prow)
    for x, net, st in nrow["contacts"] + prow["contacts"]:
        c.li(*st, net)                       # every contact's strap (licon under li1)
    lo, hi, ya = f.lo, f.hi, f.ya
    m1 = []                                  # (net, box) of met1 drawn here
    # inverter: its gates straight through the middle, one pad (and a bar for two)
    gi = [g for g in nrow["gates"] if g[1] == "DYN"]
    gp = {round(g[0], 3): g for g in prow["gates"] if g[1] == "DYN"}
    for g in gi:
        c.box("poly", g[0] - L0 / 2, g[3][1], g[0] + L0 / 2, gp[round(g[0], 3)][3][0])
    xi = snap(X + f.inv_gates[0])
    if len(gi) > 1:              # the bar as tall as the pad: no notch beside it
        pv = _pad_half()[1]
        c.box("poly", min(g[0] for g in gi) - L0 / 2, hi - pv, max(g[0] for g in gi), hi + pv)
    poly_pad(c, xi, hi, "DYN")
    # DYN: the straps reach the upper channel, one li1 run joins them to the pad
    dyn = [(x, s) for x, net, s in nrow["contacts"] + prow["contacts"] if net == "DYN"]
    for x, s in dyn:
        strap_to(c, s, hi, "DYN")
    c.li_wire(xi, hi, max(x for x, _ in dyn), hi, "DYN")
    c.text("li1.label", "DYN", snap((xi + max(x for x, _ in dyn)) / 2), hi)   # names the node for the benches
    # CLK: footer and precharge gate as one poly (a footless cell's precharge gate comes
    # down to the pad), the pad in the lower channel
    xc = snap(X + f.g_clk)
    pg = [g for g in prow["gates"] if g[1] == "CLK"][0]
    ng = [g for g in nrow["gates"] if g[1] == "CLK"]
    c.poly_wire(xc, ng[0][3][1] if ng else lo, xc, pg[3][0])
    pins = {"CLK": [poly_pad(c, xc, lo, "CLK")]}
    # inputs
    placed = [(it, x) for it, x in f.items if it[0] == "g" and it[2] != "clk"]
    ng_at = {round(g[0], 3): g for g in nrow["gates"]}
    for it, x in placed:
        g = ng_at[round(X + x, 3)]
        if it[2] == "below":
            c.poly_wire(g[0], g[3][0], g[0], ya)
            pins.setdefault(it[1], []).append(poly_pad(c, g[0], ya, it[1]))
        elif it[2] == "above":
            c.poly_wire(g[0], g[3][1], g[0], lo)
            pins.setdefault(it[1], []).append(poly_pad(c, g[0], lo, it[1]))
    # inner nodes with several contacts join on met1 over the nmos
    cont = {}
    for x, net, s in nrow["contacts"]:
        if net not in ("VGND", "Y", "DYN"):
            cont.setdefault(net, []).append((x, s))
    hs = r("mcon.size") / 2
    land = 2 * (hs + r("m1.mcon_enc1")) + r("m1.space")          # one join's met1 above the next
    for k, (net, cs) in enumerate((n, v) for n, v in sorted(cont.items()) if len(v) > 1):
        yj = snap(min(s[3] for _, s in cs) - hs - k * land)
        if yj < max(s[1] for _, s in cs) + hs - 1e-9:
            raise ValueError(f"no room on the nmos straps for a met1 join of {net}")
        for x, s in cs:
            m1.append((net, m1_via(c, x, yj)))
        m1.append((net, m1_wire(c, cs[0][0], yj, cs[-1][0], yj)))
    # Y: drain straps on met1, up the Y column and over the pmos to the keeper's pad
    yn = [s for x, net, s in nrow["contacts"] if net == "Y"][0]
    yp = [s for x, net, s in prow["contacts"] if net == "Y"][0]
    xy = snap(X + f.x_y)
    join_straps_m1(c, xy, yn, yp, "Y")
    hs = r("mcon.size") / 2
    ph = _pad_half()[0]
    if f.above is None:          # the pad above the keeper, in the row
        yk = snap(r("pdiff.bottom") + f.w_keep + r("licon.poly_pdiff") + hs)
        kg = [g for g in prow["gates"] if g[1] == "Y"][0]
        c.box("poly", kg[0] - ph, kg[3][1], kg[0] + ph, yk)      # as wide as the pad: no notch under it
    else:                        # the pad under the keeper's strip
        yk = snap(f.above["y0"] - r("licon.poly_pdiff") - hs)
        kg = (snap(X + f.above["x_k"]),)
        c.box("poly", kg[0] - ph, yk, kg[0] + ph, f.above["y0"] - r("poly.endcap"))
    poly_pad(c, kg[0], yk, "Y")
    m1.append(("Y", m1_via(c, kg[0], yk)))
    if yp[3] < yk + hs - 1e-9:
        c.li(yp[0], yp[1], yp[2], snap(yk + hs + r("li.enc1")), "Y")
    m1.append(("Y", m1_via(c, xy, yk)))
    m1.append(("Y", m1_wire(c, xy, snap(yp[1] + hs), xy, yk)))
    m1.append(("Y", m1_wire(c, xy, yk, kg[0], yk)))
    m1.append(("Y", m1_wire(c, xy, snap(yn[3] - hs), xy, snap(yp[1] + hs))))
    # the pin: the nmos drain strap carried down to the pad track under the inverter,
    # where no met1 of the cell is (the pmos strap is covered by the Y run)
    pins["Y"] = [c.li(yn[0], snap(ya - r("li.width") / 2), yn[2], yn[3], "Y")]
    # an input with a gate without a pad ("bar") joins its gates on a poly bar under the
    # pads; bars of different inputs keep poly.2
    ybar = snap(ya - _pad_half()[1] - r("poly.space") - L0 / 2)
    bars = {}
    for it, x in f.items:
        if it[0] == "g" and it[2] in ("bar", "below") and any(j[0] == "g" and j[1] == it[1] and j[2] == "bar"
                                                            for j, _ in f.items):
            bars.setdefault(it[1], []).append(snap(X + x))
    spans = sorted((min(xs), max(xs), net) for net, xs in bars.items())
    for (a0, a1, n0), (b0, b1, n1) in zip(spans, spans[1:]):
        if b0 - a1 < L0 + r("poly.space") - 1e-9:
            raise ValueError(f"the poly bars of {n0} and {n1} come within poly.2")
    for net, xs in bars.items():
        for x in xs:
            g = ng_at[round(x, 3)]
            c.poly_wire(x, g[3][0], x, ybar)
        c.poly_wire(min(xs), ybar, max(xs), ybar)
    # npc over pads, and Vt markers over gates with a contact between them: shapes
    # closer than their spacing rule become one
    _close(c, "npc", "npc.space")
    _close(c, "lvtn", "vt.space")
    _close(c, "hvtp", "vt.space")
    # pins: each reaches a grid crossing on li1
    edge = r("li.space") / 2
    for net, boxes in pins.items():
        ok = False
        for i, b in enumerate(boxes):
            ext = _reach(c, b, net, m1, edge)
            if ext is not None:
                if ext != b:
                    c.li(*ext, net)
                boxes[i] = ext
                ok = True
                break
        if not ok:
            return None
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c


def _close(c, lname, rule):
    """Shapes of a layer closer than their spacing rule become one: the box around both
    (npc over pads in a channel or under the nmos, clear of every diffusion contact; a
    Vt marker over gates of one kind in one row)."""
    import klayout.db as kdb
    from .rules import layer, DBU
    li = c.layout.layer(*layer(lname))
    boxes = [p.bbox() for p in kdb.Region(c.top.shapes(li)).merged().each()]
    gap = int(round(r(rule) / DBU))
    for _ in range(len(boxes)):              # each merge removes a box: a count bounds it
        pair = next(((i, j) for i in range(len(boxes)) for j in range(i + 1, len(boxes))
                     if boxes[i].enlarged(gap - 1, gap - 1).overlaps(boxes[j])), None)
        if pair is None:
            break
        i, j = pair
        boxes[i] = boxes[i] + boxes[j]
        del boxes[j]
    c.top.shapes(li).clear()
    for b in boxes:
        c.top.shapes(li).insert(b)
