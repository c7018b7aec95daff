"""`vukka ts`'s last step: the piped structures' block placed, routed and checked
(vukka/pnr.py: buffers, clock tree, Magic and KLayout DRC, LVS, one SPEF per RC corner),
timed at every Liberty corner with its wires (vukka/tstiming.py), each bench's clock
taken from that timing, and the gate-level runs (vukka/gatesim.py) at the safe clock
(they must pass) and at the fast one (they must fail). Each run has a folder of its own
(build/ts/<structures>, then .2, .3 ...; or --out) holding everything it made, with
result.json and ts.md (the report; `make ts-report` copies the brief's run to
reports/ts.md)."""
import json
import resource
import time
from pathlib import Path

from . import gatesim, library, pnr, sdc, ts, tstiming
from .spec import LIB_CORNERS, TS
from .tools import BUILD, VukkaError, atomic_write, instances, progress
from .rules import r

BENCH_CORNER = TS["corner"]


def run_folder(structs, out=None):
    """A new folder for this run: --out (which must not hold a run) or build/ts/<label>,
    the first of <label>, <label>.2, ... not taken (made atomically: parallel runs never
    share one)."""
    if out:
        p = Path(out).resolve()
        if p.exists() and any(p.iterdir()):
            raise VukkaError(f"ts: {p} already holds a run (give --out a new folder)")
        p.mkdir(parents=True, exist_ok=True)
        return p
    base = BUILD / "ts" / ts.label(structs)
    base.parent.mkdir(parents=True, exist_ok=True)
    for k in range(1, 100000):
        p = base if k == 1 else base.with_name(f"{base.name}.{k}")
        try:
            p.mkdir()
            return p
        except FileExistsError:
            continue
    raise VukkaError(f"ts: no free run folder beside {base}")


def _peak_mb():
    """The largest resident set of this process and of any tool it ran (MB)."""
    return round(max(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss,
                     resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss) / 1024, 1)


def _slack_at(sta_run, structure, check):
    return sta_run["checks"][structure][check]["slack"]


def bench(structs, s, netlist, sdf, wd, period):
    """One structure's gate-level run at a period: its verdict value (a chain's fail flag,
    an array's wrong reads)."""
    if s["kind"] == "chain":
        return gatesim.chain_run(netlist, structs, sdf, wd, period / 2, period / 2)[s["name"]]
    return gatesim.array_run(netlist, structs, sdf, wd, period, only=[s["name"]])[s["name"]]


def judge(s, safe, fast):
    """(the safe run passed, the fast run failed) of a structure. A chain fails where its
    fail flag is not clear: set, or x (the cell models' setup checks gave an unknown)."""
    if s["kind"] == "chain":
        return (safe == "0", fast in ("1", "x"))
    return (safe["checks"] > 0 and safe["errors"] == 0, fast["errors"] > 0)


def build(structs, out=None):
    """The whole flow of a run; returns the result dict (also run/result.json)."""
    t0 = time.time()
    run = run_folder(structs, out)
    name = ts.label(structs)
    progress(f"ts: {name}: results in {run}")
    ins, outs = ts.ports(structs)
    arrays = [s["name"] for s in structs if s["kind"] == "array"]
    readouts = [p for p in outs if any(p.startswith(f"{n}_out") for n in arrays)]
    sdc0 = sdc.write(tstiming.BENCH, run / f"{tstiming.BENCH}.sdc", inputs=ins, outputs=readouts)
    blk = pnr.run_block(tstiming.BENCH, ts.verilog(structs), out=run / "pnr", sdc=sdc0,
                        clocks=("clk",) if "clk" in ins else ())
    routed = run / "pnr" / f"{tstiming.BENCH}.routed.v"
    res = {"run": str(run), "label": name, "structures": structs, "block": {
        k: v for k, v in blk.items() if k not in ("spef", "netlist")}, "problems": []}
    P = res["problems"]
    if blk["router_violations"] != 0:
        P.append(f"router: {blk['router_violations']} violations")
    if blk["magic"] or blk["klayout"]:
        P.append(f"DRC: Magic {blk['magic']} {blk['magic_rules']}, KLayout {blk['klayout']} {blk['klayout_rules']}")
    if not blk["lvs_ok"]:
        P.append(f"LVS: {blk['lvs']}")
    # timing with the routed wires at every corner; the SDF for the benches at theirs
    progress(f"ts: {name}: OpenSTA at {', '.join(LIB_CORNERS)} with the routed wires ...")
    sta = {c: tstiming.sta(routed, structs, run / "sta", c, spef=tstiming.corner_spef(blk["spef"], c),
                           sdf=(c == BENCH_CORNER)) for c in LIB_CORNERS}
    res["timing"] = {c: {"checks": t["checks"], "net_violations": t["block"]["violations"]} for c, t in sta.items()}
    for c, t in sta.items():
        if t["block"]["violations"]:
            P.append(f"{c}: {t['block']['violations']} net(s) past the Liberty's max_transition or max_capacitance:\n"
                     + t["block"]["violators"])
    sdf = sta[BENCH_CORNER]["sdf"]
    netlist = blk["netlist"]
    benches = res["benches"] = {}
    for s in structs:
        if s["kind"] not in ("chain", "array"):
            continue
        n = s["name"]
        T_lim, by = tstiming.limit(sta[BENCH_CORNER]["checks"], n)
        T_path, by_path = tstiming.limit(sta[BENCH_CORNER]["checks"], n, paths_only=True)
        safe, fast = tstiming.clocks(T_lim)[0], tstiming.clocks(T_path)[1]
        progress(f"ts: {n}: STA limit {T_lim:.4f} ns ({by}), path limit {T_path:.4f} ns ({by_path}); "
                 f"gate-level at {safe} ns and {fast} ns ...")
        at = {T: tstiming.sta(routed, structs, run / "sta", BENCH_CORNER, period=T,
                              spef=tstiming.corner_spef(blk["spef"], BENCH_CORNER)) for T in (safe, fast)}
        got = {T: bench(structs, s, netlist, sdf, run / "gatesim", T) for T in (safe, fast)}
        ok_safe, ok_fast = judge(s, got[safe], got[fast])
        chk = sta[BENCH_CORNER]["checks"][n]
        where = lambda c: f"the {c} check {chk[c]['start']} -> {chk[c]['end']}"
        b = benches[n] = {"limit_ns": T_lim, "set_by": by, "path_limit_ns": T_path, "path_set_by": by_path,
                          "safe_ns": safe, "fast_ns": fast,
                          "safe": got[safe], "fast": got[fast], "pass_safe": ok_safe, "fail_fast": ok_fast,
                          "slack_safe": _slack_at(at[safe], n, by), "slack_fast": _slack_at(at[fast], n, by_path)}
        if not ok_safe:
            P.append(f"{n}: fails at the safe clock {safe} ns ({_what(s, got[safe])}); {where(by)}: "
                     f"STA slack {b['slack_safe']:+.4f} ns at that clock (tt)")
        if not ok_fast:
            P.append(f"{n}: does not fail at the fast clock {fast} ns, {TS['fast_fraction']} x the STA's path limit "
                     f"{T_path:.4f} ns ({_what(s, got[fast])}); {where(by_path)}: STA slack {b['slack_fast']:+.4f} ns "
                     "at that clock: the gate-level run misses what the STA times")
    rings = [s for s in structs if s["kind"] == "ring"]
    if rings:
        progress(f"ts: {name}: rings ...")
        res["rings"] = gatesim.ring_run(netlist, structs, sdf, run / "gatesim")
        for s in rings:
            got = res["rings"][s["name"]]
            if got["ratio"] != 2 ** s["div"]:
                P.append(f"{s['name']}: {got['ratio']} ring cycles per divider cycle, want {2 ** s['div']}")
    res["cells"] = cell_counts(structs, routed.read_text())
    res["seconds"] = round(time.time() - t0, 1)
    res["peak_mb"] = _peak_mb()
    res["ok"] = not P
    atomic_write(run / "result.json", json.dumps(res, indent=1, default=str))
    from . import tsreport
    atomic_write(run / "ts.md", tsreport.text(res))
    return res


def _what(s, got):
    if s["kind"] == "chain":
        return f"fail flag {got}"
    return f"{got['errors']} of {got['checks']} reads wrong" + (f", first: {got['misses'][0]}" if got.get("misses") else "")


def cell_counts(structs, routed_text):
    """Per structure (its instances are named after it) and for the rest of the block
    (clock tree, buffers, taps, decaps, fill): instances and cell area (um^2)."""
    insts = instances(routed_text)
    out = {s["name"]: {"cells": 0, "area_um2": 0.0} for s in structs}
    out["block"] = {"cells": 0, "area_um2": 0.0}
    names = sorted((s["name"] for s in structs), key=len, reverse=True)
    area = {}
    for m, inst in insts:
        if m not in area:
            area[m] = library.build(m).W * r("height")
        key = next((n for n in names if inst.startswith(n + "_")), "block")
        out[key]["cells"] += 1
        out[key]["area_um2"] += area[m]
    for v in out.values():
        v["area_um2"] = round(v["area_um2"], 1)
    return out


def lines(res):
    """The terminal's summary of a run."""
    b = res["block"]
    L = [f"ts_block: {b['instances']} instances, {b['area_um2']} um^2, router violations {b['router_violations']}, "
         f"Magic DRC {b['magic']}, KLayout DRC {b['klayout']}, LVS {b['lvs']}"]
    for c, t in res["timing"].items():
        L.append(f"OpenSTA {c} with SPEF: {t['net_violations']} net(s) past max_transition/max_capacitance")
    for n, bch in res["benches"].items():
        L.append(f"{n}: STA limit {bch['limit_ns']:.4f} ns ({bch['set_by']}); passes at {bch['safe_ns']} ns: "
                 f"{'yes' if bch['pass_safe'] else 'NO'}; fails at {bch['fast_ns']} ns: {'yes' if bch['fail_fast'] else 'NO'}")
    for n, rg in res.get("rings", {}).items():
        L.append(f"{n}: ring period {rg['period_ns']:.4f} ns, divider output {rg['div_period_ns']:.3f} ns, "
                 f"{rg['ratio']} ring cycles per divider cycle")
    L += [f"problem: {p}" for p in res["problems"]]
    L.append(f"ts: {'PASS' if res['ok'] else 'FAIL'} in {res['seconds']} s, peak memory {res['peak_mb']} MB; "
             f"results in {res['run']}")
    return L
