"""The precharge of a domino cell at a load, and the load it can precharge in a phase.

The precharge time: from CLK's fall (50 %) until every dynamic node is above
precharge_dyn_at of VDD and every rail output below precharge_out_at (spec.MARGIN), the
worst over input codes that together raise every rail, on the extracted netlist with its
dynamic nodes brought out. It sets two Liberty entries of a domino cell
(vukka/characterize.py, vukka/liberty.py):
- max_capacitance of its outputs: the table's rule (spec.load_grid), or less: the largest
  load whose precharge at the slow corner, times 1 + precharge_mpw_margin, fits the
  clock's low phase (precharge_max) - a larger load would still be falling when the next
  evaluate begins;
- min_pulse_width_low of CLK: at each corner, the precharge at that load times
  1 + precharge_mpw_margin (so the Liberty covers what vukka/bounds.py measures with its
  own bench).
"""
import math
import re

from . import library, lvs, model, schematic, spice
from .sim import SUPPLY_V, Wave
from .spec import MARGIN, SIM
from .tools import VukkaError, workdir

ROUNDS = 3          # refinement rounds of the load search (a count)
POINTS = 8          # loads per round: one ngspice session each


def rail_outputs(cell):
    return [y for _, y in schematic.rails(cell)]


def codes(cell):
    """Evaluate codes (model truth rows) that together raise every rail once, inner rails
    of a cascade included: each takes the row raising most rails not yet raised."""
    ins = model.pins(cell)[0]
    rows = [r for r in model.truth(cell) if r.get("phase") == "eval"]
    todo, out = set(rail_outputs(cell)), []
    while todo:
        best, up = None, set()
        for r in rows:
            lv = schematic.levels(cell, {n for n in ins if r[n]})
            u = {y for y, v in lv.items() if v} & todo
            if len(u) > len(up):
                best, up = r, u
        if best is None:
            raise VukkaError(f"{cell}: no input code raises {sorted(todo)}")
        out.append(({n: best[n] for n in ins}, sorted(up)))
        todo -= up
    return out


def join_lines(text):
    return re.sub(r"\n\+", " ", text)


def netlist(cell, gds=None, cdl=None, wd=None):
    """The extracted (C) netlist of the cell (or of a given GDS with its CDL) with every
    dynamic node and inner rail output brought out as ports: (path, ports, text)."""
    if gds is None:
        library.draw(cell)
        gds = library.gds(cell)
    wd = wd or workdir("precharge", cell)
    sp = lvs.extract(gds, cell, wd, mode="c", cdl=cdl or library.cdl(cell))
    text = join_lines(sp.read_text())
    extra = [d for d, _ in schematic.rails(cell)] + schematic.inner(cell)
    body = text.split(".subckt", 1)[1]
    for n in extra:
        if not re.search(rf"(?<![\w#])\b{re.escape(n)}\b", body):
            raise VukkaError(f"{cell}: no node named {n} in the extraction (its label is missing)")
    text = re.sub(rf"^(\.subckt {cell} .*)$", rf"\1 {' '.join(extra)}", text, count=1, flags=re.M)
    out = wd / f"{cell}.nodes.spice"
    out.write_text(text)
    ports, _ = lvs._subckt(out, cell)
    return out, ports, text


def cycles(cell, wave, t):
    """Add to wave, from t (CLK low, inputs low), per code of codes() a long evaluate (the
    rail outputs rise fully at the largest load), then CLK's fall and a long precharge
    phase, so that a slow one is measured, not cut off; a footless cell's inputs fall
    first. Returns ([(k, code, rails, t of CLK's fall)], t at the end)."""
    ins, _, clk = model.pins(cell)
    footed = library.is_footed(cell)
    ph, lag = SIM["phase"], SIM["data_lag"]
    ev, win = MARGIN["precharge_eval"], MARGIN["precharge_window"]
    pre = []
    for k, (code, rails) in enumerate(codes(cell)):
        wave.set(clk, t + ph, 1)
        for n, v in code.items():
            if v:
                wave.set(n, t + ph + lag, 1)
        tf = t + ph + ev
        if not footed:
            for n in ins:
                wave.set(n, tf - lag, 0)
        tf = wave.set(clk, tf, 0)
        pre.append((k, code, rails, tf))
        t = tf + win
        for n in ins:
            wave.set(n, t, 0)
    return pre, t


def times(cell, net, loads_pF, corners, wd):
    """{corner: [precharge time (s) or None, per load]}: one ngspice session, a copy of
    the cell per load (on each of its outputs), every copy on the same inputs: per code a
    long evaluate (the outputs rise fully), then CLK falls and a long precharge phase."""
    sp, ports = net[0], net[1]
    ins, outs, clk = model.pins(cell)
    lag, half = SIM["data_lag"], SIM["slew"] / 2
    wave = Wave(ins + [clk])
    pre, t = cycles(cell, wave, 0.0)
    rails = schematic.rails(cell)
    probe = [d for d, _ in rails] + [y for _, y in rails]
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items() if n in ports] + wave.sources()
    for j, c in enumerate(loads_pF):
        conn = {p: p for p in ports}
        conn.update({p: f"c{j}_{p}" for p in dict.fromkeys(probe + outs)})
        lines.append(f"Xc{j} " + " ".join(conn[p] for p in ports) + f" {cell}")
        lines += [f"CL{j}_{o} c{j}_{o} 0 {c * 1e-12:.5e}" for o in outs]
    meas, names = [], {}
    for j in range(len(loads_pF)):
        for k, _, ys, tf in pre:
            for y in ys:
                d = next(d for d, o in rails if o == y)
                a, b, v = f"d{j}_{k}_{y}", f"o{j}_{k}_{y}", f"v{j}_{k}_{y}"
                names.setdefault(j, []).append((a, b, v, tf + half))
                meas += [f"meas tran {v} find v(c{j}_{y}) at={tf:.6e}",
                         f"meas tran {a} when v(c{j}_{d})={{dynat}} rise=1 td={tf:.6e}",
                         f"meas tran {b} when v(c{j}_{y})={{outat}} fall=1 td={tf:.6e}"]

    def control(c, vdd, temp):
        fill = lambda s: (s.replace("{dynat}", f"{vdd * MARGIN['precharge_dyn_at']:g}")
                          .replace("{outat}", f"{vdd * MARGIN['precharge_out_at']:g}"))
        return "\n".join([f"tran {SIM['slew'] / 10:.3e} {t + lag:.6e} 0 {SIM['tmax']:.3e}"] + [fill(s) for s in meas])
    res = spice.run_corners("\n".join(lines), corners, control, wd, includes=[sp], options=("klu",))
    out = {}
    for c in corners:
        m, vdd = res[c], spice.corner(c)[1]
        out[c] = []
        for j in range(len(loads_pF)):
            worst = 0.0
            for a, b, v, t50 in names[j]:
                if m.get(v) is None or m[v] < SIM["high"] * vdd or m.get(a) is None or m.get(b) is None:
                    worst = None          # did not rise first, or not precharged in the window
                    break
                worst = max(worst, m[a] - t50, m[b] - t50)
            out[c].append(worst)
    return out


def limit():
    """The longest precharge a load may take at the slow corner: the low phase over
    1 + precharge_mpw_margin (its min_pulse_width_low then still fits the phase)."""
    return MARGIN["precharge_max"] / (1 + MARGIN["precharge_mpw_margin"])


def max_load(cell, rule_pF, net=None, wd=None):
    """The largest load (pF, at most rule_pF) whose precharge at the slow corner stays
    within limit(): the rule when it does; else POINTS loads a round between the largest
    that passes and the smallest that fails, ROUNDS rounds (the first from rule_pF / 16),
    the passing one kept (floored to 0.1 fF). A cell that cannot precharge rule_pF / 16
    in time is an error."""
    wd = wd or workdir("precharge", cell)
    net = net or netlist(cell, wd=wd)
    slow, lim = MARGIN["slow_corner"], limit()
    ok = lambda t: t is not None and t <= lim
    t = times(cell, net, [rule_pF], [slow], wd / "rule")[slow][0]
    if ok(t):
        return rule_pF
    lo, hi = rule_pF / 16, rule_pF
    for k in range(ROUNDS):
        pts = [lo * (hi / lo) ** (i / (POINTS - 1)) for i in range(POINTS)] if k == 0 else \
              [lo + (hi - lo) * i / (POINTS - 1) for i in range(POINTS)]
        ts = times(cell, net, pts, [slow], wd / f"round{k}")[slow]
        good = [p for p, t in zip(pts, ts) if ok(t)]
        if not good:
            raise VukkaError(f"{cell}: even {lo * 1000:.1f} fF is not precharged within {lim * 1e9:.3f} ns at {slow}")
        lo = max(good)
        hi = min((p for p, t in zip(pts, ts) if not ok(t) and p > lo), default=lo)
        if hi <= lo:
            break
    return math.floor(lo * 1e4) / 1e4
