"""ngspice on the Magic-extracted netlists: function against the Verilog models at a
typical and a slow corner, and the behaviours the domino circuits must show."""
import json
import re
from pathlib import Path

import pytest

from vukka import library, model, sim, spice, margin
from vukka.tools import VukkaError

CELLS = library.names()
DOMINO = [n for n in CELLS if library.is_domino(n)]
LATCHES = [n for n in CELLS if library.is_latch(n)]
FLOPS = [n for n in CELLS if library.is_flop(n)]


@pytest.mark.parametrize("cell", CELLS)
def test_function_tt_ss(cell, simulated):
    rep = simulated(cell)
    for c, r in rep["corners"].items():
        assert r["function"] == "pass", (c, r["mismatches"])


@pytest.mark.parametrize("cell", DOMINO)
def test_domino_arcs_measured(cell, simulated):
    rep = simulated(cell)
    for c, r in rep["corners"].items():
        assert r["a_y_ps"] and r["pre_y_ps"] and r["energy_fJ"] > 0 and r["cin_fF"] > 0
        if library.is_footed(cell):
            assert r["clk_y_ps"]
    assert rep["corners"]["ss"]["a_y_ps"] > rep["corners"]["tt"]["a_y_ps"]


def test_domino_trips_lower_than_static():
    trips = sim.trip_points(["dbuf_2", "dbuf_4", "dbuf_8", "buf_4", "buf_8", "buf_16"])
    assert max(trips[d] for d in ("dbuf_2", "dbuf_4", "dbuf_8")) < min(trips[s] for s in ("buf_4", "buf_8", "buf_16"))


@pytest.mark.parametrize("cell", DOMINO)
def test_one_rise_per_evaluate(cell):
    assert sim.rises_per_evaluate(cell) == [1, 1, 1]


def test_rise_count_sees_glitches():
    """The same pulses through a static buffer rise twice per window: the count can fail."""
    assert all(n >= 2 for n in sim.rises_per_evaluate("buf_4"))


def test_bad_corner():
    with pytest.raises(VukkaError, match="unknown corner 'nokit'"):
        sim.run("inv_1", "tt,nokit")


@pytest.mark.parametrize("cell", DOMINO)
def test_margins_pass(cell):
    rep = margin.run(cell, "tt,ss,ff")
    assert rep["pass"], margin.table(rep)


def test_widened_keeper_is_rejected():
    """Planted fault: the keeper widened (and shortened) until it beats the slow-corner
    pull-down."""
    wide = lambda t: re.sub(r"(sky130_fd_pr__pfet_01v8_hvt .*?)w=[\d.]+ l=[\d.]+", r"\1w=4.2 l=0.15", t)
    rep = margin.run("dbuf_2", "tt,ss", edit=wide)
    assert not rep["pass"]
    assert "keeper" in rep["corners"]["ss"]["failed"]


def test_keeper_gate_contact_removed_fails_margin():
    """Planted fault: the keeper's only gate contact removed (LVS catches it too, see
    test_damaged): the keeper is dead and the margin check says so."""
    from test_damaged import _damaged_gds, _shapes
    from vukka.rules import r as rule

    def damage(c):
        sh = _shapes(c, "licon1")
        lo = int(round(rule("chan.low") / c.layout.dbu))
        pads = sorted((s for s in sh.each() if s.box.center().y == lo), key=lambda s: s.box.center().x)
        sh.erase(pads[0])
    _, gds = _damaged_gds("dbuf_2", "keeper_margin", damage)
    rep = margin.run("dbuf_2", "tt,ss", gds=gds)
    assert not rep["pass"] and "keeper" in rep["corners"]["tt"]["failed"]


def test_supply_test_catches_a_short():
    """The stated test of cells with no logic fails a fill with its rails shorted."""
    from test_damaged import _damaged_gds, _shapes
    import klayout.db as kdb
    from vukka.rules import r as rule

    def damage(c):       # an li1 bar from the VGND rail to the VPWR rail
        x = int(round(rule("pin.x0") / c.layout.dbu))
        h = int(round(rule("height") / c.layout.dbu))
        _shapes(c, "li1").insert(kdb.Box(x - 85, 0, x + 85, h))
    _, gds = _damaged_gds("fill_2", "short", damage)
    rep = sim.run("fill_2", "tt", gds=gds)
    assert rep["corners"]["tt"]["function"] == "FAIL"


def test_supply_test_catches_a_dead_decap():
    """...and a decap whose only gate contact is removed (its capacitance is gone)."""
    from test_damaged import _damaged_gds, _shapes
    from vukka.rules import r as rule

    def damage(c):
        sh = _shapes(c, "licon1")
        hi = int(round(rule("chan.high") / c.layout.dbu))
        pads = [s for s in sh.each() if s.box.center().y == hi]
        assert len(pads) == 1
        sh.erase(pads[0])
    _, gds = _damaged_gds("decap_8", "deadcap", damage)
    rep = sim.run("decap_8", "tt", gds=gds)
    assert rep["corners"]["tt"]["function"] == "FAIL"


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_holds_against_domino_precharge(cell, simulated):
    """Setup and hold are found, and the latch has closed before a domino D's precharge
    fall arrives (dbuf_2's CLK-fall -> Y-fall on the same bench), at every corner run."""
    lat, dom = simulated(cell)["corners"], simulated("dbuf_2")["corners"]
    assert set(lat) == set(dom) == {"tt", "ss", "ff"}
    for c, r in lat.items():
        assert r["setup_ps"] is not None and r["hold_ps"] is not None, (c, r)
        assert r["hold_ps"] < dom[c]["pre_y_ps"], (c, r["hold_ps"], dom[c]["pre_y_ps"])


@pytest.mark.parametrize("cell", FLOPS)
def test_flop_checks_found(cell, simulated):
    """Setup, hold, recovery and removal are found inside the searched window at tt and ss
    (a check on the window's edge is no measurement and fails the function run), setup
    plus hold of each D edge is a positive window, and ss is slower than tt."""
    rep = simulated(cell)["corners"]
    for c, r in rep.items():
        assert r["function"] == "pass", (c, r["mismatches"])
        assert r["setup_r_ps"] + r["hold_r_ps"] > 0 and r["setup_f_ps"] + r["hold_f_ps"] > 0, r
        assert r["recovery_ps"] + r["removal_ps"] > 0, r
    assert rep["ss"]["clkq_r_ps"] > rep["tt"]["clkq_r_ps"]


# ---- issue 15: the dense rows no slower and no hungrier than the cells they replace ----------
BEFORE = json.loads((Path(__file__).parent / "cases" / "issue15_before.json").read_text())


@pytest.mark.parametrize("cell", sorted(BEFORE["cells"]))
def test_dense_rows_no_slower(cell, simulated, figure):
    """At the bench (tt), the redrawn cell's slowest clock arc and slowest data arc are at
    most 5 % slower and its energy per cycle not higher than before the dense rows
    (tests/cases/issue15_before.json, measured the same way on commit e009c61)."""
    ratios, bad = sim.against_before(BEFORE["cells"][cell], simulated(cell)["corners"]["tt"])
    for k, v in ratios.items():
        figure(f"redrawn.{cell}.{k}", v, "x")
    assert bad == [], (cell, ratios)


def test_against_before_limits():
    """The redraw criterion at its limits: a slowest arc 1.05x passes, 1.0501x fails (each
    kind: clock, data); energy 1.0x passes, 1.0001x fails; a footless cell (no clk_y) is
    held by its precharge arc."""
    from vukka.spec import REDRAWN
    base = {"clk_y_ps": 100.0, "a_y_ps": 100.0, "pre_y_ps": 200.0, "energy_fJ": 100.0}
    m = REDRAWN["arc_ratio_max"]
    assert sim.against_before(base, dict(base))[1] == []
    assert sim.against_before(base, dict(base, pre_y_ps=200.0 * m))[1] == []
    assert sim.against_before(base, dict(base, pre_y_ps=200.0 * (m + 1e-4)))[1]
    # the evaluate arc may grow up to the old slowest clock arc's limit, not past it
    assert sim.against_before(base, dict(base, clk_y_ps=200.0 * m))[1] == []
    assert sim.against_before(base, dict(base, clk_y_ps=200.0 * (m + 1e-4)))[1]
    assert sim.against_before(base, dict(base, a_y_ps=100.0 * m))[1] == []
    assert sim.against_before(base, dict(base, a_y_ps=100.0 * (m + 1e-4)))[1]
    assert sim.against_before(base, dict(base, energy_fJ=100.0 * REDRAWN["energy_ratio_max"]))[1] == []
    assert sim.against_before(base, dict(base, energy_fJ=100.0 * (REDRAWN["energy_ratio_max"] + 1e-4)))[1]
    nf = {"clk_y_ps": None, "a_y_ps": 100.0, "pre_y_ps": 200.0, "energy_fJ": 100.0}
    assert sim.against_before(nf, dict(nf, pre_y_ps=200.0 * (m + 1e-4)))[1]
