"""Every cell: DRC 0 in both decks in context, LVS clean against its hand-written CDL."""
import pytest

from vukka import library

CELLS = library.names()

STATIC = ["inv_1", "inv_2", "inv_4", "inv_8", "inv_16", "buf_4", "buf_8", "buf_16",
          "clkbuf_4", "clkbuf_8", "clkbuf_16", "tie_1", "tap_1",
          "fill_1", "fill_2", "fill_4", "fill_8", "decap_4", "decap_8", "decap_12"]


def test_foundation_cells_exist():
    assert set(STATIC) <= set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_magic_drc_in_context(verified, cell):
    res = verified[cell]
    assert res["magic"] == 0, res["magic_rules"]


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_drc_in_context(verified, cell):
    res = verified[cell]
    assert res["klayout"] == 0, res["klayout_rules"]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(verified, cell):
    res = verified[cell]
    assert res["lvs_ok"], res["lvs"]


@pytest.mark.parametrize("cell", CELLS)
def test_pins_on_grid(cell):
    """Every signal pin holds an mcon-sized square centred on a site/track crossing
    whose met1 landing clears both rails (else the router has no access to it)."""
    from vukka.rules import r
    from vukka.draw import track_clear_of_rail
    c = library.build(cell)
    ylo = track_clear_of_rail()
    yhi = r("height") - ylo
    h = r("mcon.size") / 2
    for net, boxes in c.pins.items():
        ok = False
        for x0, y0, x1, y1 in boxes:
            for k in range(c.sites):
                x = r("pin.x0") + k * r("site.width")
                for j in range(r("tracks")):
                    y = r("pin.y0") + j * r("track.pitch")
                    if not ylo - 1e-9 <= y <= yhi + 1e-9:
                        continue
                    if x0 <= x - h + 1e-9 and x + h <= x1 + 1e-9 and y0 <= y - h + 1e-9 and y + h <= y1 + 1e-9:
                        ok = True
        assert ok, f"{cell}.{net} has no grid point"


def _vt_at_row_edges(gds):
    """Vt marker shapes (hvtp, lvtn) of a cell's GDS within half vt.space of its top or
    bottom edge."""
    import klayout.db as kdb
    from vukka.rules import r, layer, DBU
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    H, keep = round(r("height") / DBU), round(r("vt.space") / 2 / DBU)
    bad = []
    for lname in ("hvtp", "lvtn"):
        for p in kdb.Region(top.begin_shapes_rec(ly.layer(*layer(lname)))).merged().each():
            b = p.bbox()
            if b.bottom < keep or b.top > H - keep:
                bad.append(f"{lname} {b}")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_vt_markers_clear_the_row_edges(cell):
    """A Vt marker (hvtp, lvtn) keeps half vt.space from the cell's top and bottom edges:
    there a mirrored row's cell, any cell at any site, meets it, and two markers carried
    to the edge end a few nm apart at some offset (hvtp.2 in a routed block: dbuf_2's
    keeper strip, issue 16). No spacing between the ends works at every site offset."""
    assert _vt_at_row_edges(library.draw(cell)[1]) == [], cell


def test_vt_edge_check_catches_a_marker_at_the_edge(tmp_path):
    """The other side: dbuf_2 with its keeper's hvtp carried to the top edge, as it was
    drawn before, fails it."""
    import klayout.db as kdb
    from vukka.rules import r, layer, DBU
    ly = kdb.Layout()
    ly.read(str(library.draw("dbuf_2")[1]))
    top = ly.top_cell()
    li = ly.layer(*layer("hvtp"))
    b = kdb.Region(top.shapes(li)).bbox()
    top.shapes(li).insert(kdb.Box(b.left, b.bottom, b.right, round(r("height") / DBU)))
    ly.write(str(tmp_path / "dbuf_2.gds"))
    assert _vt_at_row_edges(tmp_path / "dbuf_2.gds"), "a marker at the top edge passed"


# ---- widths and areas (figures of the open list, vukka/brief.py) ---------------------------
def _outline(cell):
    """The drawn cell's prBoundary (um) from its GDS."""
    import klayout.db as kdb
    from vukka.rules import layer
    ly = kdb.Layout()
    ly.read(str(library.draw(cell)[1]))
    top = ly.top_cell()
    return kdb.Region(top.begin_shapes_rec(ly.layer(*layer("prBoundary")))).bbox().to_dtype(ly.dbu), ly, top


@pytest.mark.parametrize("cell", CELLS)
def test_width_in_sites(cell, figure):
    """The drawn outline is a whole number of sites wide and one row high; its width in
    sites is the figure the open list holds against the width targets."""
    from vukka.rules import r
    box, ly, top = _outline(cell)
    sites = box.width() / r("site.width")
    assert abs(sites - round(sites)) < 1e-6 and abs(box.height() - r("height")) < 1e-6, (cell, box)
    figure(f"sites.{cell}", round(sites), "sites")


def test_area_against_kit(figure):
    """Area ratios against the kit cells the issues' targets name (kit sizes from the
    kit's LEF, read at run time)."""
    from vukka import brief, compare
    for cell, (kit, k) in brief.KIT_AREA.items():
        box, _, _ = _outline(cell)
        ka = compare.kit_area(kit)
        assert ka > 0, kit
        figure(f"area_ratio.{cell}", round(box.width() * box.height() / (k * ka), 3), "x")


def device_problems(devs, rails):
    """What breaks the brief's device types in a domino schematic: the evaluation stack
    (every nfet between a dynamic node and VGND) nfet_01v8_lvt, the precharge and the
    output inverter's pmos pfet_01v8, the keeper a long-channel pfet_01v8_hvt."""
    from vukka.rules import device, r
    bad = []
    nf = [(nm, d, s, m) for nm, d, g, s, b, m, p in devs if "nfet" in m]
    for dyn, y in rails:
        stack, todo, seen = set(), [dyn], {dyn, "VPWR"}
        while todo:                      # every nfet reached from the dynamic node toward VGND
            node = todo.pop()
            for nm, d, s, m in nf:
                if node in (d, s):
                    stack.add((nm, m))
                    other = s if node == d else d
                    if other not in seen and other != "VGND" and not other.startswith("DYN"):
                        seen.add(other)
                        todo.append(other)
        keeper = [(nm, m, p) for nm, d, g, s, b, m, p in devs if "pfet" in m and dyn in (d, s) and g == y]
        pre = [(nm, m) for nm, d, g, s, b, m, p in devs if "pfet" in m and dyn in (d, s) and g == "CLK"]
        out = [(nm, m) for nm, d, g, s, b, m, p in devs if "pfet" in m and g == dyn and y in (d, s)]
        bad += [f"{dyn}: evaluation device {nm} is {m}" for nm, m in stack if m != device("nfet_lvt")]
        bad += [f"{dyn}: keeper {nm} is {m} l={p['l']}" for nm, m, p in keeper
                if m != device("pfet_hvt") or p["l"] <= r("poly.width")]
        bad += [f"{dyn}: precharge {nm} is {m}" for nm, m in pre if m != device("pfet")]
        bad += [f"{dyn}: output pmos {nm} is {m}" for nm, m in out if m != device("pfet")]
        bad += [f"{dyn}: no {k}" for k, v in (("evaluation stack", stack), ("keeper", keeper),
                                                ("precharge", pre), ("output pmos", out)) if not v]
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_device_types(cell):
    """areaid.standardc over the whole cell; a domino cell's devices as the brief types them."""
    import klayout.db as kdb
    from vukka import schematic
    from vukka.rules import layer
    box, ly, top = _outline(cell)
    std = kdb.Region(top.begin_shapes_rec(ly.layer(*layer("areaid.standardc"))))
    assert (kdb.Region(box.to_itype(ly.dbu)) - std).is_empty(), f"{cell}: areaid.standardc does not cover the cell"
    if library.is_domino(cell):
        assert device_problems(schematic.devices(cell), schematic.rails(cell)) == []


def test_device_types_catch_wrong_devices():
    """Each device kind replaced in a copy of dbuf_2's schematic is caught; the keeper at
    exactly minimum length is caught, one 5 nm longer passes."""
    from vukka import schematic
    devs, rails = schematic.devices("dbuf_2"), schematic.rails("dbuf_2")
    assert device_problems(devs, rails) == []

    def swap(name, **kw):
        return [(nm, d, g, s, b, kw.get("m", m), {**p, **kw.get("p", {})}) if nm == name else (nm, d, g, s, b, m, p)
                for nm, d, g, s, b, m, p in devs]
    assert device_problems(swap("XMEV", m="sky130_fd_pr__nfet_01v8"), rails)
    assert device_problems(swap("XMFT", m="sky130_fd_pr__nfet_01v8"), rails)
    assert device_problems(swap("XMPRE", m="sky130_fd_pr__pfet_01v8_hvt"), rails)
    assert device_problems(swap("XMP", m="sky130_fd_pr__pfet_01v8_hvt"), rails)
    assert device_problems(swap("XMK", m="sky130_fd_pr__pfet_01v8"), rails)
    assert device_problems(swap("XMK", p={"l": 0.15}), rails)
    assert device_problems(swap("XMK", p={"l": 0.155}), rails) == []
    assert device_problems([d for d in devs if d[0] != "XMK"], rails) == ["DYN: no keeper"]
