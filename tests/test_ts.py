"""vukka ts: structures composed through a pipe; the last step builds a block of them in a
run folder of its own: placed and routed with a clock tree and buffered fan-out, DRC in
both decks, LVS, SPEF-based STA at tt, ss and ff, and gate-level runs at clocks taken
from that STA (passing at the safe one, failing at the fast one). The brief's full-size
pipe is one session fixture (tests/conftest.py full_ts); a carry and a compressor chain
another (chains_ts)."""
import json
import os
import re
import subprocess
import sys

import pytest

from vukka import gatesim, liberty, ts, tsflow, tstiming
from vukka.spec import CORNERS, LIB_CORNERS, TS
from vukka.tools import VukkaError


def vukka(*args, stdin=None):
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], input=stdin, capture_output=True, text=True)


# ---- the pipe ------------------------------------------------------------------------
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


def test_a_step_builds_unless_its_output_feeds_a_pipe(tmp_path):
    """A step passes the structures on when its standard output is a pipe; it builds when
    that is a terminal, a file or /dev/null (a script's `> log`)."""
    r, w = os.pipe()
    with os.fdopen(w, "w") as pw, os.fdopen(r) as _:
        assert not ts._builds_here(pw)
    with open(tmp_path / "log", "w") as f:
        assert ts._builds_here(f)
    with open(os.devnull, "w") as f:
        assert ts._builds_here(f)


def test_run_folders_never_overwrite(tmp_path):
    """Two runs of the same structures get two folders; --out must be new."""
    st = ts.chain(2)
    a, b = tsflow.run_folder(st), tsflow.run_folder(st)
    assert a != b and a.name == "chain2" and b.name.startswith("chain2.")
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "result.json").write_text("{}")
    with pytest.raises(VukkaError, match="already holds a run"):
        tsflow.run_folder(st, out=tmp_path / "old")
    assert tsflow.run_folder(st, out=tmp_path / "new") == tmp_path / "new"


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


# ---- the brief's full-size block ------------------------------------------------------
def test_full_routes_clean(full_ts):
    rc, log, res, run = full_ts
    b = res["block"]
    assert b["router_violations"] == 0 and b["magic"] == 0 and b["klayout"] == 0 and b["lvs_ok"], b
    used = set(gatesim.masters((run / "pnr" / "ts_block.routed.v").read_text()))
    assert {"dffr_1", "xor2_1", "nor2_1", "nand2_1", "dlatch_2", "dlaunch_2", "dbuf_2", "dcmp42_4", "inv_1",
            "buf_4", "buf_8", "buf_16"} <= used, used
    # a clock tree of the library's clock buffers; the gaps filled with taps and tapped decaps
    assert {"clkbuf_16"} <= used, used
    placed = re.findall(r"^\s*- GAPFILL_\S+ (\w+)", (run / "pnr" / "ts_block.def").read_text(), re.M)
    assert {"tap_1", "decap_8", "decap_12"} <= set(placed), sorted(set(placed))


def test_full_timed_with_spef_at_three_corners(full_ts):
    """One SPEF per RC corner, read by OpenSTA at the corner that pairs with it; no net past
    the Liberty's max_transition or max_capacitance at any corner; ss slower than tt
    slower than ff on every path that bounds a clock."""
    rc, log, res, run = full_ts
    for rcn in ("nom", "max", "min"):
        assert (run / "pnr" / f"ts_block.{rcn}.spef").stat().st_size > 100000
    for c in LIB_CORNERS:
        txt = (run / "sta" / f"ts_block.{c}.sta.txt").read_text()
        assert not re.search(r"(?m)^Warning", txt), txt[:2000]
        assert res["timing"][c]["net_violations"] == 0
    for c in LIB_CORNERS:          # each corner with the RC the table pairs it with
        tcl = (run / "sta" / f"ts_block.{c}.sta.tcl").read_text()
        assert re.findall(r"read_spef (\S+)", tcl) == [str(run / "pnr" / f"ts_block.{CORNERS[c]['rc']}.spef")], tcl
        assert f"read_liberty {liberty.lib_path(c)}" in tcl
    t = res["timing"]
    for n, checks in t["tt"]["checks"].items():
        for check, p in checks.items():
            if p["scale"]:
                assert t["ss"]["checks"][n][check]["arrival"] > p["arrival"] > t["ff"]["checks"][n][check]["arrival"], \
                    (n, check)


def test_full_chain_checker_flags(full_ts):
    """The chain's sticky fail flag stays clear at the safe clock and is set (1, not x) at
    the fast one; both clocks come from the STA's limit."""
    b = full_ts[2]["benches"]["chain32"]
    assert b["safe"] == "0" and b["fast"] == "1", b
    assert b["set_by"] == "evaluate", b
    lim = b["limit_ns"]
    assert b["safe_ns"] == pytest.approx(lim * (1 + TS["margin"]), abs=1e-3)
    assert b["fast_ns"] == pytest.approx(b["path_limit_ns"] * TS["fast_fraction"], abs=1e-3)
    assert b["path_limit_ns"] == lim
    assert b["slack_safe"] > 0 > b["slack_fast"], b


def test_full_array_reads_every_element(full_ts):
    """All 64 compressors of the 8 x 8 array at every input code, and the reference, read
    through the shared outputs as the element's model says (and all low in precharge) at
    the safe clock; reads go wrong at the fast one."""
    b = full_ts[2]["benches"]["arr8x8"]
    assert b["safe"]["errors"] == 0 and b["safe"]["checks"] == 2 * (64 * 2 ** 5 + 2), b["safe"]
    assert b["fast"]["errors"] > 0, b["fast"]


def test_full_ring_dividers_divide(full_ts):
    rings = full_ts[2]["rings"]
    assert set(rings) == {"ring_inv_1", "ring_buf_4", "ring_buf_8", "ring_buf_16"}
    for name, r in rings.items():
        assert r["ratio"] == 16, (name, r)
        assert r["div_period_ns"] == pytest.approx(16 * r["period_ns"], rel=1e-3)


# ---- gates just past their limits, on the full-size block -----------------------------
def _worst(run, corner="tt"):
    """The pins of least slack against max_transition and max_capacitance in the routed
    block (OpenSTA's report_check_types): {check: (pin, value)}."""
    txt = (run / "sta" / f"ts_block.{corner}.sta.txt").read_text()
    sec = txt.split("== | worst")[1].split("== | end")[0]
    out = {}
    for check, head in (("slew", "max slew"), ("cap", "max capacitance")):
        m = re.search(rf"{head}.*?\n-+\n(\S+)\s+([\d.]+)\s+([\d.]+)\s+(-?[\d.]+)", sec, re.S)
        out[check] = (m.group(1), float(m.group(3)))
    return out


@pytest.mark.parametrize("check", ["slew", "cap"])
def test_net_limit_gate_just_past(full_ts, check, tmp_path):
    """A limit just below the routed block's worst slew (the worst load against its own
    pin's max_capacitance) finds a violator; one just above finds none: the slew as a
    design limit on every pin, the load as that pin's max_capacitance in a copy of the
    Liberty."""
    rc, log, res, run = full_ts
    pin, worst = _worst(run)[check]
    routed = run / "pnr" / "ts_block.routed.v"
    inst, port = pin.rsplit("/", 1)
    master = re.search(rf"^\s*(\w+)\s+{re.escape(inst)}\s*\(", routed.read_text(), re.M).group(1)
    got = {}
    for k, f in (("below", 0.99), ("above", 1.01)):
        kw = {}
        if check == "slew":
            kw["limits"] = f"set_max_transition {worst * f:.6f} [current_design]"
        else:
            text = liberty.lib_path("tt").read_text()
            c0 = text.index(f'cell ("{master}")')
            c1 = text.find("\n    cell (", c0 + 1)
            cell = text[c0:c1 if c1 > 0 else len(text)]
            p0 = cell.index(f'pin ("{port}")')
            new = cell[:p0] + re.sub(r"max_capacitance : [\d.]+;", f"max_capacitance : {worst * f:.7f};",
                                     cell[p0:], count=1)
            lib = tmp_path / f"{k}.lib"
            lib.write_text(text.replace(cell, new))
            kw["lib"] = lib
        t = tstiming.sta(routed, res["structures"], tmp_path / k, "tt", spef=run / "pnr" / "ts_block.nom.spef", **kw)
        got[k] = t["block"]["violations"]
    assert got["below"] > 0 and got["above"] == 0, (pin, master, worst, got)


def test_clock_gate_just_past_the_limit(full_ts):
    """The chain's bench just above its STA limit passes, just below fails: the gate-level
    run and the STA agree about where the evaluate path breaks."""
    rc, log, res, run = full_ts
    b = res["benches"]["chain32"]
    structs = res["structures"]
    sdf = run / "sta" / "ts_block.tt.sdf"
    net = run / "pnr" / "ts_block.pwr.v"
    got = {f: gatesim.chain_run(net, structs, sdf, run / "gate" / "clock", *(2 * [round(b["path_limit_ns"] * f / 2, 4)]))
           for f in (0.97, 1.03)}
    assert got[1.03]["chain32"] == "0" and got[0.97]["chain32"] != "0", (b["path_limit_ns"], got)


def test_judge_fails_either_side():
    """A bench that fails at its safe clock, or passes at its fast one, fails the run."""
    chain, array = {"kind": "chain"}, {"kind": "array"}
    assert tsflow.judge(chain, "0", "1") == (True, True)
    assert tsflow.judge(chain, "1", "1") == (False, True)
    assert tsflow.judge(chain, "0", "0") == (True, False)
    assert tsflow.judge(chain, "x", "1")[0] is False
    assert tsflow.judge(chain, "0", "x") == (True, True)
    ok, bad = {"checks": 10, "errors": 0}, {"checks": 10, "errors": 1}
    assert tsflow.judge(array, ok, bad) == (True, True)
    assert tsflow.judge(array, bad, bad) == (False, True)
    assert tsflow.judge(array, ok, ok) == (True, False)
    assert tsflow.judge(array, {"checks": 0, "errors": 0}, bad)[0] is False


# ---- carry and compressor chains (one routed block) ----------------------------------
def test_carry_chain_ripples_through_c(chains_ts):
    """--carry: the evaluate path runs through every stage's C input; the flag stays clear
    at the safe clock and is not clear at the fast one (its path limit is the launch flop's
    Q at the launch gates: too late, the models give x)."""
    rc, log, res, run = chains_ts
    assert rc == 0, log[-3000:]
    ev = (run / "sta" / "ts_block.tt.sta.txt").read_text().split("== carry4 | evaluate")[1].split("==")[0]
    for k in range(1, 4):
        assert f"^ carry4_s{k}/C (dmaj3_2)" in ev, ev
    b = res["benches"]["carry4"]
    assert b["safe"] == "0" and b["fast"] in ("1", "x") and b["pass_safe"] and b["fail_fast"], b


def test_compressor_chain_runs_through_both_adders(chains_ts):
    """--compressor: the evaluate path runs X3 -> S of every stage (X3 of a later stage is
    the sum before it; inside the cell the arc runs through both adders, X3 -> S1 -> S);
    the flag stays clear at the safe clock and is set at the fast one."""
    rc, log, res, run = chains_ts
    ev = (run / "sta" / "ts_block.tt.sta.txt").read_text().split("== cmp3 | evaluate")[1].split("==")[0]
    for k in range(3):
        if k:
            assert re.search(rf"\^ cmp3_s{k}/X3_[hl] \(dcmp42_4\)", ev), ev
        assert re.search(rf"\^ cmp3_s{k}/S_[hl] \(dcmp42_4\)", ev), ev
    b = res["benches"]["cmp3"]
    assert b["safe"] == "0" and b["fast"] == "1", b


@pytest.mark.parametrize("damage", ["drc", "lvs"])
def test_block_checks_catch_damage(chains_ts, damage, tmp_path):
    """DRC 0 and LVS match, the other side: the routed block's merged GDS with one met1
    shape too close to another fails both decks; its netlist with two nets of a stage
    swapped fails LVS."""
    import klayout.db as kdb
    from vukka import drc, library, lvs
    rc, log, res, run = chains_ts
    src = run / "pnr"
    if damage == "drc":
        ly = kdb.Layout()
        ly.read(str(src / "ts_block.gds"))
        top = ly.top_cell()
        m1 = ly.layer(68, 20)
        b = top.bbox()
        x, y = b.center().x, b.center().y
        top.shapes(m1).insert(kdb.Box(x, y, x + 140, y + 2000))
        top.shapes(m1).insert(kdb.Box(x + 140 + 100, y, x + 380, y + 2000))     # 0.10 apart: m1.2 is 0.14
        ly.write(str(tmp_path / "ts_block.gds"))
        n_magic, _ = drc.magic_drc(tmp_path / "ts_block.gds", "ts_block", tmp_path)
        n_kl, _ = drc.klayout_drc(tmp_path / "ts_block.gds", "ts_block", tmp_path)
        assert n_magic > 0 and n_kl > 0, (n_magic, n_kl)
    else:
        # carry4_s1's A (a launch gate's net) and C (the carry from stage 0) swapped
        ports = library.cdl("dmaj3_2").read_text().split(".subckt", 1)[1].split("\n")[0].split()[1:]
        full = (src / "ts_block.full.cdl").read_text()
        line = re.search(r"^Xcarry4_s1 .*(?:\n\+.*)*", full, re.M).group(0)
        nets = line.replace("\n+", " ").split()[1:-1]
        assert len(nets) == len(ports), (line, ports)
        a, c = ports.index("A"), ports.index("C")
        assert nets[a] != nets[c]
        nets[a], nets[c] = nets[c], nets[a]
        (tmp_path / "ts_block.full.cdl").write_text(full.replace(line, f"Xcarry4_s1 {' '.join(nets)} dmaj3_2"))
        ok, why, _ = lvs.netgen_lvs(src / "ts_block.spice", "ts_block", tmp_path / "ts_block.full.cdl", tmp_path)
        assert not ok, why


# ---- the benches' own checks can fail (pre-layout netlists, SDF of the Liberty) -------
def _prelayout(st, tmp_path, edit=lambda v: v):
    """The netlist as written (edited), its SDF from OpenSTA with the Liberty alone."""
    v = tmp_path / "ts_block.v"
    v.write_text(edit(ts.verilog(st)))
    pw = tmp_path / "ts_block.pwr.v"
    pw.write_text(edit(ts.verilog(st, power=True)))
    t = tstiming.sta(v, st, tmp_path / "sta", "tt", sdf=True)
    return pw, t["sdf"]


def test_array_readout_catches_swapped_rails(tmp_path):
    """The readout check can fail: one element with two output rails swapped in the
    netlist is read wrong."""
    st = ts.array(2, 2, element="drha_2")
    swap = lambda v: v.replace(".S_h(arr2x2_y1_1_S_h), .S_l(arr2x2_y1_1_S_l)",
                               ".S_h(arr2x2_y1_1_S_l), .S_l(arr2x2_y1_1_S_h)")
    assert swap(ts.verilog(st)) != ts.verilog(st)
    pw, sdf = _prelayout(st, tmp_path, swap)
    got = gatesim.array_run(pw, st, sdf, tmp_path / "sim", 4.0)
    assert got["arr2x2"]["errors"] > 0


def test_divider_outrun_by_a_fast_ring_is_reported(tmp_path):
    """A 5-stage inv_1 ring outruns the first divider stage (clk->Q + inverter + setup);
    the run says the divider does not divide instead of reporting a ratio."""
    st = ts.ring(5, 2)[:1]
    pw, sdf = _prelayout(st, tmp_path)
    with pytest.raises(VukkaError, match="does not divide"):
        gatesim.ring_run(pw, st, sdf, tmp_path / "sim", limit_ns=500)
