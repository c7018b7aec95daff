"""The every-order dual-rail bench (issue 17): both rails of a pair never rise in one
evaluate, under any valid input code and any order in which the inputs arrive.

For a dual-rail cell (model.output_pairs; an inner pair of a cascade too, probed inside
the instance as vukka/sim.py does), every valid input code (one rail of each input pair
high: model.truth's evaluate rows) is applied once for every order of the input pairs
(all permutations): in each evaluate phase the pairs' high rails arrive one after
another, the first SIM data_lag after CLK rises and the last at SIM order_spread of the
phase. Each rail's highest level in the phase and its level at the phase's end are
measured on the extracted (C) netlist. A case passes when the rail that must stay low
stays below MARGIN glitch_max (margin.glitch_ok: the limit of any output that must stay
low) and the rail that must rise ends above SIM high (the level at which vukka sim reads a
1). The codes follow one another, so each evaluate starts from the internal nodes the
cases before it left.

One transient per corner, all corners in one ngspice session (spice.run_corners: one
process, one thread).
"""
import itertools
import json
import re
import time

from . import library, model, schematic, spice
from .margin import bench_netlist, extracted, glitch_ok
from .sim import SUPPLY_V, Wave
from .spec import SIM
from .tools import VukkaError, workdir, atomic_write


def watched(cell):
    """[(pair name, high rail, low rail)]: the output pairs, then the inner pairs of a
    cascade (rail outputs that are not pins)."""
    inner = schematic.inner(cell)
    prs = model.output_pairs(cell) + [(n, n[:-2] + "_l") for n in inner
                                      if n.endswith("_h") and n[:-2] + "_l" in inner]
    return [(h[:-2], h, l) for h, l in prs]


def units(cell):
    """The inputs that arrive as one: each dual-rail pair {name: (X_h, X_l)}, and any
    single-rail input on its own."""
    ins = model.pins(cell)[0]
    prs = model.pairs(cell)
    paired = {n for p in prs.values() for n in p}
    return {**prs, **{n: (n,) for n in ins if n not in paired}}


def cases(cell):
    """[(code {input: 0/1}, order (unit names, first to arrive first), expected {rail
    output: 0/1})] for every valid code and every order of its arriving units. Pins'
    levels from the Verilog model, an inner rail's from the schematic."""
    ins, outs, _ = model.pins(cell)
    us = list(units(cell))
    inner = schematic.inner(cell)
    out = []
    for row in model.truth(cell):
        if row.get("phase") != "eval":
            continue
        code = {n: row[n] for n in ins}
        lv = schematic.levels(cell, {n for n in ins if code[n]})
        exp = {**{o: row[o] for o in outs}, **{o: lv[o] for o in inner}}
        for order in itertools.permutations(us):
            out.append((code, order, exp))
    return out


def verdict(fig, high=SIM["high"]):
    """What is wrong with one case's figures {"wrong": highest level of the rail that must
    stay low, "right": the rising rail's level at the end of evaluate} (fractions of VDD;
    None: not measured): [] when it passes."""
    bad = []
    if not glitch_ok(fig.get("wrong")):
        bad.append(f"the low rail reached {fig.get('wrong')} VDD (limit: below glitch_max)")
    if fig.get("right") is None or not fig["right"] > high:
        bad.append(f"the rising rail ended at {fig.get('right')} VDD (must be above {high})")
    return bad


def netlist(cell, edit=None, gds=None):
    """The extracted (C) netlist of the cell (or of another GDS of it), optionally edited
    (a planted fault). Returns (path, ports)."""
    wd = workdir("orders", cell)
    text = extracted(cell, wd, gds)
    body = text.split(".subckt", 1)[1]
    for _, h, l in watched(cell):
        for n in (h, l):
            if n in schematic.inner(cell) and not re.search(rf"\b{n}\b", body):
                raise VukkaError(f"{cell}: no node named {n} in the extraction (its label is missing)")
    return bench_netlist(cell, text, wd / f"{cell}.orders.spice", edit)


def bench(cell, ports):
    """(netlist lines, control, the cases with their measurement keys [(code, order,
    expected, k)])."""
    ins, outs, clk = model.pins(cell)
    if clk is None or not library.is_domino(cell):
        raise VukkaError(f"{cell} is not a domino cell")
    us = units(cell)
    ph, lag = SIM["phase"], SIM["data_lag"]
    gap = (SIM["order_spread"] * ph - lag) / max(1, len(us) - 1)
    if gap <= SIM["slew"]:
        raise VukkaError(f"{cell}: {len(us)} inputs do not arrive one after another within "
                         f"{SIM['order_spread']} of the evaluate phase")
    inner = schematic.inner(cell)
    probe = lambda o: f"x1.{o}" if o in inner else o
    rails = [r for _, h, l in watched(cell) for r in (h, l)]
    wave = Wave(ins + [clk])
    t, ctl, plan = SIM["phase"], [], []
    for k, (code, order, exp) in enumerate(cases(cell)):
        t0 = wave.set(clk, t, 1)
        for i, u in enumerate(order):
            for n in us[u]:
                wave.set(n, t + lag + i * gap, code[n])
        end = t + ph - lag / 2
        for o in rails:
            ctl += [f"meas tran mx{k}_{o} max v({probe(o)}) from={t0:.6e} to={t + ph:.6e}",
                    f"meas tran en{k}_{o} find v({probe(o)}) at={end:.6e}"]
        plan.append((code, order, exp, k))
        t += ph
        for n in ins:
            wave.set(n, t, 0)
        wave.set(clk, t + lag, 0)
        t += ph
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items() if n in ports] + wave.sources()
    lines.append(f"X1 {' '.join(ports)} {cell}")
    lines += [f"CL{o} {o} 0 {SIM['load']:.3e}" for o in outs]
    control = f"tran {SIM['slew'] / 10:.3e} {t:.6e} 0 {SIM['tmax']:.3e}\n" + "\n".join(ctl)
    return lines, control, plan


def code_name(cell, code):
    """A=1 B=0 ... (a dual-rail pair by its value, a single input by its level)."""
    return " ".join(f"{u}={code[rs[0]]}" for u, rs in units(cell).items())


def run(cell, corners="tt,ss,ff", edit=None, gds=None):
    """The bench at the corners; returns the report (also build/orders/X/orders.json):
    per corner pass, the worst low-rail level and the lowest rising-rail level (fractions
    of VDD), and every case (code, order, per pair its figures and problems)."""
    library.check(cell)
    if not model.output_pairs(cell):
        raise VukkaError(f"{cell} has no dual-rail output pair")
    corners = spice.parse_corners(corners)
    t_start = time.time()
    sp, ports = netlist(cell, edit, gds)
    lines, control, plan = bench(cell, ports)
    res = spice.run_corners("\n".join(lines), corners, control, workdir("orders", cell, "run"), includes=[sp])
    pairs = watched(cell)
    rep = {"cell": cell, "bench": {"spread": SIM["order_spread"], "high": SIM["high"]},
           "codes": len({tuple(c.items()) for c, _, _, _ in plan}), "inputs": len(units(cell)),
           "cases": len(plan), "corners": {}}
    for c in corners:
        vdd, m = spice.corner(c)[1], res[c]
        frac = lambda key: None if m.get(key) is None else round(m[key] / vdd, 4)
        rows = []
        for code, order, exp, k in plan:
            per = {}
            for name, h, l in pairs:
                up, down = (h, l) if exp[h] else (l, h)
                if exp[h] == exp[l]:
                    raise VukkaError(f"{cell}: {h} and {l} are expected alike for {code_name(cell, code)}")
                fig = {"wrong": frac(f"mx{k}_{down}"), "right": frac(f"en{k}_{up}"), "rising": up}
                fig["problems"] = verdict(fig)
                per[name] = fig
            rows.append({"code": code_name(cell, code), "order": ",".join(order), "pairs": per,
                         "pass": not any(f["problems"] for f in per.values())})
        wrong = [f["wrong"] for r in rows for f in r["pairs"].values()]
        right = [f["right"] for r in rows for f in r["pairs"].values()]
        rep["corners"][c] = {
            "pass": all(r["pass"] for r in rows),
            "wrong_max": None if None in wrong else max(wrong),
            "right_min": None if None in right else min(right),
            "failed": [f"{r['code']} order {r['order']}: {n}: {'; '.join(f['problems'])}"
                       for r in rows for n, f in r["pairs"].items() if f["problems"]],
            "cases": rows}
    rep["pass"] = all(r["pass"] for r in rep["corners"].values())
    rep["seconds"] = round(time.time() - t_start, 1)
    atomic_write(workdir("orders", cell) / "orders.json", json.dumps(rep, indent=1))
    return rep


def table(rep):
    lines = [f"{rep['cell']}: every valid code ({rep['codes']}) in every order of its "
             f"{rep['inputs']} inputs ({rep['cases']} evaluates); levels in VDD",
             "corner  worst low rail  lowest rising rail  pass"]
    for c, r in rep["corners"].items():
        lines.append(f"{c:<7} {str(r['wrong_max']):>14}  {str(r['right_min']):>18}  {'yes' if r['pass'] else 'NO'}")
        lines += [f"        {f}" for f in r["failed"][:10]]
    lines.append("PASS" if rep["pass"] else "FAIL")
    return "\n".join(lines)
