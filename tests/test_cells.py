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
