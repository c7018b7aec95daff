"""Bounds on a domino cell's keeper, precharge and footer (issue 15), measured on its
Magic-extracted (C) netlist in ONE ngspice session per cell, against the criteria in
vukka/spec.py MARGIN:

- keeper upper bound (enforced): the keeper's current at most keeper_ratio_max of the
  weakest pull-down path's at the slow corner (vukka margin's DC ratio, every rail).
  Measured and reported beside it, the slow-down it stands for: every evaluate arc (CLK
  rise -> output with the inputs high since precharge, footed cells; each data arc input
  -> output under the side inputs the Liberty measures it with) at the slow corner on
  vukka sim's bench (SIM slew and load), on the cell and on the same extracted cell whose
  keepers carry (next to) no current but keep their charges, so their gate capacitance
  on the output (nofight(): mobility x 1e-3); the slow-down of the slowest arc. The
  keeper's gate is part of the output's load like any fan-out (the Liberty tables
  include it); the slow-down is about the fight. No slow-down fraction passes every cell
  and fails the planted strong keeper (vukka/spec.py MARGIN says why), so the ratio is
  the gate. (The keeper's lower bound, keeper_ratio_min, is vukka margin's keeper check.)
- precharge, at the slow corner with the largest Liberty load on every output, from CLK's
  fall (50 %), after an evaluate that raised the rail; inputs of a footed cell stay high
  through the precharge (a chain's inputs fall only with their own precharge, and the
  stack's inner nodes are charged too), a footless cell's fall first:
  (a) enforced: each dynamic node above precharge_dyn_at of VDD within precharge_dyn_max;
  (b) enforced: each rail output below precharge_out_at of VDD within the clock's low
      phase (precharge_max), and the Liberty's min_pulse_width_low of CLK at that corner
      (the committed lib/vukka__<corner>.lib) covering that precharge time. The largest
      load is the Liberty's max_capacitance, which vukka/precharge.py sets for this.
- footed hold: a footed cell with every input high through a whole precharge phase (CLK
  low) holds every output below hold_pre_max of VDD, at every Liberty corner (an inner
  rail of a cascade is measured and reported too: its next stage is footed and in
  precharge as well, so a glitch there reaches no pin).

What a cell is comes from its declaration (library.kind, is_footed); its rails, inner
rails and dynamic nodes from the schematic's net names (vukka/schematic.py), which the
layout labels; the keeper is found in the extracted netlist by what it is (a pmos from
VPWR to a dynamic node whose gate is not the clock), never by a device's name or place.
"""
import json

from . import characterize, liberty, library, model, precharge, schematic, spice
from .sim import SUPPLY_V, Wave
from .spec import MARGIN, SIM, LIB_CORNERS
from .tools import VukkaError, workdir, atomic_write



# ---- the criteria: each a gate on one measured value (tests hold them at their limits) ----
def keeper_ratio_below(ratio, m=MARGIN):
    """The keeper is not too strong: its current at most keeper_ratio_max of the weakest
    pull-down path's, at the slow corner (vukka margin's ratio, its upper bound)."""
    return ratio is not None and ratio <= m["keeper_ratio_max"]


def precharge_dyn_ok(t_dyn, m=MARGIN):
    """Every dynamic node is above precharge_dyn_at of VDD within precharge_dyn_max
    seconds of CLK's fall (enforced)."""
    return t_dyn is not None and t_dyn <= m["precharge_dyn_max"]


def precharge_ok(t_pre, m=MARGIN):
    """The whole precharge (dynamic node up, output down) is done within precharge_max
    seconds of CLK's fall, the clock's low phase (enforced)."""
    return t_pre is not None and t_pre <= m["precharge_max"]


def pulse_covers(mpw_low, t_pre):
    """The Liberty's min_pulse_width_low of CLK is at least the measured precharge time."""
    return mpw_low is not None and t_pre is not None and mpw_low >= t_pre


def footed_hold_ok(y_max, m=MARGIN):
    """Every rail output stays at or below hold_pre_max (fraction of VDD) through the
    precharge phase with every input high."""
    return y_max is not None and y_max <= m["hold_pre_max"]


# ---- the netlist --------------------------------------------------------------------
_join = precharge.join_lines


def keepers(text, cell, dyns):
    """{dynamic node: [device names]} of the keepers in subckt `cell` of an extracted
    netlist: a pmos with one side on VPWR and the other on the node, gated by anything
    but the clock (the precharge devices are gated by CLK)."""
    body = _join(text).split(f".subckt {cell} ", 1)[1].split("\n.ends", 1)[0]
    found = {d: [] for d in dyns}
    for ln in body.splitlines():
        t = ln.split()
        if len(t) >= 6 and t[0][0] in "Xx" and "pfet" in t[5] and t[2] != model.CLOCK:
            for d in dyns:
                if {t[1], t[3]} == {"VPWR", d}:
                    found[d].append(t[0])
    return found


def keeper_models(text, cell, keep):
    """{keeper device name: its model} in subckt `cell` of the extracted netlist."""
    body = _join(text).split(f".subckt {cell} ", 1)[1].split("\n.ends", 1)[0]
    names = {n for ns in keep.values() for n in ns}
    return {t[0]: t[5] for t in (ln.split() for ln in body.splitlines()) if t and t[0] in names}


def netlist(cell, gds=None, cdl=None, wd=None):
    """The extracted (C) netlist of the cell (its GDS, or a given one with its CDL: a
    planted copy) with every dynamic node and inner rail output brought out as ports
    (precharge.netlist). Returns (path, ports, keepers {dynamic node: [device names]},
    {keeper: model})."""
    out, ports, text = precharge.netlist(cell, gds, cdl, wd or workdir("bounds", cell))
    keep = keepers(text, cell, [d for d, _ in schematic.rails(cell)])
    return out, ports, keep, keeper_models(text, cell, keep)


def nofight(tag, models, mu):
    """ngspice control lines that take the fight out of copy `tag`'s keepers: each
    keeper's low-field mobility times mu (BSIM4's instance parameter mulu0), so it carries
    a thousandth of its current while its charges, and so its gate capacitance on the
    output and its gate-drain coupling to the dynamic node, stay exactly as they are (the
    BSIM4 charge model does not depend on the mobility). The keeper's gate is part of the
    output's load like any fan-out and the Liberty tables include it; the bound is about
    the fight, the keeper's current against the pull-down. Also `let` lines that read
    each keeper's mulu0 back (mu_<tag><i>), so a keeper the alter missed is seen."""
    alter, back = [], []
    for i, (dev, mod) in enumerate(sorted(models.items())):
        inst = f"@m.x{tag}.{dev.lower()}.m{mod.lower()}[mulu0]"
        alter.append(f"alter {inst} = {mu:g}")
        back.append(f"let mu_{tag}{i} = {inst}")
    return alter, back


def keeper_ratios(cell, sp, ports, wd):
    """{rail output: keeper current / weakest pull-down path's current} at the slow corner,
    vukka margin's DC measure (margin.keeper_bench) on this extraction, rail by rail."""
    from . import margin
    ins = model.pins(cell)[0]
    slow, out = MARGIN["slow_corner"], {}
    for dyn, y in schematic.rails(cell):
        lines, ctl, names, npaths = margin.keeper_bench(cell, ports, ins, y, dyn)
        k = spice.run_corners("\n".join(lines), [slow], ctl, wd / f"ratio_{dyn}", includes=[sp], names=names,
                              options=("klu",))[slow]
        ipd = [k.get(f"ipd{i}") for i in range(npaths)]
        out[y] = round(k["ikeep"] / min(ipd), 4) if k.get("ikeep") and all(ipd) else None
    return out


# ---- the stimulus -------------------------------------------------------------------
_rail_outputs = precharge.rail_outputs


def plan(cell):
    """The schedule: (1, footed cells) the hold phase; (2) the evaluate arcs: CLK rise
    with inputs high since precharge (footed cells) and each data arc; (3) per precharge
    code a long evaluate, then CLK falls. Returns a dict: wave, arcs [(name, from, to,
    t_edge)], hold (from, to) or None, hold_end, pre [(cycle, code, rails, t_fall)], t_end."""
    ins, outs, clk = model.pins(cell)
    ph, lag, slew = SIM["phase"], SIM["data_lag"], SIM["slew"]
    footed = library.is_footed(cell)
    wave = Wave(ins + [clk])
    t = 0.0                  # the start of a precharge phase: CLK low, inputs low
    hold = hold_end = None
    if footed:
        # an evaluate with every input low (outputs low), CLK falls, and right after it
        # every input rises and stays high for a whole phase
        wave.set(clk, t + ph, 1)
        tf = wave.set(clk, t + 2 * ph, 0)
        for n in ins:
            wave.set(n, tf + slew, 1)
        high = tf + 2 * slew
        hold = (tf, high + ph)
        for n in ins:
            wave.set(n, high + ph, 0)
        t = hold_end = high + ph
    arcs = []
    drives = [(i, o, *s) for i in ins for o in outs for s in [characterize.sensitize(cell, i, o)] if s]
    if footed:
        for high, ys in characterize.eval_cycles(cell, drives):
            for n, v in high.items():
                if v:
                    wave.set(n, t + ph / 2, 1)
            tc = wave.set(clk, t + ph, 1)
            arcs += [(clk, y, tc) for y in ys]
            for n in ins:
                wave.set(n, t + 2 * ph, 0)
            wave.set(clk, t + 2 * ph + lag, 0)
            t += 2 * ph + lag
    for (i, side), ys in characterize.data_cycles(cell, drives).items():
        wave.set(clk, t + ph, 1)
        for n, v in side:
            if v:
                wave.set(n, t + ph + lag, 1)
        ta = wave.set(i, t + 1.5 * ph, 1)
        arcs += [(i, y, ta) for y in ys]
        for n in ins:
            wave.set(n, t + 2 * ph, 0)
        wave.set(clk, t + 2 * ph + lag, 0)
        t += 2 * ph + lag
    # precharge: per code a long evaluate, then CLK falls, and a long precharge phase
    pre, t = precharge.cycles(cell, wave, t)
    return {"wave": wave, "arcs": arcs, "hold": hold, "hold_end": hold_end, "pre": pre, "t_end": t + lag}


# ---- the bench ----------------------------------------------------------------------
def _instance(tag, cell, ports, outs_probe, sub=None):
    conn = {p: p for p in ports}
    conn.update({p: f"{tag}_{p}" for p in outs_probe})
    return f"X{tag} " + " ".join(conn[p] for p in ports) + f" {sub or cell}"


def bench(cell, ports, pl, models, lib=None):
    """Three copies of the cell on the same inputs: k (the cell) and n (its keepers
    carrying no current at the slow corner, nofight()) with the bench load SIM['load'] on
    every output, p with the largest Liberty load. Returns (body lines, control f(corner,
    vdd, temp), half the slew, names of the read-back mobility factors)."""
    ins, outs, clk = model.pins(cell)
    rails = schematic.rails(cell)
    probe = [d for d, _ in rails] + _rail_outputs(cell)      # dynamic nodes, rail outputs
    big = max_load(cell, lib) * 1e-12                               # F: the output's max_capacitance
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items() if n in ports]
    lines += pl["wave"].sources()
    lines += [_instance("k", cell, ports, probe), _instance("n", cell, ports, probe),
              _instance("p", cell, ports, probe)]
    for o in outs:
        lines += [f"CLk_{o} k_{o} 0 {SIM['load']:.3e}", f"CLn_{o} n_{o} 0 {SIM['load']:.3e}",
                  f"CLp_{o} p_{o} 0 {big:.4e}"]
    half = SIM["slew"] / 2
    hold_lines = []
    if pl["hold"]:
        a, b = pl["hold"]
        hold_lines = [f"meas tran h_{y} max v(k_{y}) from={a:.6e} to={b:.6e}" for y in _rail_outputs(cell)]
    slow = []
    for j, (frm, y, te) in enumerate(pl["arcs"]):
        for tag in "kn":
            slow.append(f"meas tran a{tag}{j} trig v({frm}) val={{hl}} rise=1 td={te:.6e} "
                        f"targ v({tag}_{y}) val={{hl}} rise=1 td={te:.6e}")
    for k, code, ys, tf in pl["pre"]:
        for y in ys:
            d = next(d for d, o in rails if o == y)
            slow += [f"meas tran pv{k}_{y} find v(p_{y}) at={tf:.6e}",
                     f"meas tran pd{k}_{y} when v(p_{d})={{dynat}} rise=1 td={tf:.6e}",
                     f"meas tran py{k}_{y} when v(p_{y})={{outat}} fall=1 td={tf:.6e}"]
    opts = f"0 {SIM['tmax']:.3e}"
    alter, back = nofight("n", models, MARGIN["keeper_nofight_mu"])

    def control(c, vdd, temp):
        fill = lambda s: (s.replace("{hl}", f"{vdd * SIM['delay_at']:g}")
                          .replace("{dynat}", f"{vdd * MARGIN['precharge_dyn_at']:g}")
                          .replace("{outat}", f"{vdd * MARGIN['precharge_out_at']:g}"))
        if c == MARGIN["slow_corner"]:
            return "\n".join(alter + [f"tran {SIM['slew'] / 10:.3e} {pl['t_end']:.6e} {opts}"] + back + hold_lines
                             + [fill(s) for s in slow])
        return "\n".join([f"tran {SIM['slew'] / 10:.3e} {pl['hold_end'] + half:.6e} {opts}"] + hold_lines)
    return lines, control, half, [b.split()[1] for b in back]


def max_load(cell, path=None):
    """The largest load (pF) the committed Liberty at the slow corner (or the one at path)
    lets the cell's outputs drive: the least max_capacitance of its output pins; the
    table's rule (characterize.loads) when there is no Liberty yet."""
    p = path or liberty.lib_path(MARGIN["slow_corner"])
    cells = liberty.parse(p.read_text()).find("cell", cell) if p.exists() else []
    caps = [float(q.attrs["max_capacitance"]) for q in (cells[0].find("pin") if cells else [])
            if q.attrs.get("direction") == "output" and "max_capacitance" in q.attrs]
    return min(caps) if caps else characterize.loads(cell)[-1]


def mpw_low(cell, corner, path=None):
    """The min_pulse_width_low of CLK (s) the Liberty at `corner` states for the cell (the
    committed lib/vukka__<corner>.lib unless a path is given); None if it states none."""
    p = path or liberty.lib_path(corner)
    if not p.exists():
        return None
    cells = liberty.parse(p.read_text()).find("cell", cell)
    clk = cells[0].find("pin", model.CLOCK) if cells else []
    v = clk[0].attrs.get("min_pulse_width_low") if clk else None
    return None if v is None else float(v) * 1e-9


def run(cell, gds=None, cdl=None, wd=None, lib=None):
    """The three bounds of a domino cell (or of a planted copy: its GDS and CDL; lib: the
    Liberty to hold the precharge against, default the committed one); returns the report
    (also build/bounds/<cell>/bounds.json for the cell itself)."""
    library.check(cell)
    if not library.is_domino(cell):
        raise VukkaError(f"{cell} is not a domino cell (cells/{cell}.py declares {library.kind(cell)!r})")
    own = gds is None and cdl is None
    wd = wd or workdir("bounds", cell)
    sp, ports, keep, models = netlist(cell, gds, cdl, wd)
    pl = plan(cell)
    lines, control, half, mus = bench(cell, ports, pl, models, lib)
    slow = MARGIN["slow_corner"]
    corners = [slow] + ([c for c in LIB_CORNERS if c != slow] if pl["hold"] else [])
    res = spice.run_corners("\n".join(lines), corners, control, wd / "bench", includes=[sp], names=mus,
                           options=("klu",))
    m, vdd = res[slow], spice.corner(slow)[1]
    outs = model.pins(cell)[1]
    rep = {"cell": cell, "kind": library.kind(cell), "corner": slow,
           "criteria": {k: MARGIN[k] for k in ("keeper_ratio_max", "precharge_dyn_at", "precharge_dyn_max",
                                               "precharge_out_at", "precharge_max", "hold_pre_max")}}
    # keeper slow-down
    arcs = []
    for j, (frm, y, te) in enumerate(pl["arcs"]):
        dk, dn = m.get(f"ak{j}"), m.get(f"an{j}")
        arcs.append({"from": frm, "to": y, "with_ps": None if dk is None else round(dk * 1e12, 1),
                     "nofight_ps": None if dn is None else round(dn * 1e12, 1),
                     "slowdown": None if not (dk and dn) else round(dk / dn - 1, 4)})
    lost = [a for a in arcs if a["slowdown"] is None]
    nokeeper = sorted(d for d, ns in keep.items() if not ns)
    mu = [m.get(n) for n in mus]
    off = [n for n, v in zip(mus, mu) if v is None or abs(v - MARGIN["keeper_nofight_mu"]) > 1e-9]
    slowest = None if lost or not arcs else max(arcs, key=lambda a: a["with_ps"])
    sd = None if slowest is None or nokeeper or off else slowest["slowdown"]
    ratios = keeper_ratios(cell, sp, ports, wd)
    ratio = None if None in ratios.values() else max(ratios.values())
    rep["keeper"] = {"keepers": keep, "arcs": arcs, "slowest": slowest, "slowdown": sd,
                     "max_slowdown": None if lost or not arcs else max(a["slowdown"] for a in arcs),
                     "ratios": ratios, "ratio": ratio,
                     "pass": not nokeeper and not off and keeper_ratio_below(ratio),
                     "nofight_mulu0": mu,
                     "problems": [f"no keeper on {d}" for d in nokeeper] +
                                 [f"keeper current not taken off in the reference ({', '.join(off)})" for _ in off[:1]] +
                                 [f"arc {a['from']} -> {a['to']} not measured" for a in lost]}
    # precharge
    rails, t_dyn, t_out, probs = [], [], [], []
    for k, code, ys, tf in pl["pre"]:
        t50 = tf + half
        for y in ys:
            v0, td, ty = m.get(f"pv{k}_{y}"), m.get(f"pd{k}_{y}"), m.get(f"py{k}_{y}")
            if v0 is None or v0 < SIM["high"] * vdd:
                probs.append(f"{y} did not rise before the precharge ({v0} V)")
            r = {"dyn": next(d for d, o in schematic.rails(cell) if o == y), "out": y,
                 "dyn_ps": None if td is None else round((td - t50) * 1e12, 1),
                 "out_ps": None if ty is None else round((ty - t50) * 1e12, 1)}
            rails.append(r)
            t_dyn.append(None if td is None else td - t50)
            t_out.append(None if ty is None else ty - t50)
    worst = lambda v: None if not v or None in v else max(v)
    td, to = worst(t_dyn), worst(t_out)
    if None in t_dyn or None in t_out:
        probs.append(f"not precharged within {MARGIN['precharge_window'] * 1e9:g} ns")
    tp = None if td is None or to is None else max(td, to)
    mpw = mpw_low(cell, slow, lib)
    # (a) the dynamic nodes in time; (b) the outputs within the low phase and the
    # Liberty's min_pulse_width_low covering the whole precharge: both enforced
    rep["precharge"] = {"load_pF": max_load(cell, lib), "rails": rails,
                        "dyn_ps": None if td is None else round(td * 1e12, 1),
                        "out_ps": None if to is None else round(to * 1e12, 1),
                        "time_ps": None if tp is None else round(tp * 1e12, 1),
                        "dyn_in_time": not probs and precharge_dyn_ok(td),
                        "in_phase": not probs and precharge_ok(tp),
                        "mpw_low_ps": None if mpw is None else round(mpw * 1e12, 1),
                        "covered": pulse_covers(mpw, tp), "problems": probs}
    rep["precharge"]["pass"] = rep["precharge"]["dyn_in_time"] and rep["precharge"]["in_phase"] \
        and rep["precharge"]["covered"]
    # footed hold
    if pl["hold"]:
        hc = {}
        for c in corners:
            v = spice.corner(c)[1]
            ys = [res[c].get(f"h_{y}") for y in outs]
            ymax = None if None in ys else max(ys) / v
            inner = [res[c].get(f"h_{y}") for y in schematic.inner(cell)]
            hc[c] = {"y_max": None if ymax is None else round(ymax, 4), "pass": footed_hold_ok(ymax)}
            if inner:
                hc[c]["inner_max"] = None if None in inner else round(max(inner) / v, 4)
        rep["hold"] = {"corners": hc, "pass": all(h["pass"] for h in hc.values())}
    else:
        rep["hold"] = None
    rep["pass"] = rep["keeper"]["pass"] and rep["precharge"]["pass"] and (rep["hold"] is None or rep["hold"]["pass"])
    if own:
        atomic_write(workdir("bounds", cell) / "bounds.json", json.dumps(rep, indent=1))
    return rep


def table(rep):
    """The bounds as text lines (vukka margin prints them after the margins)."""
    k, p, h = rep["keeper"], rep["precharge"], rep["hold"]
    s = k["slowest"]
    L = [f"bounds at {rep['corner']} (criteria: vukka/spec.py MARGIN)"]
    L.append(f"keeper: current ratio {k['ratio']} of the weakest pull-down (max {MARGIN['keeper_ratio_max']}) "
             f"{'ok' if k['pass'] else 'FAIL'}" + (f" ({'; '.join(k['problems'])})" if k["problems"] else ""))
    if s and k["slowdown"] is not None:
        L.append(f"  reported: keeper slow-down of the slowest arc {s['from']} -> {s['to']}: {s['with_ps']} ps, "
                 f"{s['nofight_ps']} ps with its current off (gate kept): {k['slowdown']:+.1%}")
    L.append(f"precharge at {p['load_pF'] * 1000:.0f} fF: dynamic node to {MARGIN['precharge_dyn_at']:.0%} VDD "
             f"in {p['dyn_ps']} ps (max {MARGIN['precharge_dyn_max'] * 1e12:.0f}) "
             f"{'ok' if p['dyn_in_time'] else 'FAIL'}" + (f" ({'; '.join(p['problems'])})" if p["problems"] else ""))
    L.append(f"  output below {MARGIN['precharge_out_at']:.0%} in "
             f"{p['out_ps']} ps, precharge {p['time_ps']} ps against the low phase "
             f"{MARGIN['precharge_max'] * 1e12:.0f} ps: {'within' if p['in_phase'] else 'NOT within'}; Liberty "
             f"min_pulse_width_low {p['mpw_low_ps']} ps {'covers it' if p['covered'] else 'does NOT cover it'}")
    if h:
        L.append("footed hold, every input high in precharge: output max " +
                 ", ".join(f"{c} {r['y_max']} VDD" for c, r in h["corners"].items()) +
                 f" (max {MARGIN['hold_pre_max']}) {'ok' if h['pass'] else 'FAIL'}" +
                 ("; inner rails (not pins) " + ", ".join(f"{c} {r['inner_max']}" for c, r in h["corners"].items())
                  if any("inner_max" in r for r in h["corners"].values()) else ""))
    return "\n".join(L)


def markdown(reps):
    """reports/bounds.md: the measured bounds of every domino cell, one row each."""
    L = ["# Bounds of the domino cells (vukka/bounds.py)", "",
         f"At {MARGIN['slow_corner']} (footed hold: every Liberty corner), on the Magic-extracted (C) netlists; "
         f"criteria in vukka/spec.py MARGIN. Enforced: keeper current <= "
         f"{MARGIN['keeper_ratio_max']} of the weakest pull-down path's (worst rail); dynamic node to {MARGIN['precharge_dyn_at']:.0%} VDD within "
         f"{MARGIN['precharge_dyn_max'] * 1e12:.0f} ps of CLK's fall at the largest Liberty load; footed hold "
         f"<= {MARGIN['hold_pre_max']} VDD; the output below {MARGIN['precharge_out_at']:.0%} VDD within the "
         f"clock's low phase ({MARGIN['precharge_max'] * 1e12:.0f} ps) at the largest Liberty load (the output's "
         f"max_capacitance, vukka/precharge.py) and the committed Liberty's min_pulse_width_low of CLK covering "
         f"the precharge. Reported: the keeper's "
         f"slow-down of the slowest evaluate arc (against the same cell whose keepers carry a thousandth of "
         f"their current, their charges and so their gate load kept) - no fraction separates today's cells "
         f"from the planted keeper at L 0.15 (dbuf_2: +7.3 %), see vukka/spec.py MARGIN.", "",
         "| cell | kind | keeper ratio | slowest arc | with keeper ps | no fight ps | slow-down | max over arcs | load fF "
         "| dyn ps | out ps | precharge ps | Liberty mpw_low ps | mpw/precharge | hold max VDD (tt/ss/ff) | enforced pass |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in reps:
        k, p, h = r["keeper"], r["precharge"], r["hold"]
        s = k["slowest"] or {}
        hold = "-" if h is None else "/".join(str(h["corners"][c]["y_max"]) for c in LIB_CORNERS) + \
            (" ok" if h["pass"] else " FAIL")
        cover = "-" if not (p["mpw_low_ps"] and p["time_ps"]) else f"{p['mpw_low_ps'] / p['time_ps']:.3f}"
        L.append(f"| {r['cell']} | {r['kind']} | {k['ratio']} {'ok' if k['pass'] else 'FAIL'} | "
                 f"{s.get('from')} -> {s.get('to')} | {s.get('with_ps')} | "
                 f"{s.get('nofight_ps')} | {k['slowdown']:+.2%} | "
                 f"{k['max_slowdown']:+.2%} | {p['load_pF'] * 1000:.0f} | {p['dyn_ps']} "
                 f"{'ok' if p['dyn_in_time'] else 'FAIL'} | {p['out_ps']} | "
                 f"{p['time_ps']} {'within' if p['in_phase'] else 'NOT within'} | {p['mpw_low_ps']} | {cover} | "
                 f"{hold} | {'yes' if r['pass'] else 'no'} |")
    return "\n".join(L) + "\n"
