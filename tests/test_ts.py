"""vukka ts: structures composed through a pipe, placed and routed clean; the on-chip
checker, the ring dividers and the array readout shown working (and failing when they
must) in SDF-annotated gate-level runs."""
import json
import re
import subprocess
import sys

import pytest

from vukka import gatesim, ts
from vukka.tools import BUILD, VukkaError


def vukka(*args, stdin=None):
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], input=stdin, capture_output=True, text=True)


def test_ring_passes_structures_on():
    p = vukka("ts", "ring", "--stages", "5", stdin="")
    assert p.returncode == 0, p.stderr
    got = json.loads(p.stdout)
    assert [s["name"] for s in got] == ["ring_inv_1", "ring_buf_4", "ring_buf_8", "ring_buf_16"]
    assert {s["div"] for s in got} == {4}


def test_even_ring_is_refused():
    p = vukka("ts", "ring", "--stages", "4", stdin="")
    assert p.returncode != 0 and "odd number of stages" in p.stderr


def test_array_element_default_and_unknown_element():
    """The default element is the 4:2 compressor dcmp42_4. An element that is not in the
    library is an error."""
    p = vukka("ts", "array", "--rows", "2", "--cols", "2", stdin="")
    assert p.returncode == 0, p.stderr
    (s,) = json.loads(p.stdout)
    assert s["cell"] == "dcmp42_4"
    p = vukka("ts", "array", "--element", "nand9_7", stdin="")
    assert p.returncode == 2 and "unknown cell 'nand9_7'" in p.stderr


@pytest.fixture(scope="module")
def piped():
    """ring | chain | array (of 4:2 compressors), the last one running the flow (one block,
    routed once)."""
    ring = vukka("ts", "ring", "--stages", "9", "--div", "2", stdin="")
    chain = vukka("ts", "chain", "--stages", "4", stdin=ring.stdout)
    p = vukka("ts", "array", "--rows", "1", "--cols", "2", "--run", stdin=chain.stdout)
    res = json.loads((BUILD / "ts" / "result.json").read_text())
    return p, res


def test_pipe_routes_clean(piped):
    p, res = piped
    assert p.returncode == 0, p.stdout + p.stderr
    b = res["block"]
    assert b["router_violations"] == 0 and b["magic"] == 0 and b["klayout"] == 0 and b["lvs_ok"], b
    assert "Magic DRC 0, KLayout DRC 0, LVS match" in p.stdout
    used = set(re.findall(r"^\s+(\w+) \w+ \(", (BUILD / "pnr" / "ts" / "ts_block.v").read_text(), re.M))
    assert {"dffr_1", "xor2_1", "nor2_1", "nand2_1", "dlatch_2", "dlaunch_2", "dbuf_2", "dcmp42_4"} <= used
    # the gaps beside the cells are filled with taps and tapped decaps
    placed = re.findall(r"^\s*- GAPFILL_\S+ (\w+)", (BUILD / "pnr" / "ts" / "ts_block.def").read_text(), re.M)
    assert {"tap_1", "decap_8", "decap_12"} <= set(placed), sorted(set(placed))


def test_pipe_chain_checker_flags(piped):
    """The on-chip sticky fail flag stays clear at a slow clock and is set (1, not x) at
    an evaluate phase shorter than the chain."""
    t = piped[1]["timing"]
    assert t["slow_flags"] == {"chain4": "0"} and t["fast_flags"] == {"chain4": "1"}, t


def test_pipe_ring_dividers_divide(piped):
    rings = piped[1]["timing"]["rings"]
    assert set(rings) == {"ring_inv_1", "ring_buf_4", "ring_buf_8", "ring_buf_16"}
    for name, r in rings.items():
        assert r["ratio"] == 4, (name, r)
        assert r["div_period_ns"] == pytest.approx(4 * r["period_ns"], rel=1e-3)


def test_pipe_array_readout(piped):
    """Both 4:2 compressors of the 1 x 2 array at every input code, and the reference, read
    through the shared outputs as the element's model says; all low in precharge."""
    a = piped[1]["timing"]["arrays"]["arr1x2"]
    assert a["errors"] == 0 and a["checks"] == 2 * (2 * 2 ** 5 + 2), a


def test_chain_timing_paths_and_gate_level_pass_fail():
    """OpenSTA reports the chain's evaluate path (CLK rise through the launch gate and the
    stages into the capture latch) and its precharge path (last stage CLK fall -> Y fall
    against the latch's hold); the fail flag stays clear just above the STA arrival (plus
    the latch's setup), which the models' placeholder delays could not give: the SDF's
    Liberty delays are what the run reads."""
    st = ts.chain(4)
    t = ts.timing(st)
    sta = t["sta"]
    ev = sta.split("== chain4 evaluate")[1].split("== chain4 precharge")[0]
    pre = sta.split("== chain4 precharge")[1].split("== chain4 checker")[0]
    assert "chain4_cap/D (dlatch_2)" in ev and "data arrival time" in ev, ev
    assert re.search(r"v chain4_s3/CLK \(dbuf_2\)\n.*v chain4_s3/Y \(dbuf_2\)", pre), pre
    assert "library hold time" in pre and "(MET)" in pre, pre
    assert t["slow_flags"] == {"chain4": "0"} and t["fast_flags"] == {"chain4": "1"}, t
    near = round(t["arrival_ns"]["chain4"] + 0.15, 3)
    assert near < 0.6
    sdf = gatesim.workdir("gatesim") / "ts_block.tt.sdf"
    got = gatesim.chain_run(ts.verilog(st, power=True), st, ts.cells_of(st), sdf, near, 2.0)
    assert got == {"chain4": "0"}, (near, got)


def test_carry_chain_ripples_through_c():
    """--carry: the evaluate path runs through every stage's C input; the flag stays clear
    slow and is set fast."""
    st = ts.chain(4, carry=True)
    t = ts.timing(st)
    ev = t["sta"].split("== carry4 evaluate")[1].split("== carry4 precharge")[0]
    for k in range(1, 4):
        assert f"^ carry4_s{k}/C (dmaj3_2)" in ev, ev
    assert t["slow_flags"] == {"carry4": "0"} and t["fast_flags"] == {"carry4": "1"}, t


def test_compressor_chain_runs_through_both_adders():
    """--compressor: the evaluate path runs X3 -> S of every stage (X3 of a later stage is
    the sum before it; inside the cell the arc runs through both adders, X3 -> S1 -> S);
    the flag stays clear slow and is set fast."""
    st = ts.chain(3, compressor=True)
    t = ts.timing(st)
    ev = t["sta"].split("== cmp3 evaluate")[1].split("== cmp3 precharge")[0]
    for k in range(3):
        if k:
            assert re.search(rf"\^ cmp3_s{k}/X3_[hl] \(dcmp42_4\)", ev), ev
        assert re.search(rf"\^ cmp3_s{k}/S_[hl] \(dcmp42_4\)", ev), ev
    assert t["slow_flags"] == {"cmp3": "0"} and t["fast_flags"] == {"cmp3": "1"}, t


def test_carry_and_compressor_chain_refused():
    p = vukka("ts", "chain", "--carry", "--compressor", stdin="")
    assert p.returncode != 0 and "not both" in p.stderr


def test_compressor_element_adds_up():
    """dcmp42_4's model rows: X1 + X2 + X3 + X4 + CI = S + 2 (C + CO) at every code, one
    rail of each output pair high."""
    rows = ts.element_truth("dcmp42_4")
    assert len(rows) == 32
    for r in rows:
        assert sum(r[f"{x}_h"] for x in ("X1", "X2", "X3", "X4", "CI")) == r["S_h"] + 2 * (r["C_h"] + r["CO_h"]), r
        assert all(r[f"{y}_h"] + r[f"{y}_l"] == 1 for y in ("S", "C", "CO")), r


def test_array_readout_catches_swapped_rails():
    """The readout check can fail: one element with two output rails swapped in the
    netlist is read wrong."""
    st = ts.array(2, 2, element="drha_2")
    swap = lambda v: v.replace(".S_h(arr2x2_y1_1_S_h), .S_l(arr2x2_y1_1_S_l)",
                               ".S_h(arr2x2_y1_1_S_l), .S_l(arr2x2_y1_1_S_h)")
    assert swap(ts.verilog(st)) != ts.verilog(st)
    _, _, sdf = gatesim.sta(swap(ts.verilog(st)), "ts_block", st)
    got = gatesim.array_run(swap(ts.verilog(st, power=True)), st, ts.cells_of(st), sdf, 2.0)
    assert got["arr2x2"]["errors"] > 0


def test_divider_outrun_by_a_fast_ring_is_reported():
    """A 5-stage inv_1 ring outruns the first divider stage (clk->Q + inverter + setup);
    the run says the divider does not divide instead of reporting a ratio."""
    st = ts.ring(5, 2)[:1]
    _, _, sdf = gatesim.sta(ts.verilog(st), "ts_block", st)
    with pytest.raises(VukkaError, match="does not divide"):
        gatesim.ring_run(ts.verilog(st, power=True), st, ts.cells_of(st), sdf, limit_ns=500)
