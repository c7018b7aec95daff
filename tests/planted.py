"""Planted faults for the bounds tests (tests/test_sim.py), each drawn AND in the
schematic alike, so that LVS passes and only the electrical check can catch it. Each
writes <cell>.gds and <cell>.cdl into a folder of the test (never into cells/). The
devices are found by what they are, not by name or place in today's layout:
- the keeper: the gate (poly over diff) under hvtp; in the CDL the pfet_01v8_hvt;
- a footer: an nmos gate whose poly is on the CLK net (KLayout's connectivity from the
  CLK label); in the CDL the nfets gated by CLK;
- the precharge device: its width is the cell script's w_pre, drawn by the cell's own
  generator with another value.
"""
import re

import klayout.db as kdb

from vukka import library
from vukka.rules import layer


def _layout(cell):
    c = library.build(cell)
    return c.layout, c.top


def _region(ly, top, name):
    return kdb.Region(top.begin_shapes_rec(ly.layer(*layer(name))))


def _replace(ly, top, name, region):
    li = ly.layer(*layer(name))
    top.shapes(li).clear()
    top.shapes(li).insert(region)


def _write(ly, wd, cell, cdl_text):
    wd.mkdir(parents=True, exist_ok=True)
    gds, cdl = wd / f"{cell}.gds", wd / f"{cell}.cdl"
    ly.write(str(gds))
    cdl.write_text(cdl_text)
    return gds, cdl


def keeper_length(cell, length, wd):
    """The keeper's channel cut to `length` (um), centred where it was, in the layout and
    the CDL."""
    ly, top = _layout(cell)
    dbu = ly.dbu
    poly, diff = _region(ly, top, "poly"), _region(ly, top, "diff")
    gates = (poly & diff & _region(ly, top, "hvtp")).merged()
    assert gates.count() >= 1, f"{cell}: no hvt gate drawn"
    new = poly.dup()
    L = int(round(length / dbu))
    for g in gates.each():
        b = g.bbox()
        # the channel runs where the diffusion goes on past the gate (source and drain)
        along_x = not (diff & kdb.Region(kdb.Box(b.left - 1, b.bottom, b.left, b.top))).is_empty()
        new -= kdb.Region(b)
        c = b.center()
        new += kdb.Region(kdb.Box(c.x - L // 2, b.bottom, c.x - L // 2 + L, b.top) if along_x
                          else kdb.Box(b.left, c.y - L // 2, b.right, c.y - L // 2 + L))
    _replace(ly, top, "poly", new.merged())
    text, n = re.subn(r"(sky130_fd_pr__pfet_01v8_hvt\b.*?\bl=)[\d.]+", rf"\g<1>{length:g}",
                      library.cdl(cell).read_text())
    assert n == gates.count(), (n, gates.count())
    return _write(ly, wd, cell, text)


def _clk_poly(ly, top):
    """The poly shapes on the CLK net (poly up to met2 through their contacts and vias;
    the CLK label on li1 or met1)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    mk = lambda n: l2n.make_layer(ly.layer(*layer(n)), n.replace(".", "_"))
    poly, licon, li1, mcon, met1, via, met2 = (mk(n) for n in ("poly", "licon1", "li1", "mcon", "met1", "via", "met2"))
    li_lbl = l2n.make_text_layer(ly.layer(*layer("li1.label")), "li1_label")
    m1_lbl = l2n.make_text_layer(ly.layer(*layer("met1.label")), "met1_label")
    for a, b in ((poly, licon), (licon, li1), (li1, mcon), (mcon, met1), (met1, via), (via, met2),
                 (li1, li_lbl), (met1, m1_lbl)):
        l2n.connect(a, b)
    for a in (poly, li1, met1, met2):
        l2n.connect(a)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    net = circ.net_by_name("CLK")
    assert net is not None, "no CLK net in the layout"
    return l2n.shapes_of_net(net, poly, True)


def short_footer(cell, wd):
    """Every footer's source joined to its drain: in the layout the poly over its channel
    is taken out (the diffusion runs on unbroken), in the CDL the footer goes and the net
    on its other side becomes VGND."""
    ly, top = _layout(cell)
    poly, diff = _region(ly, top, "poly"), _region(ly, top, "diff")
    nmos = diff - _region(ly, top, "nwell")
    footers = (_clk_poly(ly, top) & nmos).merged()
    assert footers.count() >= 1, f"{cell}: no footer drawn"
    # a poly piece the cut leaves with no contact and no gate (the endcap past the
    # diffusion) goes too: a floating node would leave the DC solution singular
    left = (poly - footers).merged()
    keep = left.interacting(_region(ly, top, "licon1")) + left.overlapping(diff)
    _replace(ly, top, "poly", keep.merged())
    lines = library.cdl(cell).read_text().splitlines()
    out, joined = [], []
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "Xx" and len(t) >= 6 and "nfet" in t[5] and t[2] == "CLK":
            joined.append(t[1] if t[3] == "VGND" else t[3])
            continue
        out.append(ln)
    assert len(joined) == footers.count(), (joined, footers.count())
    text = "\n".join(out) + "\n"
    for n in joined:
        text = re.sub(rf"(?<=\s){re.escape(n)}(?=\s)", "VGND", text)
    return _write(ly, wd, cell, text)


def narrow_precharge(cell, w_pre, wd):
    """The cell drawn by its own script with w_pre (the precharge device's width, which
    the keeper shares as drawn) set to w_pre; in the CDL the pfets gated by CLK and the
    keeper (the hvt pfet) at that width."""
    mod = library.load(cell)
    old = {}
    for name, fn in list(vars(mod).items()):
        if callable(fn) and getattr(fn, "__module__", "") == "vukka.domino":
            old[name] = fn
            setattr(mod, name, lambda *a, _fn=fn, **k: _fn(*a, **{**k, "w_pre": w_pre}))
    assert old, f"cells/{cell}.py draws with no vukka.domino generator"
    c = mod.build()
    text, n = re.subn(r"^(X\S+ \S+ (?:CLK \S+ \S+ sky130_fd_pr__pfet_01v8|\S+ \S+ \S+ sky130_fd_pr__pfet_01v8_hvt)\b.*?\bw=)[\d.]+",
                      rf"\g<1>{w_pre:g}", library.cdl(cell).read_text(), flags=re.M)
    assert n >= 2, n
    return _write(c.layout, wd, cell, text)
