"""Issue 17: the dual-rail cells redrawn on shared DCVS trees against the same cells before
(tests/cases/issue17_before.json, measured on the commit it names): every data and clock
arc of the committed tt Liberty at the bench's slew and load no more than 10 % slower, the
energy per cycle with the clock input counted at least 30 % lower (vukka/spec.py
REDRAWN_DCVS, vukka/redraw.py). The gates: each limit passes, just past it fails."""
import copy
import json
from pathlib import Path

import pytest

from vukka import liberty, redraw
from vukka.spec import REDRAWN_DCVS

BEFORE = json.loads((Path(__file__).parent / "cases" / "issue17_before.json").read_text())
CELLS = sorted(BEFORE["cells"])


@pytest.fixture(scope="module")
def tt_lib():
    """The committed tt Liberty (lib/), parsed."""
    return liberty.parse(liberty.lib_path("tt").read_text())


def test_before_taken_at_the_bench_point():
    """The before arcs were read at the point the arcs are read now: the bench's input
    ramp as the Liberty's transition, its load (a changed bench makes them incomparable)."""
    slew, load = redraw.bench_point()
    assert BEFORE["bench"]["liberty_transition_ns"] == pytest.approx(slew, abs=1e-7)
    assert BEFORE["bench"]["load_pF"] == pytest.approx(load, abs=1e-7)


@pytest.mark.parametrize("cell", CELLS)
def test_arcs_against_before(cell, tt_lib, figure):
    """Every delay arc (data, evaluate and precharge) of the cell in the committed tt
    Liberty at the bench point against its value before the redraw; every arc of the
    before set still there (else the test fails). The worst clock and data ratios are the
    figures the open list holds against arc_ratio_max (row redrawn.dcvs: a cell not yet
    redrawn, or redrawn slower, leaves it open)."""
    ratios, bad = redraw.arcs_against_before(BEFORE["cells"][cell], redraw.liberty_arcs(tt_lib, cell))
    figure(f"dcvs_ratio.clock.{cell}", ratios["clock"], "x")
    figure(f"dcvs_ratio.data.{cell}", ratios["data"], "x")
    missing = [b for b in bad if "absent after" in b or "no delay before" in b]
    assert missing == [], (cell, missing)
    assert ratios["clock"] is not None and ratios["data"] is not None, (cell, ratios)


@pytest.mark.parametrize("cell", CELLS)
def test_energy_against_before(cell, simulated, figure):
    """The energy per cycle at the bench (vukka sim at tt) with the clock input counted
    (supply energy plus the clock source's C*V^2) against before: measured (else the test
    fails), its ratio the figure the open list holds against energy_ratio_max."""
    r = simulated(cell)["corners"]["tt"]
    assert r["function"] == "pass", (cell, r["mismatches"])
    ratio, bad = redraw.energy_against_before(BEFORE["cells"][cell], redraw.energy_total(r))
    assert ratio is not None and ratio > 0, (cell, bad, r.get("energy_fJ"), r.get("clk_energy_fJ"))
    figure(f"dcvs_ratio.energy.{cell}", ratio, "x")


def _pick(rec, kind):
    return next(k for k, a in sorted(rec["arcs"].items()) if a["kind"] == kind)


def _scaled(rec, key, factor):
    arcs = copy.deepcopy(rec["arcs"])
    arcs[key]["ps"] = arcs[key]["ps"] * factor
    return arcs


@pytest.mark.parametrize("cell", CELLS)
def test_dcvs_criteria_at_their_limits(cell):
    """On each cell's before record: the same figures pass; a clock arc and a data arc
    at arc_ratio_max x pass and just past it fail; the energy at energy_ratio_max x
    passes and just past it fails, and unmeasured fails; an arc of the before set absent
    after fails (a clock arc, a data arc), and so does a before arc with no delay."""
    rec = BEFORE["cells"][cell]
    m, e = REDRAWN_DCVS["arc_ratio_max"], REDRAWN_DCVS["energy_ratio_max"]
    same = copy.deepcopy(rec["arcs"])
    assert redraw.arcs_against_before(rec, same)[1] == []
    for kind in ("clock", "data"):
        key = _pick(rec, kind)
        ratios, bad = redraw.arcs_against_before(rec, _scaled(rec, key, m))
        assert bad == [] and ratios[kind] == pytest.approx(m), (kind, ratios, bad)
        ratios, bad = redraw.arcs_against_before(rec, _scaled(rec, key, m + 1e-4))
        assert len(bad) == 1 and key in bad[0] and kind in bad[0], (kind, bad)
        gone = {k: v for k, v in same.items() if k != key}
        bad = redraw.arcs_against_before(rec, gone)[1]
        assert len(bad) == 1 and key in bad[0] and "absent" in bad[0], (kind, bad)
        gone[key] = dict(same[key], ps=None)
        assert redraw.arcs_against_before(rec, gone)[1]
    # faster arcs are no failure
    key = _pick(rec, "data")
    assert redraw.arcs_against_before(rec, _scaled(rec, key, 0.5))[1] == []
    e0 = rec["energy_total_fJ"]
    assert redraw.energy_against_before(rec, e0 * e) == (pytest.approx(e), [])
    assert redraw.energy_against_before(rec, e0 * (e + 1e-4))[1]
    assert redraw.energy_against_before(rec, e0)[1]
    assert redraw.energy_against_before(rec, None)[1]
    # the combined check fails on either part alone
    assert redraw.against_before(rec, same, e0 * e)[1] == []
    assert redraw.against_before(rec, _scaled(rec, key, m + 1e-4), e0 * e)[1]
    assert redraw.against_before(rec, same, e0 * (e + 1e-4))[1]
    bad_rec = copy.deepcopy(rec)
    bad_rec["arcs"][key]["ps"] = 0.0
    assert redraw.arcs_against_before(bad_rec, same)[1]


def test_energy_total_counts_the_clock():
    """energy_total is the supply's energy plus the clock source's, and None if the clock's
    was not measured (a bench without it cannot meet the criterion)."""
    assert redraw.energy_total({"energy_fJ": 100.0, "clk_energy_fJ": 20.5}) == pytest.approx(120.5)
    assert redraw.energy_total({"energy_fJ": 100.0}) is None
    assert redraw.energy_total({"clk_energy_fJ": 20.5}) is None


def test_liberty_arcs_read_every_delay_table(tt_lib):
    """liberty_arcs finds every cell_rise/cell_fall of a cell (here dbuf_2: its data arc,
    the clock's evaluate and precharge arcs), no constraint group, and reads a table at
    its own index points exactly (the interpolation's corners)."""
    arcs = redraw.liberty_arcs(tt_lib, "dbuf_2")
    assert {(a["related_pin"], a["pin"], a["table"], a["kind"]) for a in arcs.values()} == \
        {("A", "Y", "cell_rise", "data"), ("CLK", "Y", "cell_rise", "clock"), ("CLK", "Y", "cell_fall", "clock")}
    t = tt_lib.find("cell", "dbuf_2")[0].find("pin", "Y")[0].find("timing", related_pin="A")[0]
    i1, i2, rows = liberty.table(t.find("cell_rise")[0])
    key = redraw.arc_key("A", "Y", t.attrs["timing_type"], t.attrs.get("timing_sense"), "cell_rise")
    for i, j in ((0, 0), (2, 3), (6, 6)):
        assert redraw.liberty_arcs(tt_lib, "dbuf_2", (i1[i], i2[j]))[key]["ps"] == pytest.approx(rows[i][j] * 1e3, abs=0.01)
    with pytest.raises(KeyError):
        redraw.liberty_arcs(tt_lib, "nand9_7")
