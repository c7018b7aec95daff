"""Dual-rail domino (DCVS) cells on one shared pull-down tree.

A cell script gives the tree as branches, (upper node, gate, lower node) each, a branch
into the footer ending at FOOT, and the two rails it discharges; this module finds how
to lay the tree out as few unbroken diffusion strips as it can, places and wires it:

    pmos  Y_a | inv_a | VPWR | CLK | DYN_a | keeper_a | VPWR | keeper_b | DYN_b | CLK | VPWR | inv_b | Y_b
    nmos  Y_a | inv_a | VGND | CLK | F1 | tree strips ........................ F2 | CLK | VGND | inv_b | Y_b

The two branches into the footer get a footer each (split footers), each sharing its
VGND contact with a rail's output inverter, the precharge device over it; the keepers
(long pfet_01v8_hvt) sit together between the precharge devices. Between the footers
the tree's strips follow one another: the first starts at F1, the last ends at F2.
Wiring:
- DYN_a: the nmos contact of DYN_a nearest the a side and the precharge drain reach the
  upper channel, where one li1 run joins them to inverter a's gate pad (b mirrored);
  any other nmos contact of a rail, and every internal node with two contacts, joins on
  met1 over the nmos, one level per overlapping join.
- CLK: footer and precharge gates are straight poly lines; a poly bar above the pmos
  joins the two, with the pad on a track.
- Inputs: each gate's pad under the nmos or in the lower channel; an input with several
  gates joins them on li1 under the nmos where nothing lies between, else on met2.
- Y: the inverter's drains join on met1, which runs over the pmos to the keeper's gate
  pad; the pin is the nmos drain strap carried down to the pad track.
No tap inside: the row's tap cells keep every diffusion within latch-up reach.
"""
import functools
import itertools

from .draw import Cell, devrow, wire_rails, poly_pad, strap_to, m1_via, m1_wire, join_straps_m1, track_clear_of_rail
from .dense import (_cg, _cg_wide, _pad_half, _strap_span, _gap, _Shapes, _reach, _close, clocked_offsets,
                    first_clear, KEEPER_L, STEP, MAX_STEPS)
from .rules import r, snap

FOOT = "FOOT"
MAX_ARRANGEMENTS = 4000     # trails enumerated (a count bounds the search)
PLACED = 800                # arrangements placed, best estimate first
TRIED = 24                  # placements drawn, narrowest first
BEYOND = 60                 # arrangements placed past the first that places


def branch(upper, gate, lower):
    """One nfet_01v8_lvt of the tree: channel between two nodes, gated by an input."""
    return (upper, gate, lower)


# ---- arrangement: the tree as strips of diffusion -----------------------------------------
def _trails_from(edges, start, used, limit):
    """Every trail (node, gate, node, ...) from start over unused edges, longest first
    within each branch of the search; at most `limit`."""
    out = []

    def walk(node, path, used):
        if len(out) >= limit:
            return
        ext = False
        for k, (a, g, b) in enumerate(edges):
            if k in used or node not in (a, b):
                continue
            nxt = b if node == a else a
            ext = True
            walk(nxt, path + [(g, k), nxt], used | {k})
        if len(path) > 1:
            out.append((path, used))
    walk(start, [start], used)
    return out


def _decompose(edges, used, limit):
    """Ways to cover the unused edges with maximal trails (each from an odd node while
    there is one); at most `limit` ways."""
    left = [k for k in range(len(edges)) if k not in used]
    if not left:
        return [[]]
    deg = {}
    for k in left:
        for n in (edges[k][0], edges[k][2]):
            deg[n] = deg.get(n, 0) + 1
    odd = sorted(n for n, d in deg.items() if d % 2)
    starts = odd[:1] if odd else sorted(deg)[:1]
    out = []
    for s in starts:
        for path, u in _trails_from(edges, s, used, limit):
            end = path[-1]
            if any(k not in u and end in (edges[k][0], edges[k][2]) for k in left):
                continue                      # maximal trails only: each runs until stuck
            for rest in _decompose(edges, u, limit):
                out.append([path] + rest)
                if len(out) >= limit:
                    return out
    return out


def arrangements(tree):
    """Candidate orders of the tree between the footers: lists of strips, each a list
    [node, (gate, k), node, ...]; the first starts at F1, the last ends at F2."""
    feet = [i for i, b in enumerate(tree) if b[2] == FOOT]
    if len(feet) != 2:
        raise ValueError(f"a DCVS tree has two branches into the footer (split footers), not {len(feet)}")
    edges = [(a, g, ("F1" if i == feet[0] else "F2") if b == FOOT else b) for i, (a, g, b) in enumerate(tree)]
    out = []
    for lp, lu in _trails_from(edges, "F1", frozenset(), MAX_ARRANGEMENTS):
        if "F2" in lp[2::2]:
            if len(lu) == len(edges) and lp[-1] == "F2":
                out.append([lp])
            continue
        for rp, ru in _trails_from(edges, "F2", lu, MAX_ARRANGEMENTS):
            rp = _reverse(rp)
            for mid in _decompose(edges, ru, 50):
                for order in itertools.permutations(mid):
                    for flips in itertools.product((False, True), repeat=len(order)):
                        out.append([lp] + [_reverse(m) if f else m for m, f in zip(order, flips)] + [rp])
                        if len(out) >= MAX_ARRANGEMENTS:
                            return edges, out
    return edges, out


def _reverse(path):
    return list(reversed(path))


# ---- the frame ------------------------------------------------------------------------------
class Frame:
    """Positions of one DCVS cell (x from the a side's rail column, VGND under VPWR)."""

    def __init__(self, strips, rails, w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p, sides=None, inner=()):
        self.strips, self.rails = strips, rails            # rails: ((dyn_a, y_a), (dyn_b, y_b))
        # tree nodes precharged by a pmos of their own (charge sharing): (node, w), at most
        # one beside each keeper
        self.inner = tuple(inner)
        if len(self.inner) > 2:
            raise ValueError("the DCVS frame precharges at most two tree nodes")
        self.sides = sides or {}                           # input -> "below" | "above" (else the nearer)
        self.w_eval, self.w_pre, self.w_keep = w_eval, w_pre, w_keep
        self.w_inv_n, self.w_inv_p = w_inv_n, w_inv_p
        if n_inv != 1:
            raise ValueError("the DCVS frame draws one-finger output inverters")
        self.ya, self.lo, self.hi = track_clear_of_rail(), r("chan.low"), r("chan.high")
        ph, pv, lh, lv = _pad_half()
        if self.ya + lv + r("licon.poly_diff") > snap(r("ndiff.top") - w_eval) + 1e-9:
            raise ValueError(f"nmos width {w_eval} leaves no pad track under the nmos (licon.14)")
        self.g_clk, self.g_inv = clocked_offsets(w_eval, w_pre, w_inv_n, w_inv_p)
        # the pmos between the precharge gates: DYN | keeper | VPWR | keeper | DYN
        kh, L0, cg = KEEPER_L / 2, r("poly.width"), _cg()
        d_dyn = _cg_wide() if w_keep > w_pre + 1e-9 else cg
        k_from_dyn = _cg_wide(KEEPER_L) if w_pre > w_keep + 1e-9 else _cg(KEEPER_L)
        self.k_off = snap(max(d_dyn + k_from_dyn, L0 / 2 + r("vt.fet_space") + kh))   # CLK gate to keeper
        self.d_dyn = snap(d_dyn)
        self.p_span = snap(2 * (self.k_off + _cg(KEEPER_L)))                          # CLK1 to CLK2
        # an inner precharge device shares the keeper's VPWR contact: keeper | VPWR | CLK |
        # node (its unmarked gate vt.fet_space from the keeper's); two keep a break apart
        self.i_off = snap(max(_cg(KEEPER_L) + cg, L0 / 2 + r("vt.fet_space") + kh))    # keeper to its CLK gate
        if self.inner:
            gap = 2 * (r("licon.size") / 2 + r("licon.diff_enc")) + r("diff.space")
            self.p_span = snap(2 * (self.k_off + self.i_off + cg) + gap)
        self.contacts = self._contacts()
        self.place()

    def _contacts(self):
        """Strip nodes that take a contact: a strip's ends (but the footer nodes), a rail,
        and a node met more than once; any other node is uncontacted diffusion between two
        series gates."""
        seen = {}
        for s in self.strips:
            for i in range(0, len(s), 2):
                seen[s[i]] = seen.get(s[i], 0) + 1
        need = set()
        for si, s in enumerate(self.strips):
            for i in range(0, len(s), 2):
                n = s[i]
                if n in ("F1", "F2"):
                    continue
                if i in (0, len(s) - 1) or seen[n] > 1 or n.startswith("DYN"):
                    need.add((si, i))
        return need

    def place(self):
        """x of every nmos item between the footers, left to right, each as close to
        the one before as its poly, pads and li1 allow; a rail's contact nearest its
        inverter rises to the upper channel."""
        (dyn_a, _), (dyn_b, _) = self.rails
        order = [(si, i) for si, s in enumerate(self.strips) for i in range(0, len(s), 2) if (si, i) in self.contacts]
        rail_c = {d: [k for k in order if self.strips[k[0]][k[1]] == d] for d in (dyn_a, dyn_b)}
        if not rail_c[dyn_a] or not rail_c[dyn_b]:
            raise ValueError("each rail needs a contact in the tree")
        self.riser = {dyn_a: rail_c[dyn_a][0], dyn_b: rail_c[dyn_b][-1]}
        if order.index(self.riser[dyn_a]) >= order.index(self.riser[dyn_b]):
            raise ValueError("the a rail's riser lies right of the b rail's")
        inputs = {}
        for s in self.strips:
            for i in range(1, len(s), 2):
                inputs.setdefault(s[i][0], []).append(s[i][1])
        self.multi = {g for g, ks in inputs.items() if len(ks) > 1}
        cg, L0 = _cg(), r("poly.width")
        series = snap(L0 + r("poly.space"))
        self.clk1 = self.g_clk
        shapes = _Shapes()
        shapes.add(self._clk_shapes(self.clk1) + self._vgnd_shapes(0.0))
        self.items = []                    # (kind, net, x, extra): "c" contacts, "g" gates, "b" breaks
        x_prev, prev = self.clk1, "g"
        for si, s in enumerate(self.strips):
            if si:
                self.items.append(("b", None, None, None))
                prev = "b"
            for i, it in enumerate(s):
                if i % 2 == 0:
                    node = it
                    if (si, i) not in self.contacts:
                        continue
                    up = self.riser.get(node) == (si, i)
                    if prev == "b":
                        d = snap(2 * (r("licon.size") / 2 + r("licon.diff_enc")) + r("diff.space"))
                        x_prev = self.items[-2][2]
                    else:
                        d = cg
                    got = first_clear(shapes, lambda x: self._contact_shapes(node, up, x), snap(x_prev + d))
                    if got is None:
                        raise ValueError(f"no room for contact {node} within {MAX_STEPS} steps")
                    x, sh = got
                    shapes.add(sh)
                    self.items.append(("c", node, x, up))
                    x_prev, prev = x, "c"
                else:
                    g = it[0]
                    d = cg if prev == "c" else series
                    best = None
                    side = self.sides.get(g)
                    for pad in (side,) if side else ("below", "above"):
                        got = first_clear(shapes, lambda x: self._gate_shapes(g, pad, x), snap(x_prev + d))
                        if got is not None and (best is None or got[0] < best[0] - 1e-9):
                            best = (got[0], pad, got[1])
                    if best is None:
                        raise ValueError(f"no room for gate {g} within {MAX_STEPS} steps")
                    shapes.add(best[2])
                    self.items.append(("g", g, best[0], best[1]))
                    x_prev, prev = best[0], "g"
        # the last strip ends at F2 (a junction): the second footer a series step on,
        # at least the pmos span from the first; slack moves the last strip right when a
        # break lies before it, else it lengthens the F2 junction
        clk2 = snap(max(x_prev + series, self.clk1 + self.p_span))
        slack = snap(clk2 - (x_prev + series))
        kb = max((k for k, it in enumerate(self.items) if it[0] == "b"), default=None)
        if slack > 1e-9 and kb is not None:
            moved = self.items[:kb + 1] + [(k, n, snap(x + slack), e) for k, n, x, e in self.items[kb + 1:]]
            sh = self._shapes_of(moved)
            if sh is not None:
                self.items, shapes = moved, sh
        got = first_clear(shapes, lambda x: self._clk_shapes(x) + self._vgnd_shapes(snap(x + self.g_clk)), clk2)
        if got is None:
            raise ValueError(f"no room for the second footer within {MAX_STEPS} steps")
        self.clk2 = got[0]
        # the b side: VGND column, inverter, Y
        self.x_vb = snap(self.clk2 + self.g_clk)
        self.x_inv_b = snap(self.x_vb + self.g_inv)
        self.x_yb = snap(self.x_inv_b + cg)
        self.x_inv_a = -self.g_inv
        self.x_ya = snap(-self.g_inv - cg)
        # the pmos between the precharge gates
        self.x_dpa = snap(self.clk1 + self.d_dyn)
        self.x_ka = snap(self.clk1 + self.k_off)
        self.x_vc = snap((self.clk1 + self.clk2) / 2)
        self.x_kb = snap(self.clk2 - self.k_off)
        self.x_dpb = snap(self.clk2 - self.d_dyn)
        # inner precharge devices: (node, w, x of the VPWR contact, of the CLK gate, of the node's contact)
        self.x_inner = []
        for k, (node, w) in enumerate(self.inner):
            sgn, xk = (1, self.x_ka) if k == 0 else (-1, self.x_kb)
            xg = snap(xk + sgn * self.i_off)
            self.x_inner.append((node, w, snap(xk + sgn * _cg(KEEPER_L)), xg, snap(xg + sgn * cg)))

    # shapes an item puts beside its neighbours
    def _gate_shapes(self, net, pad, x):
        L0 = r("poly.width")
        ph, pv, lh, lv = _pad_half()
        ec = r("poly.endcap")
        y0, y1 = snap(r("ndiff.top") - self.w_eval) - ec, r("ndiff.top") + ec
        out = []
        if pad == "below":
            y0 = self.ya - pv
            out += [("poly", net, (x - ph, self.ya - pv, x + ph, self.ya + pv)),
                    ("li", net, (x - lh, self.ya - lv, x + lh, self.ya + lv))]
        else:
            y1 = self.lo + pv
            out += [("poly", net, (x - ph, self.lo - pv, x + ph, self.lo + pv)),
                    ("li", net, (x - lh, self.lo - lv, x + lh, self.lo + lv))]
        out.append(("poly", net, (x - L0 / 2, y0, x + L0 / 2, y1)))
        return out

    def _contact_shapes(self, net, up, x):
        h = r("li.width") / 2
        s0, s1 = _strap_span("n", self.w_eval)
        if up:
            s1 = self.hi + h
        return [("li", net, (x - h, s0, x + h, s1))]

    def _shapes_of(self, items):
        """The shapes of the footers and items, or None if two come too close."""
        shapes = _Shapes()
        shapes.add(self._clk_shapes(self.clk1) + self._vgnd_shapes(0.0))
        for k, n, x, e in items:
            if k == "b":
                continue
            sh = self._contact_shapes(n, e, x) if k == "c" else self._gate_shapes(n, e, x)
            if not shapes.clear_of(sh):
                return None
            shapes.add(sh)
        return shapes

    def _vgnd_shapes(self, x):
        """A VGND column's strap, down to the rail."""
        h = r("li.width") / 2
        return [("li", "VGND", (x - h, 0.0, x + h, _strap_span("n", self.w_eval)[1]))]

    def _clk_shapes(self, x):
        """The first footer: its line runs up through both channels."""
        L0 = r("poly.width")
        return [("poly", "CLK", (x - L0 / 2, snap(r("ndiff.top") - self.w_eval) - r("poly.endcap"),
                                 x + L0 / 2, r("pdiff.bottom")))]

    def joins(self):
        """Nets joined on met1 over the nmos: [(net, [x of each contact])]: an internal
        node met more than once, a rail's contacts besides its riser."""
        cs = {}
        for k, n, x, e in self.items:
            if k == "c":
                cs.setdefault(n, []).append(x)
        for node, w, xv, xg, xc in self.x_inner:      # down from its pmos contact
            cs.setdefault(node, []).append(xc)
        return [(n, xs) for n, xs in sorted(cs.items()) if len(xs) > 1]

    def input_joins(self):
        """How each input with several gates joins them: {net: "li" | "bar"}; ValueError
        when one cannot (li1 along its pads' track blocked by another net's pad or a
        riser, and the one poly bar level under the pads taken or its pads above)."""
        ph, pv, lh, lv = _pad_half()
        h = r("li.width") / 2
        pads = {}
        for k, n, x, e in self.items:
            if k == "g":
                pads.setdefault(n, []).append((x, e))
        risers = [x for k, n, x, e in self.items if k == "c" and e]
        out, bars = {}, []
        tp = r("track.pitch")
        # met2 tracks: on the pads under the nmos and one up; over the channels from the
        # pads in the lower channel (the upper channel and one up)
        tracks = {"below": [self.ya, snap(self.ya + tp)], "above": [self.hi, snap(self.hi + tp)]}
        e2 = r("via.size") / 2 + r("m2.via_enc1")
        used = {t: [] for ts in tracks.values() for t in ts}
        for n in sorted(pads, key=lambda n: (min(p[0] for p in pads[n]), n)):
            ps = pads[n]
            if len(ps) < 2:
                continue
            side = {e for _, e in ps}
            if len(side) > 1:
                raise ValueError(f"the gates of {n} have pads on both sides of the nmos")
            side = side.pop()
            x0, x1 = min(x for x, _ in ps), max(x for x, _ in ps)
            lim = lambda x, w: x0 - lh - r("li.space") - w < x < x1 + lh + r("li.space") + w
            block = [x for m, qs in pads.items() if m != n for x, e in qs if e == side and lim(x, lh)]
            if side == "above":
                block += [x for x in risers if lim(x, h)]
            if not block:
                out[n] = "li"
            elif side == "below" and all(x0 - b1 >= r("poly.space") + r("poly.width") - 1e-9 or
                                         b0 - x1 >= r("poly.space") + r("poly.width") - 1e-9 for b0, b1 in bars):
                out[n] = "bar"
                bars.append((x0, x1))
            else:
                a, b = x0 - e2, x1 + e2
                t = next((t for t in tracks[side] if all(a - q1 >= r("m2.space") - 1e-9 or q0 - b >= r("m2.space") - 1e-9
                                                         for q0, q1 in used[t])), None)
                if t is None:
                    raise ValueError(f"no way to join the gates of {n}: li1 blocked, the poly bar level and "
                                     "the met2 tracks taken")
                # the stubs up from pads in the lower channel keep m1.space from a line
                # that comes down from an inner precharge device
                if side == "above":
                    reach = _via_half()[0] + r("mcon.size") / 2 + r("m1.mcon_enc") + r("m1.space")
                    if any(abs(x - xc) < reach - 1e-9 for x, _ in ps for *_, xc in self.x_inner):
                        raise ValueError(f"the met2 join of {n} comes down beside an inner precharge line")
                used[t].append((a, b))
                out[n] = ("m2", t)
        return out

    def nmos_items(self):
        """devrow items of the nmos row, from Y_a to Y_b."""
        L0 = r("poly.width")
        (dyn_a, y_a), (dyn_b, y_b) = self.rails
        its = [("c", y_a, self.x_ya), ("g", dyn_a, self.x_inv_a, self.w_inv_n, L0, "nfet"), ("c", "VGND", 0.0),
               ("g", "CLK", self.clk1, self.w_eval, L0, "nfet_lvt")]
        for k, n, x, e in self.items:
            if k == "b":
                its.append(("b",))
            elif k == "c":
                its.append(("c", n, x))
            else:
                its.append(("g", n, x, self.w_eval, L0, "nfet_lvt"))
        its += [("g", "CLK", self.clk2, self.w_eval, L0, "nfet_lvt"), ("c", "VGND", self.x_vb),
                ("g", dyn_b, self.x_inv_b, self.w_inv_n, L0, "nfet"), ("c", y_b, self.x_yb)]
        return its

    def pmos_items(self):
        L0 = r("poly.width")
        (dyn_a, y_a), (dyn_b, y_b) = self.rails
        if not self.inner:
            mid = [("c", "VPWR", self.x_vc)]
        else:
            ins = self.x_inner
            mid = [("c", "VPWR", ins[0][2]), ("g", "CLK", ins[0][3], ins[0][1], L0, "pfet"), ("c", ins[0][0], ins[0][4])]
            if len(ins) > 1:
                mid += [("b",), ("c", ins[1][0], ins[1][4]), ("g", "CLK", ins[1][3], ins[1][1], L0, "pfet"),
                        ("c", "VPWR", ins[1][2])]
            else:
                mid += [("b",), ("c", "VPWR", snap(self.x_kb - _cg(KEEPER_L)))]
        return [("c", y_a, self.x_ya), ("g", dyn_a, self.x_inv_a, self.w_inv_p, L0, "pfet"), ("c", "VPWR", 0.0),
                ("g", "CLK", self.clk1, self.w_pre, L0, "pfet"), ("c", dyn_a, self.x_dpa),
                ("g", y_a, self.x_ka, self.w_keep, KEEPER_L, "pfet_hvt")] + mid + [
                ("g", y_b, self.x_kb, self.w_keep, KEEPER_L, "pfet_hvt"), ("c", dyn_b, self.x_dpb),
                ("g", "CLK", self.clk2, self.w_pre, L0, "pfet"), ("c", "VPWR", self.x_vb),
                ("g", dyn_b, self.x_inv_b, self.w_inv_p, L0, "pfet"), ("c", y_b, self.x_yb)]


# ---- wiring -----------------------------------------------------------------------------
def _via_half():
    """Half sizes (x, y) of the met1 landing that a via stacked on an mcon needs."""
    hv = r("via.size") / 2
    return hv + r("m1.via_enc"), hv + r("m1.via_enc1")


def _levels(f, joins, off=0.0):
    """Levels over the nmos for joins [(net, [x, ...])]: the first just under the straps'
    tops, each further one a landing lower. A join runs on met1 at a level, or on met2
    (a via on each contact's mcon) where the level's met1 is taken: landings keep
    m1.space from other nets' runs and landings. {net: (y, "met1" | "met2")} or ValueError."""
    hs = r("mcon.size") / 2
    s0, s1 = _strap_span("n", f.w_eval)
    land = 2 * (hs + r("m1.mcon_enc1")) + r("m1.space")
    ys = []
    # the first level keeps a via's landing on it clear of a met1 landing on a
    # lower-channel pad (its pin's)
    y = snap(min(s1 - hs, f.lo - (hs + r("m1.mcon_enc1")) - r("m1.space") - _via_half()[1]))
    for _ in range(8):                      # a count: the straps hold few levels
        if y - hs < s0 - 1e-9:
            break
        ys.append(y)
        y = snap(y - land)
    half = hs + r("m1.mcon_enc")
    vx = _via_half()[0]
    e2 = r("via.size") / 2 + r("m2.via_enc1")
    sp1, sp2 = r("m1.space"), r("m2.space")
    apart = lambda a, b, sp: all(a0 - b1 >= sp - 1e-9 or b0 - a1 >= sp - 1e-9 for a0, a1 in a for b0, b1 in b)
    met1 = {y: [] for y in ys}              # x intervals of met1 at each level (runs, landings, verticals)
    met2 = {y: [] for y in ys}
    down = {n: snap(xc + off) for n, w, xv, xg, xc in f.x_inner}   # a met1 line comes down from the pmos at xc
    out = {}
    for net, xs in sorted(joins, key=lambda j: (j[0] not in down, min(j[1]), j[0])):
        for y, layer in [(y, "met1") for y in ys] + [(y, "met2") for y in ys]:
            above = [u for u in ys if u > y + 1e-9]
            if net in down:
                vert = [(down[net] - half, down[net] + half)]
                if not all(apart(vert, met1[u], sp1) for u in above):
                    continue
            if layer == "met1":
                new1 = [(min(xs) - half, max(xs) + half)]
                if not apart(new1, met1[y], sp1):
                    continue
                met1[y] += new1
            else:
                pts = [(x - vx, x + vx) for x in xs]
                run = [(min(xs) - e2, max(xs) + e2)]
                if not (apart(pts, met1[y], sp1) and apart(run, met2[y], sp2)):
                    continue
                met1[y] += pts
                met2[y] += run
            if net in down:
                for u in above:
                    met1[u].append((down[net] - half, down[net] + half))
            out[net] = (y, layer)
            break
        else:
            raise ValueError(f"no level over the nmos for {net} among {len(ys)} (met1, met2)")
    return out


def build(name, tree, rails, w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p, inner=()):
    """A DCVS cell: tree = [branch(...)], rails = ((dyn_a, y_a), (dyn_b, y_b)) (either
    order is tried: a on the left). Arrangements of the tree (fewest strips first), rail
    orders and the side of the pads of each input with several gates are placed; the
    narrowest whose joins work are drawn in turn until one draws. inner: ((node, w), ...)
    tree nodes that get a precharge pmos of their own (at most two)."""
    sizes = (w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p)
    why = []
    for f in _frames(tuple(tree), tuple(rails), sizes, inner=tuple(inner))[:TRIED]:
        try:
            return _build(name, f)
        except ValueError as e:
            why.append(str(e))
    raise ValueError(f"{name}: no arrangement of the tree draws{': ' + why[0] if why else ''}")


@functools.lru_cache(maxsize=None)
def _frames(tree, rails, sizes, every=False, inner=()):
    """The placements worth drawing, narrowest first. An arrangement whose rails' risers
    cross or whose joins over the nmos find no level with its pads where they fall first
    is not tried with other pad sides (the sides move items a little). every: the side of
    every input's pads is chosen (for a pair of gates, whose shared inputs join on tracks
    of either side), else only of those with several gates."""
    edges, cands = arrangements(list(tree))
    frames, first = [], None
    for n, strips in enumerate(sorted(cands, key=_estimate)[:PLACED]):
        if first is not None and n - first >= BEYOND:
            break                           # enough arrangements past the first that placed
        if frames and first is None:
            first = n
        multi = sorted({g for s in strips for g, _ in s[1::2]
                        if every or sum(1 for t in strips for h, _ in t[1::2] if h == g) > 1})
        for rs in (rails, rails[::-1]):
            try:
                f = Frame(strips, rs, *sizes, inner=inner)
                _levels(f, f.joins())
            except ValueError:
                continue
            for sides in itertools.product(("below", "above"), repeat=len(multi)):
                try:
                    f = Frame(strips, rs, *sizes, sides=dict(zip(multi, sides)), inner=inner)
                    f.input_joins()
                    _levels(f, f.joins())
                except ValueError:
                    continue
                frames.append((snap(f.x_yb - f.x_ya), len(frames), f))
    if not frames:
        raise ValueError(f"none of {min(len(cands), PLACED)} arrangements of the tree places with its joins")
    return [f for _, _, f in sorted(frames, key=lambda t: t[:2])]


def _estimate(strips):
    """Rough nmos length of an arrangement (gates, breaks), for the order of the search."""
    return (sum(len(s) // 2 for s in strips) + 1.3 * (len(strips) - 1), len(strips))


def _build(name, f):
    diff_edge = snap(r("licon.size") / 2 + r("licon.diff_enc") + r("diff.space") / 2)
    span = f.x_yb - f.x_ya + 2 * diff_edge
    sites = int(span / r("site.width") - 1e-9) + 1
    for _ in range(3):                      # a count: a site more when no margin suits
        room = snap(sites * r("site.width") - span)
        X0 = snap(diff_edge - f.x_ya)
        shift = _margin(lambda c, m1: _draw_frame(c, f, X0, m1)[0], name, sites, room, f)
        if shift is not None:
            c = _draw(name, f, sites, snap(X0 + shift))
            if c is None:
                raise ValueError(f"{name}: pin {f.unreached} found a crossing at shift {shift} but not once drawn there")
            return c
        sites += 1
    raise ValueError(f"{name}: no left margin lets pin {getattr(f, 'unreached', '?')} reach a site/track crossing")


def _margin(draw, name, sites, room, f):
    """The least shift (a multiple of STEP within room, within one site: the grid repeats)
    at which every pin of the cell drawn by draw(c, m1) -> pins reaches a crossing; None
    if there is none (f.unreached names a pin that did not)."""
    c = Cell(name, sites)
    c.frame()
    m1 = []
    pins = draw(c, m1)
    edge = r("li.space") / 2
    for k in range(int(min(room, r("site.width")) / STEP + 1e-9) + 1):
        d = snap(k * STEP)
        bad = next((n for n, bs in pins.items() if all(_reach(c, b, n, m1, edge, d) is None for b in bs)), None)
        if bad is None:
            return d
        f.unreached = bad
    return None


def _draw(name, f, sites, X):
    """Draw one frame with its rail column at x = X; None if a pin cannot reach the grid."""
    c = Cell(name, sites)
    c.frame()
    m1 = []                                  # (net, box) of met1 drawn here
    pins, _, _ = _draw_frame(c, f, X, m1)
    return _finish(c, f, pins, m1)


def _draw_frame(c, f, X, m1):
    """Everything of one frame at x = X but the pins' reach: returns (pins {net: [li1
    boxes that may carry the pin]}, pads {input: [(side, x, li1 box)]}, the CLK pad
    (x, y))."""
    L0 = r("poly.width")
    hs = r("mcon.size") / 2
    ph, pv, lh, lv = _pad_half()
    (dyn_a, y_a), (dyn_b, y_b) = f.rails
    nrow = devrow(c, "n", X, f.nmos_items())
    prow = devrow(c, "p", X, f.pmos_items())
    wire_rails(c, nrow)
    wire_rails(c, prow)
    for x, net, st in nrow["contacts"] + prow["contacts"]:
        c.li(*st, net)
    lo, hi, ya = f.lo, f.hi, f.ya
    ax = lambda x: snap(X + x)
    # inverters: gates straight through, the pad in the upper channel
    for dyn, xi in ((dyn_a, f.x_inv_a), (dyn_b, f.x_inv_b)):
        gn = [g for g in nrow["gates"] if g[1] == dyn and abs(g[0] - ax(xi)) < 1e-6][0]
        gp = [g for g in prow["gates"] if g[1] == dyn and abs(g[0] - ax(xi)) < 1e-6][0]
        c.box("poly", gn[0] - L0 / 2, gn[3][1], gn[0] + L0 / 2, gp[3][0])
        poly_pad(c, ax(xi), hi, dyn)
    # DYN: riser and precharge drain to the upper channel, one li1 run to the pad
    ncont = {}
    for x, net, s in nrow["contacts"]:
        ncont.setdefault(net, []).append((x, s))
    pcont = {}
    for x, net, s in prow["contacts"]:
        pcont.setdefault(net, []).append((x, s))
    runs = []
    for dyn, xi in ((dyn_a, f.x_inv_a), (dyn_b, f.x_inv_b)):
        rk = [x for k, n, x, up in f.items if k == "c" and n == dyn and up][0]
        rs = [(x, s) for x, s in ncont[dyn] if abs(x - ax(rk)) < 1e-6][0]
        strap_to(c, rs[1], hi, dyn)
        xs = [ax(xi), rs[0]]
        for x, s in pcont[dyn]:
            strap_to(c, s, hi, dyn)
            xs.append(x)
        runs.append((min(xs), max(xs)))
        c.li_wire(min(xs), hi, max(xs), hi, dyn)
        c.text("li1.label", dyn, snap((min(xs) + max(xs)) / 2), hi)
    joins = [(n, [ax(x) for x in xs]) for n, xs in f.joins()]
    lv_y = _levels(f, joins, X)
    downs = {ax(xc) for _, _, _, _, xc in f.x_inner}
    for net, xs in joins:
        y, layer = lv_y[net]
        for x in xs:
            if x not in downs:              # (the line down from a pmos contact has no strap here)
                m1.append((net, m1_via(c, x, y)))
        if layer == "met1":
            m1.append((net, m1_wire(c, min(xs), y, max(xs), y)))
        else:
            _m2_run(c, net, xs, y, m1)
    # CLK: footer and precharge lines, joined by a bar above the pmos, the pad on it
    nclk = sorted(g for g in nrow["gates"] if g[1] == "CLK")
    pclk = sorted(g for g in prow["gates"] if g[1] == "CLK")
    ykp = snap(r("pdiff.bottom") + f.w_keep + r("licon.poly_pdiff") + hs)        # keeper pads
    bar_min = max(ykp + pv + r("poly.space") + L0 / 2,
                  r("pdiff.bottom") + f.w_pre + r("poly.space_diff") + L0 / 2)
    tp = r("track.pitch")
    yb = snap(r("pin.y0") + tp * max(0, -(-(bar_min - r("pin.y0") - 1e-9) // tp)))
    for gp in pclk:
        gn = [g for g in nclk if abs(g[0] - gp[0]) < 1e-6]
        if gn:                               # a footer under its precharge device
            c.box("poly", gn[0][0] - L0 / 2, gn[0][3][1], gn[0][0] + L0 / 2, gp[3][0])
        c.poly_wire(gp[0], gp[3][1], gp[0], yb)
    # an inner precharge device's drain: met1 down to its node's join at the top level
    for node, w, xv, xg, xc in f.x_inner:
        st = [s_ for x, s_ in pcont[node] if abs(x - ax(xc)) < 1e-6][0]
        y0 = snap(st[1] + hs)
        m1.append((node, m1_via(c, ax(xc), y0)))
        m1.append((node, m1_wire(c, ax(xc), y0, ax(xc), lv_y[node][0])))
    c.poly_wire(pclk[0][0], yb, pclk[-1][0], yb)
    pins = {"CLK": [poly_pad(c, pcont[dyn_a][0][0], yb, "CLK")]}
    clk_at = (pcont[dyn_a][0][0], yb)
    # inputs: pads, then joins
    ng_at = {round(g[0], 3): g for g in nrow["gates"]}
    pads = {}
    for k, n, x, pad in f.items:
        if k != "g":
            continue
        g = ng_at[round(ax(x), 3)]
        if pad == "below":
            c.poly_wire(g[0], g[3][0], g[0], ya)
            pads.setdefault(n, []).append(("below", g[0], poly_pad(c, g[0], ya, n)))
        else:
            c.poly_wire(g[0], g[3][1], g[0], lo)
            pads.setdefault(n, []).append(("above", g[0], poly_pad(c, g[0], lo, n)))
    # an input with several gates joins them on li1 along its pads' track, where no other
    # net's li1 lies between, else on a poly bar under the pads (one level: bars of
    # different inputs keep poly.2 along it)
    ybar = snap(ya - pv - r("poly.space") - L0 / 2)
    how = f.input_joins()
    for n, ps in pads.items():
        pins[n] = [p[2] for p in ps]          # any of them may carry the pin
        if n not in how:
            continue
        x0, x1 = min(p[1] for p in ps), max(p[1] for p in ps)
        if how[n] == "li":
            yt = ya if ps[0][0] == "below" else lo
            c.li(x0 - lh, yt - lv, x1 + lh, yt + lv, n)
        elif how[n] == "bar":
            for x in (p[1] for p in ps):
                c.poly_wire(x, ya, x, ybar)
            c.poly_wire(x0, ybar, x1, ybar)
        else:
            t = how[n][1]
            yp = ya if ps[0][0] == "below" else lo
            xs = [p[1] for p in ps]
            for x in xs:
                m1.append((n, m1_via(c, x, yp)))
                if abs(t - yp) > 1e-9:
                    m1.append((n, m1_wire(c, x, yp, x, t)))
            _m2_run(c, n, xs, t, m1)
    # Y: drains on met1, over the pmos to the keeper's pad; the pin carried down
    for y, xk in ((y_a, f.x_ka), (y_b, f.x_kb)):
        yn = [s for x, s in ncont[y]][0]
        yp = [s for x, s in pcont[y]][0]
        xy = [x for x, s in ncont[y]][0]
        join_straps_m1(c, xy, yn, yp, y)
        kg = [g for g in prow["gates"] if g[1] == y][0]
        c.box("poly", kg[0] - ph, kg[3][1], kg[0] + ph, ykp)
        poly_pad(c, kg[0], ykp, y)
        m1.append((y, m1_via(c, kg[0], ykp)))
        if yp[3] < ykp + hs - 1e-9:
            c.li(yp[0], yp[1], yp[2], snap(ykp + hs + r("li.enc1")), y)
        m1.append((y, m1_via(c, xy, ykp)))
        m1.append((y, m1_wire(c, xy, snap(yp[1] + hs), xy, ykp)))
        m1.append((y, m1_wire(c, xy, ykp, kg[0], ykp)))
        m1.append((y, m1_wire(c, xy, snap(yn[3] - hs), xy, snap(yp[1] + hs))))
        pins[y] = [c.li(yn[0], snap(ya - r("li.width") / 2), yn[2], yn[3], y)]
    return pins, pads, clk_at


def _finish(c, f, pins, m1):
    """Merge the markers, let every pin reach a site/track crossing (None if one
    cannot: f.unreached names it), mark the pins."""
    _close(c, "npc", "npc.space")
    _close(c, "lvtn", "vt.space")
    _close(c, "hvtp", "vt.space")
    # one pin shape a net: the first box that reaches a crossing (a net's other pads are
    # joined inside the cell, which LVS then proves: same-named pin labels would merge them)
    edge = r("li.space") / 2
    for net, boxes in pins.items():
        for b in boxes:
            ext = _reach(c, b, net, m1, edge)
            if ext is not None:
                if ext != b:
                    c.li(*ext, net)
                pins[net] = [ext]
                break
        else:
            f.unreached = net
            return None
    for net, boxes in pins.items():
        for b in boxes:
            c.pin(net, b)
    return c


def _m2_run(c, net, xs, y, m1):
    """A via (and its landings) at each x on track y, one met2 wire across."""
    hv = r("via.size") / 2
    vx, vy = _via_half()
    for x in xs:
        c.cut("via", x, y)
        m1.append((net, c.box("met1", x - vx, y - vy, x + vx, y + vy)))
        e, e1 = r("m2.via_enc"), r("m2.via_enc1")
        c.box("met2", x - hv - e1, y - hv - e, x + hv + e1, y + hv + e)
    h = r("m2.width") / 2
    e2 = hv + r("m2.via_enc1")
    c.box("met2", min(xs) - e2, y - h, max(xs) + e2, y + h)


# ---- two gates in one cell ----------------------------------------------------------------
def build_pair(name, gates, w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p):
    """Two DCVS gates side by side in one cell (a half adder's sum and carry): gates =
    [(tree, rails), (tree, rails)]. Each is a frame as build() finds it; inputs that both
    take, and CLK, join on met2 (a via on one pad in each frame, on a track that the
    frames' own met2 leaves free). Either order, the narrowest pair that draws."""
    sizes = (w_eval, w_pre, w_keep, n_inv, w_inv_n, w_inv_p)
    fs = [_frames(tuple(t), tuple(rs), sizes, every=True) for t, rs in gates]
    gap = snap(2 * (r("licon.size") / 2 + r("licon.diff_enc")) + r("diff.space"))
    combos = sorted(((a.x_yb - a.x_ya + b.x_yb - b.x_ya, i, j, k) for i, a in enumerate(fs[0][:PAIRED])
                     for j, b in enumerate(fs[1][:PAIRED]) for k in (0, 1)))
    why, drawn = [], 0
    for _, i, j, k in combos:
        pair = [fs[0][i], fs[1][j]][::(1 if k == 0 else -1)]
        try:
            _pair_joins(pair, gap)
        except ValueError as e:
            why.append(str(e))
            continue
        try:
            return _build_pair(name, pair)
        except ValueError as e:
            why.append(str(e))
        drawn += 1
        if drawn >= TRIED:
            break
    raise ValueError(f"{name}: no pair of arrangements draws{': ' + why[0] if why else ''}")


PAIRED = 120                # placements of each gate paired


def _build_pair(name, pair):
    gap = snap(2 * (r("licon.size") / 2 + r("licon.diff_enc")) + r("diff.space"))
    diff_edge = snap(r("licon.size") / 2 + r("licon.diff_enc") + r("diff.space") / 2)
    f1, f2 = pair
    span = (f1.x_yb - f1.x_ya) + gap + (f2.x_yb - f2.x_ya) + 2 * diff_edge
    sites = int(span / r("site.width") - 1e-9) + 1
    plan = _pair_joins(pair, gap)           # ValueError when the tracks do not suffice
    X1 = snap(diff_edge - f1.x_ya)
    X2 = snap(X1 + f1.x_yb + gap - f2.x_ya)
    for _ in range(2):                      # a count: a site more when no margin suits
        room = snap(sites * r("site.width") - span)
        shift = _margin(lambda c, m1: _draw_pair_shapes(c, pair, (X1, X2), plan, m1), name, sites, room, f1)
        if shift is not None:
            c = Cell(name, sites)
            c.frame()
            m1 = []
            pins = _draw_pair_shapes(c, pair, (snap(X1 + shift), snap(X2 + shift)), plan, m1)
            c = _finish(c, f1, pins, m1)
            if c is None:
                raise ValueError(f"{name}: pin {f1.unreached} found a crossing at shift {shift} but not once drawn there")
            return c
        sites += 1
    raise ValueError(f"{name}: no left margin lets pin {getattr(f1, 'unreached', '?')} reach a site/track crossing")


def _pair_joins(pair, gap):
    """For each input both frames take: the pad of each frame it joins from and the met2
    track (x relative to the first frame's rail column). A track is free where neither
    frame's own met2 runs."""
    f1, f2 = pair
    off2 = snap(f1.x_yb + gap - f2.x_ya)
    e2 = r("via.size") / 2 + r("m2.via_enc1")
    tp = r("track.pitch")
    tracks = {"below": [f1.ya, snap(f1.ya + tp)], "above": [f1.hi, snap(f1.hi + tp)]}
    used = {t: [] for ts in tracks.values() for t in ts}
    pads = []
    for f, off in ((f1, 0.0), (f2, off2)):
        p = {}
        for k, n, x, e in f.items:
            if k == "g":
                p.setdefault(n, []).append((e, snap(x + off)))
        pads.append(p)
        for n, how in f.input_joins().items():
            if how not in ("li", "bar"):
                xs = [x for _, x in p[n]]
                used[how[1]].append((min(xs) - e2, max(xs) + e2))
    plan = {}
    shared = sorted(set(pads[0]) & set(pads[1]))
    for n in shared:
        best = None
        for s1, x1 in pads[0][n]:
            for s2, x2 in pads[1][n]:
                if s1 != s2:
                    continue
                a, b = min(x1, x2) - e2, max(x1, x2) + e2
                for t in tracks[s1]:
                    if all(a - q1 >= r("m2.space") - 1e-9 or q0 - b >= r("m2.space") - 1e-9 for q0, q1 in used[t]):
                        if best is None or b - a < best[0]:
                            best = (b - a, t, (s1, x1), (s2, x2), (a, b))
                        break
        if best is None:
            raise ValueError(f"no met2 track joins {n} across the two gates")
        used[best[1]].append(best[4])
        plan[n] = best[1:4]
    return plan


def _draw_pair_shapes(c, pair, Xs, plan, m1):
    """Both frames at Xs and the joins between them; returns the pins."""
    pins, clks = {}, []
    for f, X in zip(pair, Xs):
        p, _, clk_at = _draw_frame(c, f, X, m1)
        clks.append(clk_at)
        for n, bs in p.items():
            pins.setdefault(n, []).extend(bs)
    # CLK: an mcon and a via on each frame's pad, one met2 wire along the pad track
    for x, y in clks:
        m1.append(("CLK", m1_via(c, x, y)))
    _m2_run(c, "CLK", [x for x, _ in clks], clks[0][1], m1)
    # the inputs both gates take: from one pad in each frame up (or on) a track
    X1 = Xs[0]
    for n, (t, (s1, x1), (s2, x2)) in plan.items():
        yp = pair[0].ya if s1 == "below" else pair[0].lo
        xs = [snap(X1 + x1), snap(X1 + x2)]
        for x in xs:
            m1.append((n, m1_via(c, x, yp)))
            if abs(t - yp) > 1e-9:
                m1.append((n, m1_wire(c, x, yp, x, t)))
        _m2_run(c, n, xs, t, m1)
    return pins
