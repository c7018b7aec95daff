"""LEF of the library: the SITE and one MACRO per cell, from the cell's own drawing.

Signal pins are the cell's li1 pin boxes exactly (Cell.pins); VPWR/VGND are the met1
rails (with the li1 rails under them); VPB is the drawn nwell, VNB the p-substrate
below it. OBS: every other li1 (kept 0.085 um inside the cell edge, so a neighbour's
li1 at the edge is not blocked twice), every met1 that is not a rail, and every met2
(the joins of a dual-rail cell's shared inputs).
"""
import re

import klayout.db as kdb

from . import library, model, characterize as ch
from .rules import r, layer, DBU
from .tools import ROOT, VukkaError

LI_INSET = 0.085


def lef_path(outdir=None):
    return (outdir or ROOT / "lib") / "vukka.lef"


def _n(v):
    return f"{v:.3f}"


def _rect(b):
    return f"RECT {_n(b[0])} {_n(b[1])} {_n(b[2])} {_n(b[3])} ;"


def _boxes(region):
    """Rectangles of a merged Manhattan region, sorted (deterministic text)."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(0):
            b = t.bbox()
            out.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(tuple(round(x, 3) for x in b) for b in out)


def _region(c, lname):
    return kdb.Region(c.top.shapes(c.layout.layer(*layer(lname))))


def _box(b):
    return kdb.Box(*(int(round(v / DBU)) for v in b))


def macro_class(cell):
    if cell.startswith("tap"):
        return "CORE WELLTAP"
    if cell.startswith(("fill", "decap")):
        return "CORE SPACER"
    return "CORE"


def site():
    w, h = r("site.width"), r("height")
    return [f"SITE {r('site.name')}", "  CLASS CORE ;", f"  SIZE {_n(w)} BY {_n(h)} ;", "  SYMMETRY X Y ;",
            f"END {r('site.name')}", ""]


def macro(cell):
    c = library.build(cell)
    W, H = c.W, c.H
    ins, outs, clk = model.pins(cell)
    sups = ch.supplies(cell)
    hm, hl = r("rail.m1_width") / 2, r("rail.li_width") / 2
    rails_m1 = {"VGND": (0, -hm, W, hm), "VPWR": (0, H - hm, W, H + hm)}
    rails_li = {"VGND": (0, -hl, W, hl), "VPWR": (0, H - hl, W, H + hl)}
    L = [f"MACRO {cell}", f"  CLASS {macro_class(cell)} ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {_n(W)} BY {_n(H)} ;", "  SYMMETRY X Y ;", f"  SITE {r('site.name')} ;"]
    pins = {p: d for d in ("INPUT", "OUTPUT") for p in (ins + ([clk] if clk else []) if d == "INPUT" else outs)}
    for p in sorted(pins):
        if p not in c.pins:
            raise VukkaError(f"cell {cell}: pin {p} has no li1 pin shape in the layout")
        L += [f"  PIN {p}", f"    DIRECTION {pins[p]} ;", f"    USE {'CLOCK' if p == clk else 'SIGNAL'} ;",
              "    PORT", "      LAYER li1 ;"]
        L += [f"        {_rect(b)}" for b in sorted(c.pins[p])]
        L += ["    END", f"  END {p}"]
    nw = _region(c, "nwell")
    for s in sorted(sups):
        L += [f"  PIN {s}", "    DIRECTION INOUT ;", f"    USE {'POWER' if s in ('VPWR', 'VPB') else 'GROUND'} ;",
              "    PORT"]
        if s in rails_m1:
            L += ["      LAYER met1 ;", f"        {_rect(rails_m1[s])}", "      LAYER li1 ;", f"        {_rect(rails_li[s])}"]
        elif s == "VPB":
            if nw.is_empty():
                raise VukkaError(f"cell {cell}: VPB but no nwell")
            L += ["      LAYER nwell ;"] + [f"        {_rect(b)}" for b in _boxes(nw)]
        else:
            L += ["      LAYER pwell ;", f"        {_rect((0, 0, W, r('nwell.bottom')))}"]
        L += ["    END", f"  END {s}"]
    li = _region(c, "li1") - kdb.Region([_box(b) for bs in c.pins.values() for b in bs]) \
        - kdb.Region([_box(b) for b in rails_li.values()])
    li &= kdb.Region(_box((LI_INSET, LI_INSET, W - LI_INSET, H - LI_INSET)))
    m1 = (_region(c, "met1") - kdb.Region([_box(b) for b in rails_m1.values()])) & kdb.Region(_box((0, 0, W, H)))
    m2 = _region(c, "met2") & kdb.Region(_box((0, 0, W, H)))          # in-cell joins only, never pins
    obs = [("li1", _boxes(li)), ("met1", _boxes(m1)), ("met2", _boxes(m2))]
    if any(b for _, b in obs):
        L.append("  OBS")
        for lname, bs in obs:
            if bs:
                L += [f"    LAYER {lname} ;"] + [f"      {_rect(b)}" for b in bs]
        L.append("  END")
    L += [f"END {cell}", ""]
    return "\n".join(L)


def merged(cells, libdir=None):
    """The library's LEF from each cell's macro under build/lib/ (or the folder of
    results libdir)."""
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""] + site()
    for c in sorted(cells):
        p = ch.cell_dir(c, libdir) / f"{c}.lef"
        if not p.exists():
            raise VukkaError(f"cell {c}: no LEF macro ({p}; run vukka lib {c})")
        parts.append(p.read_text())
    return "\n".join(parts) + "END LIBRARY\n"


# ---- the checker: LEF pins against the layout's pin shapes -------------------------
def parse_pins(text):
    """{macro: {pin: {layer: [rects]}}} from LEF text."""
    out, macro, pin, lay = {}, None, None, None
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro, pin = t[1], None
            out[macro] = {}
        elif t[0] == "PIN" and macro:
            pin = t[1]
            out[macro][pin] = {}
        elif t[0] == "END" and pin and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "LAYER" and pin:
            lay = t[1]
        elif t[0] == "RECT" and pin:
            out[macro][pin].setdefault(lay, []).append(tuple(round(float(x), 3) for x in t[1:5]))
    return out


def layout_pins(gds, cell):
    """{net: sorted li1 pin boxes} read from a GDS: li1.pin boxes named by the li1
    label inside each (independent of the drawing code's own pin list)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    pins = [s.box for s in top.shapes(ly.layer(*layer("li1.pin"))).each() if s.is_box()]
    labels = [(s.text.string, s.text.x, s.text.y) for s in top.shapes(ly.layer(*layer("li1.label"))).each() if s.is_text()]
    out = {}
    for b in pins:
        names = {n for n, x, y in labels if b.contains(kdb.Point(x, y))}
        if len(names) != 1:
            raise VukkaError(f"{gds}: li1 pin box {b} carries labels {sorted(names)}")
        out.setdefault(names.pop(), []).append(tuple(round(v * DBU, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return {n: sorted(v) for n, v in out.items()}


def check(lef_text, cells=None):
    """Problems (list of text) where a LEF signal pin differs from the layout's pin shapes."""
    got = parse_pins(lef_text)
    bad = []
    for cell in sorted(cells or got):
        if cell not in got:
            bad.append(f"{cell}: no MACRO")
            continue
        _, gds = library.draw(cell)
        want = layout_pins(gds, cell)
        for p in sorted(set(want) | {p for p in got[cell] if not re.match(r"V(PWR|GND|PB|NB)$", p)}):
            lef = sorted(got[cell].get(p, {}).get("li1", []))
            if lef != want.get(p, []):
                bad.append(f"{cell}/{p}: LEF li1 {lef} != layout pin shapes {want.get(p, [])}")
    return bad
