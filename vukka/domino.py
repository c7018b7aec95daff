"""Domino cells: precharge pmos, nfet_01v8_lvt evaluation (and footer), HI-skew output
inverter, long-channel pfet_01v8_hvt keeper fed back from the output.

Single-rail cells (dbuf, dand, dor, dmaj) are drawn in the dense frame (vukka/dense.py):
their builders here give only the pull-down. The multi-rail cells below still use the
rail frame that follows.

Every domino cell shares one frame (`domino`): x0 is the first dynamic-node (DYN)
column; left of it the keeper (VPWR | keeper(Y) | DYN), right of the pull-down network
the output inverter (rail | DYN gate | Y ...). A builder says only what sits between:
the nmos pull-down and pmos precharge items, and where each input's pad goes.
Wiring rules:
- DYN: columns present in both rows get one strap through the middle; the others run
  to the upper channel, which carries DYN to the inverter's gate pad.
- CLK: nmos and pmos CLK gates in one column join through the middle; all pmos CLK
  gates join on a poly bar above the pmos, with the pad over a given site centre.
- Inputs: a pad under the nmos ("below") or in the lower channel ("lo"); the pin runs
  on li1 to a given site centre.
- Y: the drain straps and the keeper gate join on met1, in a run over the pmos (both
  channels stay free of met1 across the rail: see _y_run).
The keeper shares the precharge device's width (a wider neighbour would come within
poly.4 of the keeper's endcap); its length sets its strength.
"""
from .draw import (Cell, devrow, wire_rails, poly_pad, strap_to, m1_via, m1_wire, track_clear_of_rail,
                   join_straps_m1, m1_line, m2_tracks, m2_join, tap_column, on_grid)
from . import dense
from .families import sites_for
from .rules import r, snap
from .tools import VukkaError

KEEPER_L = 1.0


def _track_above(y):
    """Centre of the first track whose contact clears y by licon.14."""
    tp = r("track.pitch")
    for k in range(2 * r("tracks") + 1):         # a count, not a condition, ends the search
        if r("pin.y0") + k * tp - r("licon.size") / 2 >= y + r("licon.poly_diff") - 1e-9:
            return snap(r("pin.y0") + k * tp)
    raise VukkaError(f"no track within {2 * r('tracks')} pitches clears y = {y:.3f} by licon.14")


def _bar_y(level, ya):
    """y of a poly bar that joins the gates of one input used more than once:
    "pad" on the pad track under the nmos, "deep" one poly space below the pads there,
    "mid" between the nmos and pmos endcaps (clear of both by poly.2)."""
    pw, ps = r("poly.width"), r("poly.space")
    if level == "pad":
        return ya
    if level == "deep":
        return snap(ya - r("licon.size") / 2 - r("licon.poly_enc") - ps - pw / 2)
    if level == "mid":
        return snap((r("ndiff.top") + r("pdiff.bottom")) / 2)
    raise ValueError(f"unknown bar level '{level}' (pad, deep, mid)")


def _check_bar(gates, net, own, yb, reach):
    """A bar may pass only gates that stop short of it by poly.2. reach: {net: (lowest,
    highest) y its poly reaches outside its gates}; other gates end at their endcaps."""
    x0, x1 = own[0][0], own[-1][0]
    span = r("poly.space") + r("poly.width") / 2 - 1e-9
    for x, n, _, (d0, d1) in gates:
        if n == net or not x0 < x < x1:
            continue
        lo_, hi_ = reach.get(n, (None, None))
        lo_ = min(v for v in (lo_, d0 - r("poly.endcap")) if v is not None)
        hi_ = max(v for v in (hi_, d1 + r("poly.endcap")) if v is not None)
        if lo_ - span < yb < hi_ + span:
            raise ValueError(f"bar of {net} at y={yb} passes {n}'s gate at x={x}")


def rail(n_items, p_items, pads, clk_pad, inv0, w_pre, n_inv, w_inv_n, w_inv_p, joins=None, dyn="DYN", y="Y"):
    """One dynamic rail: keeper, pull-down/precharge items, output inverter.

    n_items / p_items: devrow items of the pull-down / precharge between the keeper and
      the inverter, x offsets from x0 (the first DYN column, which both rows start with).
    pads: {input: ("below" | "lo", pin x offset)}; clk_pad: x offset of the CLK pad.
      ("wide", None): under the nmos with the pin half a site either side of the gate,
      for an input that other rails use too (the cell joins them on met2).
    inv0: x offset of the inverter's first rail column.
    joins: {input: "deep" | "pad" | "mid"}: an input with several gates joins them on a
      poly bar at that level; its one pad sits on the gate nearest its pin.
    dyn, y: the names of its dynamic node and output (a dual-rail cell has two rails).
    """
    return dict(n_items=n_items, p_items=p_items, pads=pads, clk_pad=clk_pad, inv0=inv0, w_pre=w_pre,
                n_inv=n_inv, w_inv_n=w_inv_n, w_inv_p=w_inv_p, joins=joins or {}, dyn=dyn, y=y)


def _y_run(yc, pads):
    """y of a rail's Y run on met1: over the pmos, clear (m1.space) of a via landing on
    the CLK track and of the VPWR rail, so that neither channel holds met1 across the
    rail and every lower-channel pin has a landing in any placement. A CLK track too
    high for that (a wide precharge) leaves the upper channel, which only a rail
    without lower-channel pads may use."""
    half = r("m1.width") / 2
    y = snap(yc + r("via.size") / 2 + r("m1.via_enc1") + r("m1.space") + half)
    if y <= r("height") - r("rail.m1_width") / 2 - r("m1.space") - half + 1e-9:
        return y
    lo_pads = [a for a, (w, _) in pads.items() if w == "lo"]
    if lo_pads:
        raise ValueError(f"no room for the Y run over the pmos (CLK track {yc}) and pads {lo_pads} "
                         "in the lower channel: narrow the precharge")
    return r("chan.high")


KEEPER_COL = -3       # the keeper's VPWR column, in gate pitches from x0
TAP_GAP = 3           # pitches from one rail's last contact to the next rail's keeper column
END_TAP = 2           # pitches from a cell-edge tap column to the first keeper column (or from the last contact)


def _clk_track(sp):
    """The track of a rail's CLK bar: the first clear of its precharge gates by licon.14."""
    top = max(snap(r("pdiff.bottom") + it[3]) for it in sp["p_items"] if it[0] == "g" and it[1] == "CLK")
    return _track_above(top)


def _draw_rail(c, x0, sp, yc):
    """Draw one rail at x0 with its CLK bar on track yc; returns (pins, last x, the nmos
    contacts [(x, net, strap)])."""
    n_items, p_items, pads, joins = sp["n_items"], sp["p_items"], sp["pads"], sp["joins"]
    DYN, Y = sp["dyn"], sp["y"]
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    lo, hi = r("chan.low"), r("chan.high")
    kx = -(r("licon.size") / 2 + r("licon.gate_space") + KEEPER_L / 2)
    kc = KEEPER_COL * P
    inv0, n_inv = sp["inv0"], sp["n_inv"]

    def inv_items(rail_net, w, kind, row):
        # the inverter's rail column joins a rail-ended network, else a break separates them
        its = [("c", rail_net, inv0)] if row[-1][1] in ("VGND", "VPWR") else [("b",), ("c", rail_net, inv0)]
        for i in range(n_inv):
            its += [("g", "DYN", inv0 + H2 + i * P, w, L0, kind),
                    ("c", "Y" if i % 2 == 0 else rail_net, inv0 + (i + 1) * P)]
        return its

    pitems = [("c", "VPWR", kc), ("g", "Y", kx, sp["w_pre"], KEEPER_L, "pfet_hvt")] + p_items
    p = devrow(c, "p", x0, pitems + inv_items("VPWR", sp["w_inv_p"], "pfet", pitems))
    nrow = devrow(c, "n", x0, n_items + inv_items("VGND", sp["w_inv_n"], "nfet", n_items))
    wire_rails(c, nrow)
    wire_rails(c, p)
    # DYN
    nd = {round(x, 3): s for x, net, s in nrow["contacts"] if net == "DYN"}
    pd = {round(x, 3): s for x, net, s in p["contacts"] if net == "DYN"}
    for x in sorted(set(nd) | set(pd)):
        if x in nd and x in pd:
            c.li(nd[x][0], nd[x][1], nd[x][2], pd[x][3], DYN)
        else:
            strap_to(c, nd.get(x) or pd[x], hi, DYN)
    c.text("li1.label", DYN, x0, hi)          # names the node (not a pin) for margin benches
    ginv = [g[0] for g in nrow["gates"] if g[1] == "DYN"]
    for g in ginv:
        c.box("poly", g - L0 / 2, nrow["segs"][-1][3], g + L0 / 2, p["segs"][-1][1])
    c.poly_wire(ginv[0], hi, ginv[-1], hi)
    poly_pad(c, ginv[0], hi, DYN)
    c.li_wire(x0, hi, ginv[0], hi, DYN)
    # CLK
    pclk = [g for g in p["gates"] if g[1] == "CLK"]
    nclk = {round(g[0], 3): g for g in nrow["gates"] if g[1] == "CLK"}
    for g in pclk:
        if round(g[0], 3) in nclk:
            c.poly_wire(g[0], nclk.pop(round(g[0], 3))[3][1], g[0], g[3][0])
        c.poly_wire(g[0], g[3][1], g[0], yc)
    # a footer with no precharge gate over it runs straight up, where the pmos row has
    # no diffusion
    for x, g in nclk.items():
        if any(sg[0] - r("poly.space_diff") - L0 / 2 < x < sg[2] + r("poly.space_diff") + L0 / 2 for sg in p["segs"]):
            raise ValueError(f"footer at x={x} is under a pmos diffusion it does not gate")
        c.poly_wire(x, g[3][1], x, yc)
    xs = [g[0] for g in pclk] + list(nclk) + [x0 + sp["clk_pad"]]
    c.poly_wire(min(xs), yc, max(xs), yc)
    pins = {"CLK": [poly_pad(c, x0 + sp["clk_pad"], yc, "CLK")]}
    # inputs
    ya = track_clear_of_rail()
    hp = r("licon.size") / 2 + r("licon.poly_enc")          # half height of a poly pad
    reach = {}                                               # poly extent beyond each input's gates
    for a, (where, _) in pads.items():
        ys = [lo + hp if where == "lo" else ya - hp]
        if a in joins:
            yb = _bar_y(joins[a], ya)
            ys += [yb - r("poly.width") / 2, yb + r("poly.width") / 2]
        reach[a] = (min(ys), max(ys))
    reach["CLK"] = (None, c.H)                              # footers run up to the pmos
    for a, (where, xpin) in pads.items():
        gates = [t for t in nrow["gates"] if t[1] == a]
        y = lo if where == "lo" else ya
        if where == "wide":          # under the nmos, each gate's pin half a site either side of it
            pins[a] = []
            for g in gates:
                c.poly_wire(g[0], g[3][0], g[0], y)
                poly_pad(c, g[0], y, a)
                pins[a].append(c.li_wire(g[0] - H2, y, g[0] + H2, y, a))
            continue
        if a not in joins:
            for g in gates:
                c.poly_wire(g[0], g[3][0] if where == "below" else g[3][1], g[0], y)
                poly_pad(c, g[0], y, a)
                pins[a] = [c.li_wire(x0 + xpin, y, g[0], y, a)]
            continue
        yb = _bar_y(joins[a], ya)
        _check_bar(nrow["gates"], a, gates, yb, reach)
        for g in gates:
            c.poly_wire(g[0], g[3][0] if yb < g[3][0] else g[3][1], g[0], yb)
        c.poly_wire(gates[0][0], yb, gates[-1][0], yb)
        gp = min(gates, key=lambda t: abs(t[0] - x0 - xpin))[0]   # the gate nearest the pin
        poly_pad(c, gp, y, a)
        pins[a] = [c.li_wire(x0 + xpin, y, gp, y, a)]
    # Y: nmos and pmos drains and the keeper gate, on met1
    ys = [(x, sn, sp_) for (x, net, sn), (_, _, sp_) in zip(
        [t for t in nrow["contacts"] if t[1] == "Y"], [t for t in p["contacts"] if t[1] == "Y"])]
    gk = [g for g in p["gates"] if g[1] == "Y"][0]
    c.poly_wire(gk[0], lo, gk[0], gk[3][0])
    poly_pad(c, gk[0], lo, Y)
    m1_via(c, gk[0], lo)
    for x, sn, sp_ in ys:
        join_straps_m1(c, x, sn, sp_, Y)
    # up to the run, then across to the last drain column
    yr = _y_run(yc, pads)
    m1_wire(c, gk[0], lo, gk[0], yr)
    if yr > hi:
        m1_line(c, gk[0], yr, ys[-1][0], yr)
        # each pmos drain strap reaches the run on li1 and drops onto it there, so the
        # strap between its two mcons stays free for a router's landing
        for x, _, sp_ in ys:
            strap_to(c, sp_, yr, Y)
            m1_via(c, x, yr)
    else:
        m1_wire(c, gk[0], hi, ys[-1][0], hi)
    pins[Y] = [ys[0][1], ys[0][2]]          # both drain straps carry the pin
    return pins, max(t[0] for t in nrow["contacts"] + p["contacts"]), nrow["contacts"]


def _tracks_for(nets, tracks):
    """Met2 tracks for in-cell joins: nets = [(net, xmin, xmax, lowest y, highest y)],
    each given the lowest track in its y range that its x span leaves free (nets in
    different parts of the cell share a track)."""
    gap = 2 * (r("via.size") / 2 + r("m2.via_enc1")) + r("m2.space")
    used, out = {t: [] for t in tracks}, {}
    for net, x0, x1, ymin, ymax in sorted(nets, key=lambda n: (n[1], n[0])):
        for t in tracks:
            if ymin - 1e-9 <= t <= ymax + 1e-9 and all(x0 - b1 >= gap - 1e-9 or a0 - x1 >= gap - 1e-9 for a0, b1 in used[t]):
                used[t].append((x0, x1))
                out[net] = t
                break
        else:
            raise ValueError(f"no free met2 track for {net} (x {x0:.2f}..{x1:.2f}) among {tracks}")
    return out


def _taps(c, x):
    """A substrate and an nwell tap column at x inside a multi-rail cell."""
    tap_column(c, x, "VGND", local=True)
    tap_column(c, x, "VPWR", local=True)


def _place(name, rails):
    """Rails side by side (a tap column between them), one CLK track for all; the rails'
    CLK pads join on met2 along that track, and the first's pin runs one site back from
    its pad, clear of the pad's met1. An input that several rails use, or that one rail
    uses more than once ("wide" pads), joins on met2: a stub from each pad's pin end,
    half a site before the gate, so the other end stays open for a router."""
    P = r("gate.pitch")
    yc = max(_clk_track(sp) for sp in rails)
    ya = track_clear_of_rail()

    def draw(c, end_taps=(False, False)):
        x0 = -KEEPER_COL * P + r("diff.margin_sites") * r("site.width")   # the keeper column is column 0
        if end_taps[0]:
            _taps(c, x0 + KEEPER_COL * P)
            x0 += END_TAP * P
        pins, clk, widths, conts = {}, [], [], {}
        # an inner net: one rail's output that other rails take as an input (a cascade in
        # one cell); it joins their pads on met2, with a via onto the met1 between its
        # drain straps, and is named (not a pin) for the benches
        inner = {sp["y"] for sp in rails if any(sp["y"] in q["pads"] for q in rails)}
        drv, hm = {}, r("mcon.size") / 2
        for sp in rails:
            ps, last, conts[sp["dyn"]] = _draw_rail(c, x0, sp, yc)
            widths.append(last - x0 - KEEPER_COL * P)
            clk.append(ps.pop("CLK")[0])
            if sp["y"] in inner:
                sn, sq = ps.pop(sp["y"])
                drv[sp["y"]] = (snap((sn[0] + sn[2]) / 2), snap(sn[3] - hm), snap(sq[1] + hm))
                c.text("li1.label", sp["y"], drv[sp["y"]][0], snap((sn[1] + sn[3]) / 2))
            for k, v in ps.items():
                if k in pins and not all(w == "wide" for r_ in rails for a, (w, _) in r_["pads"].items() if a == k):
                    raise ValueError(f"{name}: pin {k} is drawn by two rails")
                pins[k] = pins.get(k, []) + v
            if sp is not rails[-1]:
                # a tap column between rails: a dual-rail cell is too wide to lean on the
                # row's taps alone (LU.2/LU.3 in context), clear of both rails' diffusions
                _taps(c, snap(last + TAP_GAP * P / 2))
                x0 = snap(last + (TAP_GAP - KEEPER_COL) * P)
        outs = {sp["y"] for sp in rails}
        stubs = {k: [snap(b[0] + r("li.width") / 2) for b in v]
                 for k, v in pins.items() if k != "CLK" and (len(v) > 1 or k in inner) and k not in outs - inner}
        # links: a rail's nmos contact on another rail's dynamic node (a pass device of a
        # multiple-output chain) joins that node's first nmos contact on a met2 track
        # that both contact straps cover
        links = {}
        for d, cs in conts.items():
            for x, net, strap in cs:
                if net in conts and net != d:
                    c.li(*strap, net)
                    other = next(t for t in conts[net] if t[1] == "DYN")
                    y0 = max(strap[1], other[2][1]) + r("mcon.size") / 2
                    y1 = min(strap[3], other[2][3]) - r("mcon.size") / 2
                    links[f"{net}@{d}"] = ([x, other[0]], y0, y1)
        # below the CLK join, a free track between (a stub may share a CLK pad's column)
        tracks = m2_tracks(yc - 2 * r("track.pitch"))
        want = [(k, min(xs), max(xs), 0, yc) for k, xs in stubs.items() if k not in inner]
        want += [(k, min(xs + [drv[k][0]]), max(xs + [drv[k][0]]), drv[k][1], drv[k][2])
                 for k, xs in stubs.items() if k in inner]
        want += [(k, min(xs), max(xs), y0, y1) for k, (xs, y0, y1) in links.items()]
        got = _tracks_for(want, tracks)
        for k, yt in got.items():
            if k in links:
                m2_join(c, links[k][0], yt, yt)
            else:
                m2_join(c, stubs[k], ya, yt, on_m1=[drv[k][0]] if k in inner else ())
        if len(clk) == 1:
            pins["CLK"] = clk
        else:
            # on met2: a met1 run there would cover the outputs' pmos straps, where a
            # router reaches them
            xs = [snap((b[0] + b[2]) / 2) for b in clk]
            m2_join(c, xs, yc, yc)
            pins["CLK"] = [c.li_wire(xs[0] - P, yc, xs[0], yc, "CLK")]
        if end_taps[1]:
            last = snap(last + END_TAP * P)
            _taps(c, last)
        return {k: v for k, v in pins.items() if k not in inner}, last, widths

    widths = draw(Cell(name, 1))[2]
    # a multi-rail cell's outer rail wider than half the latch-up reach gets a tap column
    # at the cell's edge too: a neighbour's diffusion next to it, with no row tap
    # nearer, would otherwise be out of reach (LU.2/LU.3 in the abutment array)
    ends = tuple(len(rails) > 1 and w > r("lu.tap_reach") / 2 for w in (widths[0], widths[-1]))
    c = Cell(name, sites_for(draw(Cell(name, 1), ends)[1]))
    c.frame(body_pins=len(rails) == 1)     # a tapped (multi-rail) cell's bodies are its rails
    pins, _, _ = draw(c, ends)
    # one pin shape a net: a net's other pads are joined inside the cell (on met2), which
    # LVS then proves (same-named pin labels would merge them whatever the joins)
    for net, boxes in pins.items():
        c.pin(net, next((b for b in boxes if on_grid(c, b)), boxes[0]))
    return c


def dual(name, rails):
    """A dual-rail (DCVS) domino cell: its rails side by side, sharing CLK."""
    return _place(name, rails)


def series_rail(inputs, footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, dyn="DYN", y="Y"):
    """A rail whose output rises in evaluate when every one of `inputs` is high.
      nmos  DYN(0) | I0 | I1 .. | CLK | VGND         (footless: no CLK, VGND half a pitch on)
      pmos  DYN(0) . . DYN(nP) | CLK | VPWR
    Input pads alternate under the nmos and in the lower channel."""
    n = len(inputs)
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    xc = H2 + n * P                                # precharge (and footer) column
    nev = [("c", "DYN", 0)] + [("g", a, H2 + k * P, w_eval, L0, "nfet_lvt") for k, a in enumerate(inputs)]
    if footed:
        nev += [("g", "CLK", xc, w_eval, L0, "nfet_lvt"), ("c", "VGND", (n + 1) * P)]
    else:
        nev += [("c", "VGND", xc)]                 # clear of the last input's pad
    pre = [("c", "DYN", 0), ("c", "DYN", n * P), ("g", "CLK", xc, w_pre, L0, "pfet"), ("c", "VPWR", (n + 1) * P)]
    pads = {a: ("below" if k % 2 == 0 else "lo", k * P) for k, a in enumerate(inputs)}
    return rail(nev, pre, pads, n * P, (n + 2) * P, w_pre, n_inv, w_inv_n, w_inv_p, dyn=dyn, y=y)


def parallel_rail(inputs, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, dyn="DYN", y="Y"):
    """A footed OR rail of `inputs` (an even number): mirrored pairs, each input with
    its own footer, the pair sharing VGND; pairs on separate diffusions.
      nmos  DYN | I0 | CLK | VGND | CLK | I1 | DYN   (break)   DYN | I2 | CLK ...
      pmos  DYN . . | CLK | VPWR | CLK | . . DYN     (break)   ...
    Input pads sit under the nmos; CLK's pad over the first pair's drain."""
    if len(inputs) % 2:
        raise ValueError("an OR rail takes inputs in pairs")
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    nev, pre, pads = [], [], {}
    for k in range(len(inputs) // 2):
        b = 6 * P * k
        a0, a1 = inputs[2 * k], inputs[2 * k + 1]
        brk = [("b",)] if k else []
        nev += brk + [("c", "DYN", b), ("g", a0, b + H2, w_eval, L0, "nfet_lvt"),
                      ("g", "CLK", b + 3 * H2, w_eval, L0, "nfet_lvt"), ("c", "VGND", b + 2 * P),
                      ("g", "CLK", b + 5 * H2, w_eval, L0, "nfet_lvt"), ("g", a1, b + 7 * H2, w_eval, L0, "nfet_lvt"),
                      ("c", "DYN", b + 4 * P)]
        pre += brk + [("c", "DYN", b), ("g", "CLK", b + 3 * H2, w_pre / 2, L0, "pfet"), ("c", "VPWR", b + 2 * P),
                      ("g", "CLK", b + 5 * H2, w_pre / 2, L0, "pfet"), ("c", "DYN", b + 4 * P)]
        pads[a0], pads[a1] = ("below", b), ("below", b + 3 * P)
    last = 6 * P * (len(inputs) // 2 - 1) + 4 * P
    return rail(nev, pre, pads, P, last + 2 * P, w_pre / 2, n_inv, w_inv_n, w_inv_p, dyn=dyn, y=y)


def _series_pull(inputs, footed, first):
    """A footed (footless) AND's pull-down from the rail: footer, the inputs from the
    last to the first (the first nearest DYN), DYN. Pads alternate under the nmos and
    in the lower channel, the one beside the footer's CLK pad under the nmos; `first`
    is where the pad of the input beside the rail side goes."""
    pull = [dense.gate("CLK", "clk")] if footed else []
    for k, a in enumerate(reversed(inputs)):
        if k:
            pull.append(dense.junction())
        pull.append(dense.gate(a, first if k % 2 == 0 else ("above" if first == "below" else "below")))
    return pull + [dense.contact("DYN", "up")]


def dseries_dense(name, inputs, footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, w_keep=None):
    """A single-rail domino AND of `inputs` (one input: a buffer) in the dense frame;
    of the two ways the pads can alternate, the narrower cell."""
    best = None
    for first in ("below", "above"):
        if first == "above" and len(inputs) < 2:
            continue
        try:
            c = dense.build(name, _series_pull(inputs, footed, first), footed, w_eval, w_pre, w_keep or w_pre,
                            n_inv, w_inv_n, w_inv_p)
        except ValueError:
            continue
        if best is None or c.sites < best.sites:
            best = c
    if best is None:
        raise ValueError(f"{name}: the dense frame has no arrangement for inputs {inputs}")
    return best


def dbuf(name, footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p):
    """Domino buffer: a one-input domino AND."""
    return dseries_dense(name, ["A"], footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p)


def dand(name, n, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, footed=True, w_keep=None):
    """Domino AND of inputs A, B, C, D (first n); the keeper w_keep (default w_pre)."""
    return dseries_dense(name, list("ABCD"[:n]), footed, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, w_keep)


def dor(name, n, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, w_keep=None, w_foot=None):
    """Footed domino OR of inputs A, B, C, D (first n): every branch over one footer,
    inputs between the footer node N1 and DYN contacts in turn:
      nmos  VGND | CLK | N1 | A | DYN | B | N1 | C | DYN | D | N1   (N1 joined on met1)
    One precharge device of w_pre, the footer w_foot (default w_eval); the keeper w_keep
    (default w_pre / 2)."""
    pull = [dense.gate("CLK", "clk"), dense.contact("N1")]
    for k, a in enumerate("ABCD"[:n]):
        pull += [dense.gate(a, "below"), dense.contact("DYN", "up") if k % 2 == 0 else dense.contact("N1")]
    return dense.build(name, pull, True, w_eval, w_pre, w_keep or snap(w_pre / 2), n_inv, w_inv_n, w_inv_p,
                       w_foot=w_foot)


def dmaj(name, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, w_keep=None, w_foot=None):
    """Footed domino majority (carry) of A, B, C on one shared tree over one footer:
    DYN-A-B-N1 (AB) and DYN-C-Z, Z-(A | B)-N1 (C(A+B)), six evaluate devices:
      nmos  VGND | CLK | N1 | A | Z | C | DYN | A . B | N1 | B | Z   (N1, Z on met1)
    Each input's second gate joins its first on a poly bar under the pads (A's passes
    under C's pad, B's under nothing). One precharge device of w_pre, the footer w_foot
    (default w_eval); the keeper w_keep (default w_pre)."""
    g, ct = dense.gate, dense.contact
    pull = [g("CLK", "clk"), ct("N1"), g("A", "bar"), ct("Z"), g("C"), ct("DYN", "up"), g("A"), dense.junction(),
            g("B"), ct("N1"), g("B", "bar"), ct("Z")]
    return dense.build(name, pull, True, w_eval, w_pre, w_keep or w_pre, n_inv, w_inv_n, w_inv_p, w_foot=w_foot)


def dand2_dual(name, w_and, w_or, w_pre_and, w_pre_or, n_inv, w_inv_n, w_inv_p):
    """Dual-rail (DCVS) AND/NAND: Y_h = A_h & B_h (series rail), Y_l = A_l | B_l
    (parallel rail); both low in precharge, exactly one high after evaluation."""
    return dual(name, [series_rail(["A_h", "B_h"], True, w_and, w_pre_and, n_inv, w_inv_n, w_inv_p, "DYN_Y_h", "Y_h"),
                       parallel_rail(["A_l", "B_l"], w_or, w_pre_or, n_inv, w_inv_n, w_inv_p, "DYN_Y_l", "Y_l")])


def sop_rail(products, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, dyn, y):
    """A footed rail whose output rises when any product is all high. Products come in
    mirrored pairs about a shared VGND, each with its own footer; pairs sit on separate
    diffusions; the gates of a product sit two pitches apart so that their pads do too
    (every pad under the nmos, "wide": the cell joins an input's pads on met2). The
    precharge sits over the first pair's footers; the other footers reach the CLK bar
    straight up.
      a pair:   nmos  DYN | x0 . | y0 | CLK | VGND | CLK | y1 | . x1 | DYN   (break) ...
                pmos  DYN (b) DYN | CLK | VPWR | CLK | DYN
      alone:    nmos  DYN | x0 . | y0 | CLK | VGND       pmos  DYN (b) DYN | CLK | VPWR
      one input first:  nmos  DYN | x0 | CLK | VGND | CLK | ...    pmos  DYN . | CLK | VPWR | ..."""
    if not products or any(len(p) < 1 for p in products):
        raise ValueError("sop_rail takes products of one input or more")
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    g = lambda net, x: ("g", net, x, w_eval, L0, "nfet_lvt")
    pre_n = min(len(products), 2)
    pg = lambda x: ("g", "CLK", x, w_pre / pre_n, L0, "pfet")
    nev, b = [], 0.0
    for k in range(0, len(products), 2):
        na = len(products[k])
        gnd = b + 2 * na * P                               # the pair's VGND column
        nev += ([("b",)] if k else []) + [("c", "DYN", b)]
        nev += [g(a, b + H2 + 2 * i * P) for i, a in enumerate(products[k])] + [g("CLK", gnd - H2), ("c", "VGND", gnd)]
        if k + 1 < len(products):
            end = gnd + 2 * len(products[k + 1]) * P
            nev += [g("CLK", gnd + H2)]
            nev += [g(a, end - H2 - 2 * i * P) for i, a in reversed(list(enumerate(products[k + 1])))]
            nev += [("c", "DYN", end)]
            b = end + 2 * P
        if k == 0:
            pre = [("c", "DYN", 0)] + ([("b",), ("c", "DYN", gnd - P)] if na > 1 else [])
            pre += [pg(gnd - H2), ("c", "VPWR", gnd)]
            if len(products) > 1:
                pre += [pg(gnd + H2), ("c", "DYN", gnd + P)]
    last = nev[-1][2]
    inv0 = last + (2 * P if nev[-1][1] == "DYN" else P)
    n0 = len(products[0])
    pads = {a: ("wide", None) for p in products for a in p}
    return rail(nev, pre, pads, (2 * n0 - 2) * P if n0 > 1 else P, inv0, w_pre / pre_n, n_inv, w_inv_n, w_inv_p,
                dyn=dyn, y=y)


def dxor2_dual(name, w_eval, w_pre, n_inv, w_inv_n, w_inv_p):
    """Dual-rail (DCVS) XOR/XNOR: Y_h = A_h B_l + A_l B_h, Y_l = A_h B_h + A_l B_l; each
    input drives one gate in each rail, joined on met2."""
    return dual(name, [sop_rail([("A_h", "B_l"), ("A_l", "B_h")], w_eval, w_pre, n_inv, w_inv_n, w_inv_p,
                                "DYN_Y_h", "Y_h"),
                       sop_rail([("A_h", "B_h"), ("A_l", "B_l")], w_eval, w_pre, n_inv, w_inv_n, w_inv_p,
                                "DYN_Y_l", "Y_l")])


def dha_dual(name, w_eval, w_pre, n_inv, w_inv_n, w_inv_p):
    """Dual-rail (DCVS) half adder: sum S = A ^ B (as dxor2_dual), carry C = A & B
    (C_h: one product A_h B_h; C_l: A_l or B_l); four rails, the inputs joined on met2."""
    w = (w_eval, w_pre, n_inv, w_inv_n, w_inv_p)
    return dual(name, [sop_rail([("A_h", "B_l"), ("A_l", "B_h")], *w, "DYN_S_h", "S_h"),
                       sop_rail([("A_h", "B_h"), ("A_l", "B_l")], *w, "DYN_S_l", "S_l"),
                       sop_rail([("A_h", "B_h")], w_eval, w_pre / 2, n_inv, w_inv_n, w_inv_p, "DYN_C_h", "C_h"),
                       sop_rail([("A_l",), ("B_l",)], *w, "DYN_C_l", "C_l")])


def _odd(names, parity):
    """The products of a dual-rail XOR of `names` with the given parity: each a choice
    of rail per input, the first input (the late one, nearest DYN) leading."""
    out = []
    for k in range(2 ** len(names)):
        bits = [(k >> i) & 1 for i in range(len(names))]
        if sum(bits) % 2 == parity:
            out.append(tuple(f"{a}_{'h' if b else 'l'}" for a, b in zip(names, bits)))
    return out


def _maj(names, rail_):
    """The products of a majority of three: every pair of inputs, on one rail."""
    a, b, c_ = (f"{x}_{rail_}" for x in names)
    return [(a, b), (c_, a), (b, c_)]


def dxor3_dual(name, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, ins=("C", "A", "B"), out="S"):
    """Dual-rail (DCVS) sum S = A ^ B ^ C: four products of three per rail."""
    w = (w_eval, w_pre, n_inv, w_inv_n, w_inv_p)
    return dual(name, [sop_rail(_odd(ins, 1), *w, f"DYN_{out}_h", f"{out}_h"),
                       sop_rail(_odd(ins, 0), *w, f"DYN_{out}_l", f"{out}_l")])


def fa_rails(a, b, ci, s, co, w_sum, w_carry, w_pre, n_inv, w_inv_n, w_inv_p):
    """The four rails of a dual-rail full adder: sum s = a ^ b ^ ci (carry-in first in
    every product: it is the late input, nearest DYN), carry co = maj(a, b, ci)."""
    ws, wc = (w_sum, w_pre, n_inv, w_inv_n, w_inv_p), (w_carry, w_pre, n_inv, w_inv_n, w_inv_p)
    return [sop_rail(_odd((ci, a, b), 1), *ws, f"DYN_{s}_h", f"{s}_h"),
            sop_rail(_odd((ci, a, b), 0), *ws, f"DYN_{s}_l", f"{s}_l"),
            sop_rail(_maj((ci, a, b), "h"), *wc, f"DYN_{co}_h", f"{co}_h"),
            sop_rail(_maj((ci, a, b), "l"), *wc, f"DYN_{co}_l", f"{co}_l")]


def dfa_dual(name, w_sum, w_carry, w_pre, n_inv, w_inv_n, w_inv_p):
    """Dual-rail (DCVS) full adder: S = A ^ B ^ CI, CO = maj(A, B, CI)."""
    return dual(name, fa_rails("A", "B", "CI", "S", "CO", w_sum, w_carry, w_pre, n_inv, w_inv_n, w_inv_p))


def dmcc(name, w_eval, w_pre, n_inv, w_inv_n, w_inv_p, bits=4):
    """Manchester carry chain in multiple-output domino (MODL): C(i+1) = G(i) + P(i) C(i),
    C0 = CI. Each carry has its own dynamic node (precharged, keeper, inverter): the
    answer to charge sharing along the chain is that every intermediate node is
    precharged. Node i+1 discharges through G(i), or through the pass device P(i) into
    node i; node 1 through G0, or P0 and CI in series.
      stage 1:     nmos  DYN | P0 . | CI | CLK | VGND | CLK | G0 | DYN
      stage i > 1: nmos  DYN(i-1) | P(i-1) | DYN . | G(i-1) | CLK | VGND
                   pmos  DYN . . . . . DYN | CLK | VPWR
    The pass device's outer contact (under the keeper's column) joins the previous
    stage's node on met2."""
    P, H2, L0 = r("gate.pitch"), r("gate.pitch") / 2, r("poly.width")
    g = lambda net, x: ("g", net, x, w_eval, L0, "nfet_lvt")
    w = (n_inv, w_inv_n, w_inv_p)
    # stage 1 has two precharge devices (one over each footer), each w_pre
    rails = [sop_rail([("P0", "CI"), ("G0",)], w_eval, 2 * w_pre, *w, "DYN_C1", "C1")]
    for i in range(2, bits + 1):
        nev = [("c", f"DYN_C{i - 1}", 0), g(f"P{i - 1}", H2), ("c", "DYN", P), g(f"G{i - 1}", 5 * H2),
               g("CLK", 7 * H2), ("c", "VGND", 4 * P)]
        pre = [("c", "DYN", 0), ("c", "DYN", 3 * P), ("g", "CLK", 7 * H2, w_pre, L0, "pfet"), ("c", "VPWR", 4 * P)]
        pads = {f"P{i - 1}": ("below", 0), f"G{i - 1}": ("below", 2 * P)}
        rails.append(rail(nev, pre, pads, 2 * P, 5 * P, w_pre, *w, dyn=f"DYN_C{i}", y=f"C{i}"))
    return _place(name, rails)


def dcmp42_dual(name, w_sum, w_carry, w_pre, n_inv, w_inv_n, w_inv_p):
    """Dual-rail (DCVS) 4:2 compressor: two full adders evaluated in one phase (a domino
    cascade inside the cell). The first adds X1 + X2 + X3 into the inner sum S1 and the
    carry out CO (which does not depend on CI); the second adds S1 + X4 + CI into S and
    C, S1 nearest its DYN (it arrives last). X1 + X2 + X3 + X4 + CI = S + 2 (C + CO).
    Rails: CO_h CO_l S1_h S1_l | S_h S_l C_h C_l, so that S1 runs only over the second
    adder's half."""
    w = (w_sum, w_carry, w_pre, n_inv, w_inv_n, w_inv_p)
    fa1 = fa_rails("X1", "X2", "X3", "S1", "CO", *w)
    return dual(name, fa1[2:] + fa1[:2] + fa_rails("X4", "CI", "S1", "S", "C", *w))
