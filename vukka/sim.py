"""`vukka sim X -c tt,ss`: the cell's Magic-extracted netlist (with parasitic C) in ONE
ngspice session for all corners: function against the Verilog model, delays, energy
per cycle, input pin capacitance."""
import json
import time

from . import library, lvs, model, schematic, spice
from .spec import SIM
from .tools import workdir, atomic_write, VukkaError

SUPPLY_V = {"VPWR": "{vdd}", "VPB": "{vdd}", "VGND": "0", "VNB": "0"}


class Wave:
    """Piecewise-linear input waveforms built edge by edge (times in s, levels 0/1)."""

    def __init__(self, names):
        self.pts = {n: [(0.0, 0)] for n in names}

    def set(self, name, t, level):
        pts = self.pts[name]
        if pts[-1][1] != level:
            t = max(t, pts[-1][0] + SIM["slew"] * 1.01)
            pts.append((t, pts[-1][1]))
            pts.append((t + SIM["slew"], level))
        return t

    def edge_time(self, name, t):
        """The 50 % time of the edge that set() started at t."""
        return t + SIM["slew"] / 2

    def sources(self):
        lines = []
        for n, pts in self.pts.items():
            pwl = " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in pts)
            lines.append(f"V{n} {n} 0 PWL({pwl})")
        return lines


def netlist(cell, mode="c", gds=None):
    """Draw and extract the cell (or extract a given GDS of it, e.g. a damaged copy);
    returns (netlist path, subckt ports)."""
    if gds is None:
        library.draw(cell)
    wd = workdir("sim", cell)
    sp = lvs.extract(gds or library.gds(cell), cell, wd, mode=mode, cdl=library.cdl(cell))
    ports, _ = lvs._subckt(sp, cell)
    return sp, ports


def bench_lines(cell, ports, wave, outs):
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items() if n in ports]
    lines += wave.sources()
    lines.append(f"X1 {' '.join(ports)} {cell}")
    lines += [f"CL{o} {o} 0 {SIM['load']:.3e}" for o in outs]
    return lines


def plan_latch(cell):
    """A boundary latch used as after a domino stage: each cycle CLK rises, D settles
    (sample: transparent), CLK falls and SIM['latch_pre'] later D falls as a precharged
    domino output does (sample: held). Arcs: D rise -> Q while open, CLK rise -> Q fall
    (opening on D low with Q high)."""
    (d,), (q,), clk = model.pins(cell)
    ph, lag, pre = SIM["phase"], SIM["data_lag"], SIM["latch_pre"]
    seq = [1, 0, 1, 1, 0, 0, 1]
    steps = []
    for v in seq:
        steps += [[{clk: 1}, {d: v}], [{clk: 0}, {d: 0}]]
    res = model.evaluate(cell, steps)
    wave, samples, t, hl = Wave([d, clk]), [], ph, "{hl}"
    for k, v in enumerate(seq):
        wave.set(clk, t, 1)
        wave.set(d, t + lag, v)
        samples.append((t + ph - lag / 2, res[2 * k]))
        wave.set(clk, t + ph, 0)
        wave.set(d, t + ph + pre, 0)
        samples.append((t + 2 * ph - lag / 2, res[2 * k + 1]))
        t += 2 * ph
    # arc cycle: Q high from the last cycle; CLK opens on D low (Q falls), D rises (Q rises)
    t0 = t - ph
    tc = wave.set(clk, t, 1)
    ta = wave.set(d, t + ph / 2, 1)
    arcs = {"clkq": (f"trig v({clk}) val={hl} rise=1 td={tc:.6e} targ v({q}) val={hl} fall=1 td={tc:.6e}"),
            "dq": (f"trig v({d}) val={hl} rise=1 td={ta:.6e} targ v({q}) val={hl} rise=1 td={ta:.6e}"),
            "cin_q": f"integ i(V{d}) from={ta - SIM['slew']:.6e} to={ta + ph / 4:.6e}"}
    wave.set(clk, t + ph, 0)
    wave.set(d, t + ph + pre, 0)
    t += 2 * ph
    return wave, samples, arcs, t, (t0, t)


def latch_window(cell, corners):
    """Setup (D rise before CLK fall) and hold (D fall after CLK fall) of a latch, found
    on one ngspice run per corner: one copy of the cell per trial time, each with its own
    D, all clocked together; a copy captures when its Q is still high a phase after CLK
    fell. Returns {corner: {"setup_ps", "hold_ps"}}: the least D-before-fall that captures,
    and the earliest D-fall (after CLK fall; negative: before) that still captures."""
    (d,), (q,), clk = model.pins(cell)
    sp, ports = netlist(cell)
    ph, step, span = SIM["phase"], SIM["latch_step"], SIM["latch_span"]
    offs = [round(-span + k * step, 15) for k in range(int(round(2 * span / step)) + 1)]
    tf = ph / 2 + span                        # CLK high from the start (D low: Q low) until tf
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items() if n in ports]
    ck = Wave([clk])
    ck.set(clk, SIM["slew"], 1)
    tfall = ck.set(clk, tf, 0) + SIM["slew"] / 2
    lines += ck.sources()
    tend = tfall + ph / 2
    ctl = [f"tran {SIM['slew'] / 10:.3e} {tend:.6e}"]
    for kind in ("su", "ho"):
        for i, o in enumerate(offs):
            w = Wave([f"{kind}{i}"])
            if kind == "su":                  # D rises o before the fall, falls long after
                w.set(f"{kind}{i}", tfall - o - SIM["slew"] / 2, 1)
                w.set(f"{kind}{i}", tfall + span, 0)
            else:                             # D rises early, falls o after the fall
                w.set(f"{kind}{i}", ph / 8, 1)
                w.set(f"{kind}{i}", tfall + o - SIM["slew"] / 2, 0)
            lines += w.sources()
            conn = {p: p for p in ports}
            conn.update({d: f"{kind}{i}", q: f"q{kind}{i}"})
            lines.append(f"X{kind}{i} " + " ".join(conn[p] for p in ports) + f" {cell}")
            lines.append(f"CL{kind}{i} q{kind}{i} 0 {SIM['load']:.3e}")
            ctl.append(f"meas tran {kind}{i} find v(q{kind}{i}) at={tend - SIM['slew']:.6e}")
    res = spice.run_corners("\n".join(lines), corners, "\n".join(ctl), workdir("sim", cell, "window"),
                            includes=[sp])
    out = {}
    for c in corners:
        vdd, m = spice.corner(c)[1], res[c]
        got = lambda kind, i: (m.get(f"{kind}{i}") or 0) > SIM["high"] * vdd
        su = [o for i, o in enumerate(offs) if got("su", i)]
        ho = [o for i, o in enumerate(offs) if got("ho", i)]
        # a window edge on the grid's end is no measurement: say so instead of reporting it
        setup = min(su) if su and min(su) > offs[0] and got("su", len(offs) - 1) else None
        hold = min(ho) if ho and min(ho) > offs[0] and got("ho", len(offs) - 1) else None
        out[c] = {"setup_ps": None if setup is None else round(setup * 1e12, 1),
                  "hold_ps": None if hold is None else round(hold * 1e12, 1)}
    return out


FLOP_STEPS = [({"R": 1}, None), ({"R": 0, "D": 1}, "cin_q"), ({"CLK": 1}, "clkq_r"), ({"CLK": 0}, None),
              ({"D": 0}, None), ({"CLK": 1}, "clkq_f"), ({"D": 1}, None), ({"CLK": 0}, None),
              ({"CLK": 1}, None), ({"R": 1}, "rq"), ({"R": 0}, None), ({"CLK": 0}, None),
              ({"CLK": 1}, None), ({"CLK": 0}, None), ({"R": 1}, None), ({"R": 0}, None)]


def plan_flop(cell):
    """A flip-flop with reset R: one change per phase (so no setup or hold is at stake),
    the expected Q of each phase from the model: reset, capture 1 and 0 on CLK rises, D
    changes while CLK is high (ignored), reset while CLK is high and while it is low.
    Arcs: CLK rise -> Q rise and fall, R rise -> Q fall; D's pin charge."""
    ins, (q,), clk = model.pins(cell)
    res = model.evaluate(cell, [st for st, _ in FLOP_STEPS])
    ph, hl = SIM["phase"], "{hl}"
    wave, samples, arcs, t = Wave(ins + [clk]), [], {}, 0.0
    for (st, arc), exp in zip(FLOP_STEPS, res):
        for n, v in st.items():
            te = wave.set(n, t + SIM["slew"], v)
        if arc == "cin_q":
            arcs[arc] = f"integ i(VD) from={te - SIM['slew']:.4e} to={te + ph / 4:.4e}"
        elif arc:
            frm = clk if arc.startswith("clk") else "R"
            e = "fall" if arc in ("clkq_f", "rq") else "rise"
            arcs[arc] = (f"trig v({frm}) val={hl} rise=1 td={te:.4e} targ v({q}) val={hl} {e}=1 td={te:.4e}")
        t += ph
        samples.append((t - SIM["data_lag"] / 2, exp))
    return wave, samples, arcs, t + ph / 2, (2 * ph, 10 * ph)


# flop windows: what moves, the level it leaves and the Q that counts as a pass
FLOP_WINDOWS = {
    "setup_r": "D rises before the CLK rise (Q 0): Q = 1",
    "setup_f": "D falls before the CLK rise (Q 1): Q = 0",
    "hold_r": "D rises after the CLK rise (D 0 at the edge): Q = 0",
    "hold_f": "D falls after the CLK rise (D 1 at the edge): Q = 1",
    "recovery": "R falls before the CLK rise (D 1): Q = 1",
    "removal": "R falls after the CLK rise (D 1): Q = 0",
}


def _flop_trials(cell, net, corners, trials, tag):
    """One ngspice session: a copy of the flop per (check, offset s) in trials, on the
    extracted netlist net = (path, ports). Returns {corner: {(check, offset): True if
    the copy ended with the right Q}}."""
    ins, (q,), clk = model.pins(cell)
    sp, ports = net
    ph, sl = SIM["phase"] / 2, SIM["slew"]
    ck = Wave([clk])
    t1 = ck.set(clk, ph, 1) + sl / 2
    ck.set(clk, 2 * ph, 0)
    t2 = ck.set(clk, 3 * ph, 1) + sl / 2
    tend = t2 + ph
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items() if n in ports] + ck.sources()
    ctl = [f"tran {sl / 10:.3e} {tend:.4e}"]
    names = {}
    for j, (kind, o) in enumerate(trials):
        d, rr, nm = f"t{j}d", f"t{j}r", f"t{j}"
        names[(kind, o)] = nm
        w = Wave([d, rr])
        w.set(rr, 0, 1)                            # reset: every copy starts from Q = 0
        if kind not in ("recovery", "removal"):
            w.set(rr, ph / 4, 0)
        if kind != "setup_r":
            w.set(d, ph / 2, 1)                    # captured at t1: Q = 1 (unless R holds)
        if kind == "setup_r":
            w.set(d, t2 - o - sl / 2, 1)
        elif kind == "setup_f":
            w.set(d, t2 - o - sl / 2, 0)
        elif kind == "hold_r":
            w.set(d, t1 + ph / 2, 0)
            w.set(d, t2 + o - sl / 2, 1)
        elif kind == "hold_f":
            w.set(d, t2 + o - sl / 2, 0)
        elif kind == "recovery":
            w.set(rr, t2 - o - sl / 2, 0)
        else:
            w.set(rr, t2 + o - sl / 2, 0)
        lines += w.sources()
        conn = {p: p for p in ports}
        conn.update({"D": d, "R": rr, q: f"q{nm}"})
        lines.append(f"X{nm} " + " ".join(conn[p] for p in ports) + f" {cell}")
        lines.append(f"CL{nm} q{nm} 0 {SIM['load']:.3e}")
        ctl.append(f"meas tran {nm} find v(q{nm}) at={tend - sl:.4e}")
    res = spice.run_corners("\n".join(lines), corners, "\n".join(ctl), workdir("sim", cell, "window", tag),
                            includes=[sp])
    want = {"setup_r": 1, "setup_f": 0, "hold_r": 0, "hold_f": 1, "recovery": 1, "removal": 0}
    out = {}
    for c in corners:
        vdd, m = spice.corner(c)[1], res[c]
        out[c] = {}
        for key, nm in names.items():
            v = m.get(nm)
            out[c][key] = v is not None and ((v > SIM["high"] * vdd) if want[key[0]] else (v < SIM["low"] * vdd))
    return out


def flop_window(cell, corners):
    """Setup, hold, recovery and removal of a flip-flop with reset R (in ps). CLK rises at
    t1 (a first capture that sets each copy's Q) and at t2 (the edge under test); a copy
    per check and trial offset, all clocked together (_flop_trials). A check's value is
    the least offset on a SIM['latch_step'] grid over +-SIM['latch_span'] (before t2 for
    setup and recovery, after it for hold and removal) at which the copy ends with the
    right Q, found by bisection (a run holds few copies: a run's cost grows with the
    square of its copies, each bringing its own edges). The grid's ends must fail and
    pass, else the value is None (no measurement)."""
    step, span = SIM["latch_step"], SIM["latch_span"]
    n = int(round(2 * span / step))
    off = lambda i: round(-span + i * step, 15)
    net = netlist(cell)
    res = _flop_trials(cell, net, corners, [(k, off(i)) for k in FLOP_WINDOWS for i in (0, n)], "ends")
    iv = {(c, k): [0, n] for c in corners for k in FLOP_WINDOWS
          if not res[c][(k, off(0))] and res[c][(k, off(n))]}
    # bisection of n grid steps: every round halves each open interval, so it ends within
    # n.bit_length() rounds; the loop is bounded by that count, not by its condition
    for rnd in range(1, n.bit_length() + 1):
        mids = {key: (lo + hi) // 2 for key, (lo, hi) in iv.items() if hi - lo > 1}
        if not mids:
            break
        got = _flop_trials(cell, net, corners, sorted({(k, off(i)) for (c, k), i in mids.items()}), f"r{rnd}")
        for (c, k), i in mids.items():
            iv[(c, k)][1 if got[c][(k, off(i))] else 0] = i
    if any(hi - lo > 1 for lo, hi in iv.values()):
        raise VukkaError(f"{cell}: flop window bisection not closed after {n.bit_length()} rounds")
    return {c: {k + "_ps": (round(off(iv[(c, k)][1]) * 1e12, 1) + 0.0 if (c, k) in iv else None)
                for k in FLOP_WINDOWS} for c in corners}


def plan(cell):
    """The stimulus: the model's truth table as timed phases, then one arc cycle.

    Returns (wave, samples [(t, {out: expected})], arcs {name: meas line}, t_end, energy window)."""
    ins, outs, clk = model.pins(cell)
    rows = model.truth(cell)
    ph, lag = SIM["phase"], SIM["data_lag"]
    wave = Wave(ins + ([clk] if clk else []))
    samples, t = [], 0.0
    hl = "{hl}"     # filled per corner: SIM["delay_at"] * VDD
    for row in rows:
        if clk:
            if row["phase"] == "pre":
                for n in ins:
                    wave.set(n, t, 0)
                wave.set(clk, t + lag, 0)
            else:
                wave.set(clk, t, 1)
                for n in ins:
                    wave.set(n, t + lag, row[n])
        else:
            for n in ins:
                wave.set(n, t, row[n])
        t += ph
        samples.append((t - lag / 2, {o: row[o] for o in outs}))
    arcs, energy = {}, None
    if not ins:
        return wave, samples, arcs, t + ph, energy
    a, y = ins[0], outs[0]
    sens = model.sensitize(cell, a)
    if clk and library.is_domino(cell):
        # the side inputs under which the Liberty measures this arc (a chain's carry-in
        # meets every later node's capacitance when all propagates are on)
        from .characterize import data_cycles
        drives = [(a, o, model.sensitize(cell, a, o), "positive_unate") for o in outs
                  if _controls(cell, a, o)]
        sens = next(dict(side) for (i, side), ys in data_cycles(cell, drives).items() if y in ys)
    others = [n for n in ins[1:] if sens[n]]
    # the arc cycles start from a low (precharge) phase
    for n in ins:
        wave.set(n, t, 0)
    if clk:
        wave.set(clk, t + lag, 0)
    t += ph
    if clk:
        # a clocked input may be high in precharge unless the cell is a footless domino
        footed = library.is_footed(cell) or not library.is_domino(cell)
        # cycle 1 (footed only): inputs high during precharge, CLK rise evaluates
        if footed:
            for n in ins:
                wave.set(n, t + ph / 2, 1)
            t1 = wave.set(clk, t + ph, 1)
            arcs["clk_y"] = (f"trig v({clk}) val={hl} rise=1 td={t1:.6e} "
                             f"targ v({y}) val={hl} rise=1 td={t1:.6e}")
            t += 2 * ph
            for n in ins:
                wave.set(n, t, 0)
            wave.set(clk, t + lag, 0)
            t += ph
        # cycle 2: CLK high, other inputs high, then the first input rises: data arc;
        # CLK fall: precharge arc; supply energy over the whole cycle
        t0 = t - ph
        wave.set(clk, t, 1)
        for n in others:
            wave.set(n, t + lag, 1)
        ta = wave.set(a, t + ph / 2, 1)
        arcs["a_y"] = (f"trig v({a}) val={hl} rise=1 td={ta:.6e} "
                       f"targ v({y}) val={hl} rise=1 td={ta:.6e}")
        arcs["cin_q"] = f"integ i(V{a}) from={ta - SIM['slew']:.6e} to={ta + ph / 4:.6e}"
        tp = wave.set(clk, t + ph, 0)
        arcs["pre_y"] = (f"trig v({clk}) val={hl} fall=1 td={tp:.6e} "
                         f"targ v({y}) val={hl} fall=1 td={tp:.6e}")
        for n in ins:
            wave.set(n, t + ph, 0)
        arcs["clk_q"] = f"integ i(V{clk}) from={t - SIM['slew']:.6e} to={t + ph / 2 - SIM['slew']:.6e}"
        energy = (t0, t + 2 * ph)
        t += 2 * ph
    else:
        # static: first input rises then falls, the others at their non-controlling level
        for n in others:
            wave.set(n, t, 1)
        t0 = t
        t += ph
        ta = wave.set(a, t, 1)
        arcs["a_y_r"] = (f"trig v({a}) val={hl} rise=1 td={ta:.6e} "
                         f"targ v({y}) val={hl} cross=1 td={ta:.6e}")
        arcs["cin_q"] = f"integ i(V{a}) from={ta - SIM['slew']:.6e} to={ta + ph / 4:.6e}"
        t += ph
        tf = wave.set(a, t, 0)
        arcs["a_y_f"] = (f"trig v({a}) val={hl} fall=1 td={tf:.6e} "
                         f"targ v({y}) val={hl} cross=1 td={tf:.6e}")
        energy = (t0 + ph / 2, t + ph)
        t += ph
    return wave, samples, arcs, t + ph / 2, energy


def _controls(cell, a, o):
    try:
        model.sensitize(cell, a, o)
        return True
    except VukkaError:
        return False


def supply_test(cell, sp, ports, corners):
    """The stated test of a cell with no logic: VPWR ramps to VDD; the charge it takes is
    the cell's supply capacitance, the current it draws at the end its leakage. Pass:
    leakage under SIM['leak_max']; a decap also needs SIM['decap_min'] of Cox*W*L."""
    t0, tr, t1 = 0.1e-9, 1e-9, 5e-9
    lines = [f"VsVPWR VPWR 0 PWL(0 0 {t0:.3e} 0 {t0 + tr:.3e} {{vdd}})", "VsVGND VGND 0 0"]
    conn = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
    lines.append(f"X1 {' '.join(conn[p] for p in ports)} {cell}")
    ctl = (f"tran 10p {t1:.3e}\nmeas tran q integ i(VsVPWR) from=0 to={t1 / 2:.3e}\n"
           f"meas tran ileak find i(VsVPWR) at={t1:.3e}")
    res = spice.run_corners("\n".join(lines), corners, ctl, workdir("sim", cell), includes=[sp])
    gate = sum(w * l for kind, w, l in library.build(cell).devices) * 1e-12
    # supplies merged in the extraction (a short) leave the schematic's ports missing
    want = set(lvs._subckt(library.cdl(cell), cell)[0])
    merged = sorted(want - set(ports))
    out = {}
    for c in corners:
        vdd, m = spice.corner(c)[1], res[c]
        cap, leak = -m["q"] / vdd, abs(m["ileak"])
        need = SIM["decap_min"] * SIM["cox"] * gate
        ok = leak < SIM["leak_max"] and cap >= need and not merged
        out[c] = {"function": "pass" if ok else "FAIL", "vectors": 0, "supply_cap_fF": round(cap * 1e15, 2),
                  "leak_nA": round(leak * 1e9, 4), "mismatches": [] if ok else
                  [f"leakage {leak:.3g} A (max {SIM['leak_max']:g}), C {cap * 1e15:.2f} fF (min {need * 1e15:.2f})"
                   + (f", supplies merged into others: {', '.join(merged)}" if merged else "")]}
    return out


def run(cell, corners, mode="c", gds=None, windows=True):
    """Simulate cell at corners; returns {corner: result dict}. Writes build/sim/X/sim.json.
    windows=False leaves out a flop's setup/hold/recovery/removal search (function and
    arcs only)."""
    library.check(cell)
    corners = spice.parse_corners(corners)
    t_start = time.time()
    sp, ports = netlist(cell, mode, gds)
    ins, outs, clk = model.pins(cell)
    if not outs:
        report = {"cell": cell, "extraction": mode, "bench": SIM, "corners": supply_test(cell, sp, ports, corners),
                  "seconds": round(time.time() - t_start, 1)}
        atomic_write(workdir("sim", cell) / "sim.json", json.dumps(report, indent=1))
        return report
    latch, flop = library.is_latch(cell), library.is_flop(cell)
    wave, samples, arcs, t_end, energy = (plan_latch if latch else plan_flop if flop else plan)(cell)
    body = bench_lines(cell, ports, wave, outs)
    ctl = [f"tran {SIM['slew'] / 10:.3e} {t_end:.6e} 0 {SIM['tmax']:.3e}"]
    for k, (ts, exp) in enumerate(samples):
        for o in exp:
            ctl.append(f"meas tran s{k}_{o} find v({o}) at={ts:.6e}")
    for name, m in arcs.items():
        ctl.append(f"meas tran {name} {m}")
    # dual-rail outputs: the highest each rail reaches in every evaluate phase of the
    # function run, so that both rails of a pair rising is seen even if it passes
    # (an inner pair of a cascade too, probed inside the instance)
    both = []
    inner = schematic.inner(cell) if library.is_domino(cell) else []
    pairs = model.output_pairs(cell) + [(n, n[:-2] + "_l") for n in inner if n.endswith("_h") and n[:-2] + "_l" in inner]
    probe = lambda o: f"x1.{o}" if o in inner else o
    if pairs and not (latch or flop):
        rows = model.truth(cell)
        for k, (row, (ts, _)) in enumerate(zip(rows, samples)):
            if row.get("phase") == "eval":
                t0 = ts + SIM["data_lag"] / 2 - SIM["phase"]
                for h, l in pairs:
                    both.append((k, h, l))
                    for o in (h, l):
                        ctl.append(f"meas tran mx{k}_{o} max v({probe(o)}) from={t0:.6e} to={ts:.6e}")
    if energy:
        ctl.append(f"meas tran q_vdd integ i(VsVPWR) from={energy[0]:.6e} to={energy[1]:.6e}")
    ctl = "\n".join(ctl)
    res = spice.run_corners("\n".join(body), corners,
                            lambda c, vdd, temp: ctl.replace("{hl}", f"{vdd * SIM['delay_at']:g}"),
                            workdir("sim", cell), includes=[sp])
    out = {}
    for c in corners:
        vdd = spice.corner(c)[1]
        m = res[c]
        bad = []
        for k, (ts, exp) in enumerate(samples):
            for o, e in exp.items():
                v = m.get(f"s{k}_{o}")
                got = None if v is None else (1 if v > SIM["high"] * vdd else 0 if v < SIM["low"] * vdd else "x")
                if got != e:
                    bad.append(f"t={ts * 1e9:.1f}ns {o}={v if v is None else round(v, 3)} expected {e}")
        # listed first: the one failure the model comparison cannot name
        bad = [f"evaluate {k}: both rails {h}/{l} rose ({vh}, {vl} V)" for k, h, l in both
               for vh, vl in [(m.get(f"mx{k}_{h}"), m.get(f"mx{k}_{l}"))]
               if vh is None or vl is None or min(vh, vl) > SIM["delay_at"] * vdd] + bad
        r = {"function": "pass" if not bad else "FAIL", "mismatches": bad[:5], "vectors": len(samples)}
        if both:
            r["both_rails_max"] = round(max(min(m[f"mx{k}_{h}"], m[f"mx{k}_{l}"]) for k, h, l in both) / vdd, 3)
        for name in arcs:
            if name.endswith("_q"):
                continue
            r[name + "_ps"] = None if m.get(name) is None else round(m[name] * 1e12, 1)
        if "cin_q" in m and m["cin_q"] is not None:
            r["cin_fF"] = round(-m["cin_q"] / vdd * 1e15, 2)
        if energy and m.get("q_vdd") is not None:
            r["energy_fJ"] = round(-m["q_vdd"] * vdd * 1e15, 2)
        if m.get("clk_q") is not None:
            r["clk_energy_fJ"] = round(-m["clk_q"] * vdd * 1e15, 2)
            r["cclk_fF"] = round(-m["clk_q"] / vdd * 1e15, 2)
        out[c] = r
    if flop and windows:
        for c, w in flop_window(cell, corners).items():
            out[c].update(w)
            if None in w.values():
                out[c]["function"] = "FAIL"
                out[c]["mismatches"].append(f"{', '.join(k for k, v in w.items() if v is None)} not found "
                                            f"within +-{SIM['latch_span'] * 1e12:.0f} ps")
    if latch:
        for c, w in latch_window(cell, corners).items():
            out[c].update(w)
            if None in w.values():
                out[c]["function"] = "FAIL"
                out[c]["mismatches"].append(f"setup/hold not found within +-{SIM['latch_span'] * 1e12:.0f} ps")
    report = {"cell": cell, "extraction": mode, "bench": SIM, "corners": out,
              "seconds": round(time.time() - t_start, 1)}
    atomic_write(workdir("sim", cell) / "sim.json", json.dumps(report, indent=1))
    return report


def table(report):
    rows = report["corners"]
    keys = [k for k in ("function", "clk_y_ps", "a_y_ps", "pre_y_ps", "a_y_r_ps", "a_y_f_ps", "clkq_ps",
                        "dq_ps", "setup_ps", "hold_ps", "clkq_r_ps", "clkq_f_ps", "rq_ps",
                        *[k + "_ps" for k in FLOP_WINDOWS], "both_rails_max",
                        "cin_fF", "cclk_fF", "energy_fJ", "supply_cap_fF", "leak_nA")
            if any(k in r for r in rows.values())]
    lines = [f"{report['cell']} ({report['extraction']} extraction, slew {SIM['slew'] * 1e12:.0f} ps, "
             f"load {SIM['load'] * 1e15:.0f} fF)", "corner  " + "  ".join(f"{k:>10}" for k in keys)]
    for c, r in rows.items():
        lines.append(f"{c:<7} " + "  ".join(f"{str(r.get(k)):>10}" for k in keys))
        for mm in r["mismatches"]:
            lines.append(f"        mismatch: {mm}")
    return "\n".join(lines)


def trip_points(cells, corner="tt"):
    """DC input level at which each cell's output crosses VDD/2 as its first input rises
    (other inputs high, CLK high for domino cells; the sweep starts from the precharged
    state). One ngspice session for all the cells."""
    lines, ctl, names, incl = ["Vsw sw 0 0", "Vhi hi 0 {vdd}"], ["dc Vsw 0 {vdd} 0.002"], [], []
    lines += [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items()]
    for k, cell in enumerate(cells):
        sp, ports = netlist(cell)
        incl.append(sp)
        ins, outs, clk = model.pins(cell)
        conn = {p: p for p in ports}
        conn.update({n: "hi" for n in ins[1:]})
        conn.update({ins[0]: "sw", outs[0]: f"y{k}"})
        if clk:
            conn[clk] = "hi"
        lines.append(f"X{k} " + " ".join(conn[p] for p in ports) + f" {cell}")
        lines.append(f"CL{k} y{k} 0 {SIM['load']:.3e}")
        ctl.append(f"meas dc trip{k} find v(sw) when v(y{k})={{half}} cross=1")
        names.append(f"trip{k}")
    ctl = "\n".join(ctl)
    res = spice.run_corners("\n".join(lines), [corner],
                            lambda c, vdd, t: ctl.replace("{vdd}", f"{vdd:g}").replace("{half}", f"{vdd / 2:g}"),
                            workdir("sim", "trip"), includes=incl)[corner]
    return {cell: res[f"trip{k}"] for k, cell in enumerate(cells)}


def rises_per_evaluate(cell, corner="tt", cycles=3):
    """Transient with staggered, glitching inputs: in each evaluate phase every input
    pulses high, falls, and rises again at staggered times. Returns the number of
    output rises (through VDD/2) seen in each evaluate phase. A static cell gets the same
    input pulses (no clock), which shows the count can see more than one rise."""
    ins, outs, clk = model.pins(cell)
    sp, ports = netlist(cell)
    ph = SIM["phase"]
    wave = Wave(ins + ([clk] if clk else []))
    t, windows = ph, []
    for c in range(cycles):
        if clk:
            wave.set(clk, t, 1)
        for i, n in enumerate(ins):
            s = t + (i + 1) * ph / (3 * len(ins) + 3)
            wave.set(n, s, 1)
            wave.set(n, s + ph / 8, 0)
            wave.set(n, s + ph / 4 + (c + 1) * 0.05e-9, 1)
        windows.append((t, t + ph))
        t += ph
        for n in ins:
            wave.set(n, t, 0)
        if clk:
            wave.set(clk, t + SIM["data_lag"], 0)
        t += ph
    body = bench_lines(cell, ports, wave, outs)
    ctl = [f"tran {SIM['slew'] / 10:.3e} {t:.6e}"]
    for k, (a, b) in enumerate(windows):
        for r in (1, 2, 3):
            ctl.append(f"meas tran w{k}r{r} when v({outs[0]})={{half}} rise={r} from={a:.6e} to={b:.6e}")
    ctl = "\n".join(ctl)
    res = spice.run_corners("\n".join(body), [corner], lambda c, vdd, tt: ctl.replace("{half}", f"{vdd / 2:g}"),
                            workdir("sim", cell, "rises"), includes=[sp])[corner]
    return [sum(res.get(f"w{k}r{r}") is not None for r in (1, 2, 3)) for k in range(len(windows))]


def against_before(before, after, limits=None):
    """A redrawn cell's bench figures (vukka sim at tt: clk_y_ps, a_y_ps, pre_y_ps,
    energy_fJ) against the same figures before it was redrawn. Returns ({"clock", "data",
    "energy": after / before}, [what exceeds spec.REDRAWN])."""
    from .spec import REDRAWN
    lim = limits or REDRAWN
    slow = lambda f, ks: max(f[k] for k in ks if f.get(k) is not None)
    ratios = {"clock": slow(after, ("clk_y_ps", "pre_y_ps")) / slow(before, ("clk_y_ps", "pre_y_ps")),
              "data": after["a_y_ps"] / before["a_y_ps"],
              "energy": after["energy_fJ"] / before["energy_fJ"]}
    bad = [f"slowest {k} arc {v:.3f}x before (limit {lim['arc_ratio_max']}x)"
           for k, v in ratios.items() if k != "energy" and v > lim["arc_ratio_max"] + 1e-12]
    if ratios["energy"] > lim["energy_ratio_max"] + 1e-12:
        bad.append(f"energy per cycle {ratios['energy']:.3f}x before (limit {lim['energy_ratio_max']}x)")
    return {k: round(v, 4) for k, v in ratios.items()}, bad
