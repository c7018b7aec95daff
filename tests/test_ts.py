"""vukka ts: structures composed through a pipe, placed and routed clean."""
import json
import re
import subprocess
import sys


def vukka(*args, stdin=None):
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], input=stdin, capture_output=True, text=True)


def test_ring_passes_structures_on():
    p = vukka("ts", "ring", "--stages", "5", stdin="")
    assert p.returncode == 0, p.stderr
    assert [s["name"] for s in json.loads(p.stdout)] == ["ring_inv_1", "ring_buf_4", "ring_buf_8", "ring_buf_16"]


def test_ring_then_chain_routes_clean():
    ring = vukka("ts", "ring", "--stages", "5", stdin="")
    p = vukka("ts", "chain", "--stages", "4", "--run", stdin=ring.stdout)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "Magic DRC 0, KLayout DRC 0, LVS match" in p.stdout
    assert "PASS at the slow clock, FAIL at the fast one" in p.stdout, p.stdout


def test_even_ring_is_refused():
    p = vukka("ts", "ring", "--stages", "4", stdin="")
    assert p.returncode != 0 and "odd number of stages" in p.stderr


def test_chain_timing_paths_and_gate_level_pass_fail():
    """OpenSTA reports the chain's evaluate path (CLK rise through the launch gate and the
    stages into the capture latch) and its precharge path (last stage CLK fall -> Y fall
    against the latch's hold); the SDF-annotated gate-level run passes at a slow clock
    and fails at one faster than the chain. Just above the STA arrival (plus the latch's
    setup) it passes too, which the models' placeholder delays (0.1 ns an arc, six arcs
    to the latch's Q) could not: the SDF's Liberty delays are what the run reads."""
    from vukka import ts
    st = ts.chain(4)
    t = ts.timing(st)
    sta = t["sta"]
    ev = sta.split("== chain4 evaluate")[1].split("== chain4 precharge")[0]
    pre = sta.split("== chain4 precharge")[1]
    assert "chain4_cap/D (dlatch_2)" in ev and "data arrival time" in ev, ev
    assert re.search(r"v chain4_s3/CLK \(dbuf_2\)\n.*v chain4_s3/Y \(dbuf_2\)", pre), pre
    assert "library hold time" in pre and "(MET)" in pre, pre
    assert t["slow_fails"] == {"chain4": 0}, t
    assert t["fast_fails"]["chain4"] > 0, t
    from vukka import gatesim
    near = round(t["arrival_ns"]["chain4"] + 0.15, 3)
    assert near < 0.6
    chains = [x for x in st if x["kind"] == "chain"]
    sdf = gatesim.workdir("gatesim") / "ts_block.tt.sdf"
    got = gatesim.simulate(ts.verilog(st, power=True), "ts_block", ts.cells_of(st), chains, sdf, near)
    assert got == {"chain4": 0}, (near, got)
