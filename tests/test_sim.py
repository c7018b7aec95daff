"""ngspice on the Magic-extracted netlists: function against the Verilog models at a
typical and a slow corner, and the behaviours the domino circuits must show."""
import json
import re
from pathlib import Path

import pytest

import planted
from vukka import bounds, library, lvs, model, sim, spice, margin
from vukka.spec import LIB_CORNERS, MARGIN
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
    import klayout.db as kdb
    from test_damaged import _damaged_gds, _shapes
    from vukka.rules import layer

    def damage(c):
        # the keeper's gate contact, found by what it is (not by its place, which the
        # dense rows moved): a licon1 off the diffusion on the poly of the hvt gate
        region = lambda n: kdb.Region(c.top.begin_shapes_rec(c.layout.layer(*layer(n))))
        poly, diff = region("poly"), region("diff")
        kpoly = poly.merged().interacting(poly & diff & region("hvtp"))
        sh = _shapes(c, "licon1")
        pads = [s for s in sh.each() if not kdb.Region(s.box).inside(kpoly).is_empty()
                and kdb.Region(s.box).interacting(diff).is_empty()]
        assert len(pads) == 1, pads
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


# ---- bounds (vukka/bounds.py): keeper slow-down, precharge time, footed hold ----------
FOOTED = [n for n in DOMINO if library.is_footed(n)]


@pytest.mark.parametrize("cell", FOOTED)
def test_footed_holds_in_precharge(cell, bounded):
    """Every input high through a whole precharge phase: every output stays low, at every
    Liberty corner, on the extracted netlist."""
    rep = bounded(cell)
    h = rep["hold"]
    assert h is not None and set(h["corners"]) == set(LIB_CORNERS), h
    assert h["pass"], bounds.table(rep)


@pytest.mark.parametrize("cell", DOMINO)
def test_keeper_slowdown_bounded(cell, bounded, figure):
    """Every dynamic node has a keeper, and the keeper is not too strong: its current at
    most keeper_ratio_max of the weakest pull-down path's at the slow corner, every rail
    (no slow-down fraction separates today's cells from a planted strong keeper: spec
    MARGIN says why). The slow-down of the slowest evaluate arc caused by the keeper's
    fight (against the same extracted cell whose keepers carry a thousandth of their
    current, their gate load kept) is measured and recorded. Its lower bound
    (keeper_ratio_min) is test_margins_pass's."""
    rep = bounded(cell)
    k = rep["keeper"]
    assert all(k["keepers"].values()), k["keepers"]
    assert k["arcs"] and not k["problems"], k["problems"]
    # the reference's keepers did lose their current (read back from ngspice)
    assert k["nofight_mulu0"] and all(v == pytest.approx(MARGIN["keeper_nofight_mu"]) for v in k["nofight_mulu0"])
    s = k["slowest"]
    assert s["with_ps"] > 0 and s["nofight_ps"] > 0 and abs(k["slowdown"]) < 1, s
    figure(f"keeper_slowdown.{cell}", k["slowdown"], "x")
    figure(f"keeper_ratio.{cell}", k["ratio"], "x")
    assert k["pass"], bounds.table(rep)


@pytest.mark.parametrize("cell", DOMINO)
def test_precharge_dyn_in_time(cell, bounded):
    """At the slow corner with the largest Liberty load every dynamic node is above
    precharge_dyn_at of VDD within precharge_dyn_max of CLK's fall."""
    rep = bounded(cell)
    p = rep["precharge"]
    assert not p["problems"], p["problems"]
    assert p["dyn_in_time"], bounds.table(rep)


@pytest.mark.parametrize("cell", DOMINO)
def test_precharge_in_time(cell, bounded, figure):
    """At the slow corner with the largest Liberty load, the whole precharge (dynamic
    nodes up, every rail output below precharge_out_at of VDD) from CLK's fall fits the
    clock's low phase, and the committed Liberty's min_pulse_width_low of CLK covers it
    (the figures also go to the open list, brief row margin.precharge)."""
    rep = bounded(cell)
    p = rep["precharge"]
    assert not p["problems"], p["problems"]
    assert p["dyn_ps"] and p["out_ps"] and p["mpw_low_ps"], p
    # the output falls after its dynamic node rises (the inverter follows it), within
    # the bench's precharge window
    assert 0 < p["dyn_ps"] < p["out_ps"] == p["time_ps"] < MARGIN["precharge_window"] * 1e12, p
    figure(f"precharge_ns.{cell}", p["time_ps"] / 1000, "ns")
    figure(f"pulse_cover.{cell}", p["mpw_low_ps"] / p["time_ps"], "x")
    assert p["in_phase"] and p["covered"], bounds.table(rep)


def _planted_lvs_clean(cell, gds, cdl, wd):
    """The planted fault is drawn and in the schematic alike: LVS cannot see it."""
    sp = lvs.extract(gds, cell, wd, cdl=cdl)
    ok, msg, _ = lvs.netgen_lvs(sp, cell, cdl, wd)
    assert ok, msg


def test_shorted_footer_fails_the_hold(tmp_path):
    """Planted: dand2_2 with its footer's source and drain joined, in the layout and the
    CDL alike: LVS passes, the footed hold fails at every corner."""
    gds, cdl = planted.short_footer("dand2_2", tmp_path)
    _planted_lvs_clean("dand2_2", gds, cdl, tmp_path)
    rep = bounds.run("dand2_2", gds=gds, cdl=cdl, wd=tmp_path / "bounds")
    assert not rep["hold"]["pass"]
    assert all(not h["pass"] for h in rep["hold"]["corners"].values()), rep["hold"]


def test_short_keeper_fails_the_slowdown_bound(tmp_path, bounded):
    """Planted: dbuf_2's keeper at L 0.15 (not 1.0), in the layout and the CDL alike: LVS
    passes, the keeper is much stronger (its ratio), slows the slowest arc more than
    dbuf_2's, and the keeper's upper bound fails."""
    gds, cdl = planted.keeper_length("dbuf_2", 0.15, tmp_path)
    _planted_lvs_clean("dbuf_2", gds, cdl, tmp_path)
    m = margin.run("dbuf_2", "ss", gds=gds)
    assert m["corners"]["ss"]["keeper_ratio"] > 0.15, m["corners"]["ss"]
    rep = bounds.run("dbuf_2", gds=gds, cdl=cdl, wd=tmp_path / "bounds")
    assert rep["keeper"]["slowdown"] > bounded("dbuf_2")["keeper"]["slowdown"], bounds.table(rep)
    assert not rep["keeper"]["problems"] and not rep["keeper"]["pass"], bounds.table(rep)


def test_minimum_precharge_fails_the_precharge_bound(tmp_path, bounded):
    """Planted: dbuf_8 with its precharge device at the minimum width (w_pre 0.42, not
    0.84), drawn by its own script and in the CDL alike: LVS passes, its dynamic node
    precharges slower than dbuf_8's, and the dynamic node's precharge bound fails."""
    gds, cdl = planted.narrow_precharge("dbuf_8", 0.42, tmp_path)
    _planted_lvs_clean("dbuf_8", gds, cdl, tmp_path)
    rep = bounds.run("dbuf_8", gds=gds, cdl=cdl, wd=tmp_path / "bounds")
    assert rep["precharge"]["dyn_ps"] > bounded("dbuf_8")["precharge"]["dyn_ps"]
    assert not rep["precharge"]["problems"] and not rep["precharge"]["dyn_in_time"], bounds.table(rep)


def test_keeper_bound_gates_at_their_limits():
    """The keeper is bounded both ways: its ratio at keeper_ratio_min passes and just
    below fails; at keeper_ratio_max passes and just above fails."""
    lo, hi = MARGIN["keeper_ratio_min"], MARGIN["keeper_ratio_max"]
    assert margin.keeper_ratio_ok(lo) and margin.keeper_ratio_ok(lo * 1.001)
    assert not margin.keeper_ratio_ok(lo * 0.999) and not margin.keeper_ratio_ok(None)
    assert bounds.keeper_ratio_below(hi) and bounds.keeper_ratio_below(hi * 0.999)
    assert not bounds.keeper_ratio_below(hi * 1.001) and not bounds.keeper_ratio_below(None)


def test_precharge_gates_at_their_limits():
    """The dynamic node's precharge time at precharge_dyn_max passes and just above fails;
    the whole precharge at precharge_max (the low phase) is within it and just above is
    not; a Liberty min_pulse_width_low equal to the precharge time covers it and just
    below does not."""
    d = MARGIN["precharge_dyn_max"]
    assert bounds.precharge_dyn_ok(d) and bounds.precharge_dyn_ok(d * 0.999)
    assert not bounds.precharge_dyn_ok(d * 1.001) and not bounds.precharge_dyn_ok(None)
    t = MARGIN["precharge_max"]
    assert bounds.precharge_ok(t) and bounds.precharge_ok(t * 0.999)
    assert not bounds.precharge_ok(t * 1.001) and not bounds.precharge_ok(None)
    assert bounds.pulse_covers(t, t) and bounds.pulse_covers(t * 1.001, t)
    assert not bounds.pulse_covers(t * 0.999, t) and not bounds.pulse_covers(None, t)


def test_footed_hold_gate_at_its_limit():
    y = MARGIN["hold_pre_max"]
    assert bounds.footed_hold_ok(y) and bounds.footed_hold_ok(y * 0.999)
    assert not bounds.footed_hold_ok(y * 1.001) and not bounds.footed_hold_ok(None)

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


def test_max_capacitance_is_the_largest_load_precharged_in_the_phase():
    """dbuf_2's committed max_capacitance (below the table's rule: its precharge sets it)
    is precharged within the limit at the slow corner, and 5 % more load is not."""
    from vukka import characterize, precharge
    from vukka.tools import workdir
    cell, slow = "dbuf_2", MARGIN["slow_corner"]
    load = bounds.max_load(cell)
    assert load < characterize.loads(cell)[-1] - 1e-9, "dbuf_2's max_capacitance is the rule's"
    t = precharge.times(cell, precharge.netlist(cell), [load, load * 1.05], [slow],
                        workdir("precharge", cell, "largest"))[slow]
    assert t[0] is not None and t[0] <= precharge.limit(), t
    assert t[1] is not None and t[1] > precharge.limit(), t
