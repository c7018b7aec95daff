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
    rep = _margin(cell)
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


# ---- issue 17: every input order on the dual-rail cells; charge sharing on the tree's internal nodes ----
import itertools                                   # noqa: E402

from vukka import orders, schematic               # noqa: E402
from vukka.spec import SIM                         # noqa: E402

DCVS = ("drand2_2", "drxor2_2", "drxor3_2", "drha_2")
_MARGINS = {}


def _margin(cell):
    """vukka margin of a cell at tt, ss and ff, run once per session (test_margins_pass
    and the internal-node test read the same run)."""
    if cell not in _MARGINS:
        _MARGINS[cell] = margin.run(cell, "tt,ss,ff")
    return _MARGINS[cell]


@pytest.mark.parametrize("cell", DCVS)
def test_every_order_dual_rail(cell, figure):
    """Every valid input code in every order in which its input pairs arrive (staggered in
    one evaluate phase), at tt, ss and ff on the extracted netlist: the rail of each output
    pair that must stay low stays below MARGIN glitch_max, the other ends above SIM high.
    The bench applied every code in every order (none left out), and measured every case."""
    rep = orders.run(cell, "tt,ss,ff")
    prs = model.pairs(cell)
    codes = [r for r in model.truth(cell) if r.get("phase") == "eval"]
    assert rep["codes"] == len(codes) == 2 ** len(prs)
    want = {(orders.code_name(cell, {n: r[n] for n in model.pins(cell)[0]}), ",".join(o))
            for r in codes for o in itertools.permutations(prs)}
    for c, r in rep["corners"].items():
        assert {(x["code"], x["order"]) for x in r["cases"]} == want, c
        assert len(r["cases"]) == len(want) and r["wrong_max"] is not None and r["right_min"] is not None, c
    figure(f"orders_low_rail.{cell}", max(r["wrong_max"] for r in rep["corners"].values()), "VDD")
    assert set(rep["corners"]) == {"tt", "ss", "ff"} and rep["pass"], orders.table(rep)


def test_every_order_gate_at_its_limits():
    """One case's verdict on its figures: the low rail just below glitch_max passes, at it
    and just above fails (the limit is exclusive, as vukka margin's sharing criterion);
    the rising rail just above SIM high passes, at it (not read as a 1) and below fails;
    a figure not measured fails."""
    g, h = MARGIN["glitch_max"], SIM["high"]
    ok = lambda w, r: orders.verdict({"wrong": w, "right": r}) == []
    assert ok(g * 0.999, h * 1.001) and ok(0.0, 1.0)
    assert not ok(g, h * 1.001) and not ok(g * 1.001, h * 1.001)
    assert not ok(g * 0.999, h) and not ok(g * 0.999, h * 0.999)
    assert not ok(None, h * 1.001) and not ok(g * 0.999, None)


def _waits_for_second_input(cell):
    """Planted: a pull-down on one rail's dynamic node that conducts only while the first
    input pair's high rail is up and the second pair has not arrived (a NOR of its two
    rails gates it): the rail of the first output pair that must stay low for some code
    with that high rail (the low rail if it is such a rail). Only an order in which the
    first pair arrives before the second can discharge it. Returns (edit of the extracted
    netlist, victim rail, first pair, second pair)."""
    first, second = list(model.pairs(cell))[:2]
    (ah, _), (bh, bl) = model.pairs(cell)[first], model.pairs(cell)[second]
    _, h, l = orders.watched(cell)[0]
    stays_low = lambda r: any(c[ah] and not e[r] for c, _, e in orders.cases(cell))
    victim = l if stays_low(l) else h
    dyn = {y: d for d, y in schematic.rails(cell)}[victim]
    plant = [f"XVKNOR1 VPWR {bh} vknor1 VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
             f"XVKNOR2 vknor1 {bl} vkwait VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
             f"XVKNOR3 vkwait {bh} VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
             f"XVKNOR4 vkwait {bl} VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
             f"XVKSNEAK1 {dyn} {ah} vksneak VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
             f"XVKSNEAK2 vksneak vkwait VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"]
    return _in_subckt(cell, plant), victim, first, second


def _in_subckt(cell, lines):
    """An edit of a netlist text: `lines` added at the end of subckt `cell`."""
    def edit(text):
        head, tail = text.split(f".subckt {cell} ", 1)
        body, rest = tail.split(".ends", 1)
        assert f"\n{lines[0].split()[0]} " not in body
        return head + f".subckt {cell} " + body + "\n".join(lines) + "\n.ends" + rest
    return edit


def test_planted_order_fault_fails_one_order_only():
    """Planted (_waits_for_second_input) in drxor2_2's extracted netlist: the real bench
    fails it at every corner, and only in cases where the first input pair arrives before
    the second: there the low rail rises as high as the right one (both rails of the pair
    up), while the same code in every other order passes."""
    cell = "drxor2_2"
    edit, victim, first, second = _waits_for_second_input(cell)
    rep = orders.run(cell, "tt,ss,ff", edit=edit)
    assert not rep["pass"], orders.table(rep)
    pair = orders.watched(cell)[0][0]
    for c, r in rep["corners"].items():
        bad = [x for x in r["cases"] if not x["pass"]]
        assert bad and not r["pass"], (c, orders.table(rep))
        for x in bad:
            o = x["order"].split(",")
            assert o.index(first) < o.index(second), (c, x)
            f = x["pairs"][pair]
            assert f["rising"] != victim and f["wrong"] > SIM["high"] and f["right"] > SIM["high"], (c, x)
            same = [y for y in r["cases"] if y["code"] == x["code"] and y["order"] != x["order"]]
            assert same and all(y["pass"] for y in same), (c, x["code"], same)


@pytest.mark.parametrize("cell", DCVS)
def test_internal_nodes_found_in_extraction(cell, tmp_path):
    """The tree's internal nodes come from the schematic (nets on nfet channels that are no
    pin, dynamic node, rail output or gate) and are each found in the extraction, device by
    device; an extraction with one internal node's device moved to another net is refused
    (no node silently unmeasured)."""
    nodes = margin.internal_nodes(cell)
    assert nodes
    dyn = schematic.rails(cell)[0][0]
    sp, ports = margin.netlist(cell, dyn=dyn, nodes=True)
    assert [p for p in ports if p.startswith(margin.NODE_PREFIX)] == [margin.NODE_PREFIX + n for n in nodes]
    text = lvs.extract(library.gds(cell), cell, tmp_path, mode="c", cdl=library.cdl(cell)).read_text()
    found = margin.tree_nets(cell, text)
    assert sorted(found) == sorted(nodes) and len(set(found.values())) == len(nodes)
    net = found[nodes[0]]
    line = next(ln for ln in text.splitlines() if ln.startswith("X") and net in ln.split()[1:4:2])
    t = line.split()
    cut = " ".join(t[:1] + ["vkcut" if x == net else x for x in t[1:4]] + t[4:])
    with pytest.raises(VukkaError, match="internal node"):
        margin.tree_nets(cell, text.replace(line, cut, 1))


@pytest.mark.parametrize("cell", DCVS)
def test_sharing_covers_internal_nodes(cell, figure):
    """vukka margin's charge sharing on every rail and every internal node of the tree at
    tt, ss and ff: each rail has its worst droop and glitch measured; every internal node
    has its levels; each node that a low state joins to a dynamic node was left discharged
    (below SIM low) by the sequences before that low state and took charge in it (above
    SIM low), unless it has a precharge device of its own (then it starts above SIM high);
    the criteria (share_droop_max, glitch_max) hold on every rail."""
    rep = _margin(cell)
    nodes = margin.internal_nodes(cell)
    pre = margin.precharged_nodes(cell)
    joined = {n for d, y in schematic.rails(cell) for st, _ in margin.sharing_sequences(cell, d, y)
              for n in margin.joined(cell, d, st)}
    assert joined, "no low state joins an internal node: the sharing bench would not reach the tree"
    per = rep.get("rails") or {rep["rail"]: rep}
    assert set(per) == {y for _, y in schematic.rails(cell)}
    for c in ("tt", "ss", "ff"):
        r = rep["corners"][c]
        assert list(r["internal"]) == nodes, c
        for n, v in r["internal"].items():
            assert v["start"] is not None and v["peak"] is not None, (c, n, v)
            assert v["joined"] == (n in joined), (c, n, v)
            if n in joined and n in pre:
                assert v["start"] > SIM["high"], (c, n, v)
            elif n in joined:
                assert v["start"] < SIM["low"] < v["peak"], (c, n, v)
        for y, q in per.items():
            s = q["corners"][c]
            assert s["share_droop"] is not None and s["share_glitch"] is not None and s["share_worst"], (c, y, s)
            assert margin.sharing_ok(s["share_droop"], s["share_glitch"]), margin.table(rep)
    figure(f"share_droop.{cell}", max(rep["corners"][c]["share_droop"] for c in ("tt", "ss", "ff")), "VDD")
    figure(f"share_glitch.{cell}", max(rep["corners"][c]["share_glitch"] for c in ("tt", "ss", "ff")), "VDD")


def test_sharing_gates_at_their_limits():
    """The sharing criterion on measured figures: droop and glitch just below their limits
    pass; at or just above either limit, or not measured, fails."""
    d, g = MARGIN["share_droop_max"], MARGIN["glitch_max"]
    assert margin.sharing_ok(d * 0.999, g * 0.999) and margin.sharing_ok(0.0, 0.0)
    assert not margin.sharing_ok(d, g * 0.999) and not margin.sharing_ok(d * 1.001, g * 0.999)
    assert not margin.sharing_ok(d * 0.999, g) and not margin.sharing_ok(d * 0.999, g * 1.001)
    assert not margin.sharing_ok(None, 0.0) and not margin.sharing_ok(0.0, None)
    assert margin.glitch_ok(g * 0.999) and not margin.glitch_ok(g) and not margin.glitch_ok(None)


def test_planted_internal_capacitance_fails_sharing():
    """Planted: 50 fF on the first internal node that a low state of drxor2_2 joins to a
    dynamic node (in the extracted netlist): the sharing bench's droop on that rail passes
    share_droop_max at tt and ss and the cell fails on sharing; the node is reported as
    joined."""
    cell = "drxor2_2"
    y, node = next((y, sorted(j)[0]) for d, y in schematic.rails(cell) for st, _ in margin.sharing_sequences(cell, d, y)
                   for j in [margin.joined(cell, d, st)] if j)
    rep = margin.run(cell, "tt,ss", edit=_in_subckt(cell, [f"CVKPLANT {margin.NODE_PREFIX}{node} VGND 50f"]))
    assert not rep["pass"]
    for c in ("tt", "ss"):
        s = rep["rails"][y]["corners"][c]
        assert s["share_droop"] > MARGIN["share_droop_max"] and "sharing" in s["failed"], (c, s)
        assert s["internal"][node]["joined"], (c, s["internal"])
