"""`vukka ts ring | vukka ts chain`: shuttle test structures, composed through a pipe.

Each command reads the structures written before it (JSON on stdin, if any), adds its
own and passes the list on; the last one (stdout a terminal, or --run) writes the
block's Verilog and places, routes and checks it with vukka.pnr.
Written so far: static ring oscillators (the project's inverter, and one per static
buffer drive) behind a launch-gate enable, and a launch gate driving an N-stage domino
buffer chain into a capture latch (dlatch_2). With a chain, the flow also runs OpenSTA
(evaluate and precharge paths) and a gate-level simulation with the Liberty delays (SDF)
at a slow clock, which must pass, and at one too fast for the chain, which must fail
(vukka/gatesim.py). Not yet: the launch flop, an on-chip comparator (the bench compares
the captured value), the on-chip divider and the compressor array, whose cells are not
drawn.
"""
import json
import re
import sys

from . import library

RING_DRIVES = ["inv_1", "buf_4", "buf_8", "buf_16"]


def ring(stages):
    """One ring per drive: enable AND (dlaunch_2, Y = fb & en) then `stages` cells; buffer
    rings end in an inv_1 so that the loop inverts."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError("a ring needs an odd number of stages, at least 3")
    return [{"kind": "ring", "name": f"ring_{d}", "cell": d, "stages": stages} for d in RING_DRIVES]


def chain(stages):
    if stages < 1:
        raise ValueError("a chain needs at least one stage")
    return [{"kind": "chain", "name": f"chain{stages}", "cell": "dbuf_2", "stages": stages}]


def _ring_lines(s):
    """The loop net is the ring's output port (osc_<name>)."""
    n, c = s["name"], s["cell"]
    fb = f"osc_{n}"
    body = [f"  dlaunch_2 {n}_en (.CLK(en), .Q({fb}), .Y({n}_0));"]
    cells = [c] * s["stages"] + ([] if c.startswith("inv") else ["inv_1"])
    for k, m in enumerate(cells):
        out = fb if k == len(cells) - 1 else f"{n}_{k + 1}"
        body.append(f"  {m} {n}_s{k} (.A({n}_{k}), .Y({out}));")
    return [f"{n}_{k}" for k in range(len(cells))], body, fb


def _chain_lines(s):
    """Launch gate, the stages, and the capture latch that holds the result through
    precharge (its Q is the chain's output port q_<name>)."""
    n = s["name"]
    out = f"q_{n}"
    body = [f"  dlaunch_2 {n}_launch (.CLK(clk), .Q(d), .Y({n}_0));"]
    for k in range(s["stages"]):
        body.append(f"  {s['cell']} {n}_s{k} (.A({n}_{k}), .CLK(clk), .Y({n}_{k + 1}));")
    body.append(f"  dlatch_2 {n}_cap (.CLK(clk), .D({n}_{s['stages']}), .Q({out}));")
    return [f"{n}_{k}" for k in range(s["stages"] + 1)], body, out


POWER = ".VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND)"


def verilog(structs, top="ts_block", power=False):
    """One flat module; the netlist stays as written (no assigns, no buffers). With
    power, every instance's supply pins are tied (the cell models need them)."""
    wires, body, outs = [], [], []
    for s in structs:
        w, b, o = (_ring_lines if s["kind"] == "ring" else _chain_lines)(s)
        wires, body, outs = wires + w, body + b, outs + [o]
    if power:
        body = ["  supply1 VPWR;", "  supply0 VGND;"] + [ln.replace("));", f"), {POWER});") for ln in body]
    lines = [f"module {top} ({', '.join(['clk', 'd', 'en'] + outs)});", "  input clk, d, en;",
             f"  output {', '.join(outs)};", f"  wire {', '.join(wires)};"] + body + ["endmodule", ""]
    return "\n".join(lines)


def cells_of(structs):
    return sorted({m for m in re.findall(r"^\s+(\w+) \w+ \(", verilog(structs), re.M)})


def timing(structs, slow_half=2.0):
    """OpenSTA on the chains, then the gate-level run at a slow clock and at one whose
    high phase is half the slowest evaluate arrival. Returns a result dict."""
    from . import gatesim
    # the chains alone: the rings are free-running loops outside the pass/fail path
    chains = [s for s in structs if s["kind"] == "chain"]
    if not chains:
        return None
    report, arrival, sdf = gatesim.sta(verilog(chains), "ts_block", chains)
    fast_half = round(min(arrival.values()) / 2, 4)
    pw = verilog(chains, power=True)
    slow = gatesim.simulate(pw, "ts_block", cells_of(chains), chains, sdf, slow_half)
    fast = gatesim.simulate(pw, "ts_block", cells_of(chains), chains, sdf, fast_half)
    return {"arrival_ns": arrival, "slow_half_ns": slow_half, "fast_half_ns": fast_half,
            "slow_fails": slow, "fast_fails": fast, "sta": report,
            "ok": not any(slow.values()) and all(fast.values())}


def main(args, new):
    """Pipe step: read the earlier structures, add `new`, pass on or run the flow."""
    structs = []
    if not sys.stdin.isatty():
        text = sys.stdin.read().strip()
        if text:
            structs = json.loads(text)
    structs += new
    if not (args.run or sys.stdout.isatty()):
        print(json.dumps(structs))
        return 0
    from . import pnr
    for s in structs:
        library.check(s["cell"])
    v = verilog(structs)
    res = pnr.run_block("ts_block", v, name="ts")
    print(f"ts_block: {res['instances']} instances, {res['area_um2']} um^2, router violations "
          f"{res['router_violations']}, Magic DRC {res['magic']}, KLayout DRC {res['klayout']}, "
          f"LVS {res['lvs']}, {res['seconds']} s")
    ok = res["router_violations"] == 0 and res["magic"] == 0 and res["klayout"] == 0 and res["lvs_ok"]
    t = timing(structs)
    if t:
        for name, a in t["arrival_ns"].items():
            print(f"{name}: OpenSTA evaluate path into the capture latch {a:.4f} ns (tt); gate-level (SDF): "
                  f"half-period {t['slow_half_ns']} ns: {t['slow_fails'][name]} failing cycles, "
                  f"{t['fast_half_ns']} ns: {t['fast_fails'][name]} failing cycles")
        print("gate-level: " + ("PASS at the slow clock, FAIL at the fast one, as it must" if t["ok"]
                                else "UNEXPECTED (see build/gatesim/)"))
        ok = ok and t["ok"]
    return 0 if ok else 1
