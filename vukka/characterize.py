"""`vukka lib`: characterise every cell on its Magic-extracted (C) netlist in ngspice.

One ngspice session per deck for all corners (spice.run_corners). The 7 x 7 NLDM grid
of a cell is simulated as one deck per input slew: the deck holds the 7 load copies of
the cell, copy j loaded with loads[j], each with its own VPWR source (its supply energy)
and its own input sources (its pin charge); all copies see the same schedule of edges,
so each arc is one `meas` per copy. A multi-output domino cell is cut in parts (split):
each output's decks hold only the netlist its arcs switch, and an output that follows an
inner net of a cascade (the compressor's inner sum) shares that upstream stage among its
load copies (deck); one deck of the whole cell gives pin charge, leakage and clock energy.

Conventions (stated in the Liberty header too, the kit's hd values):
- delays between 50 % crossings of input and output;
- slews (index and transition tables) are 20-80 % times; an input ramp of slew s runs
  0-100 % in s / 0.6;
- internal energy (pJ) = supply energy drawn over the edge's window, minus C_load*VDD^2
  on a rising output (the load's share, which the tool adds as switching power); the
  rise + fall sum equals the kit's convention (E - C V^2 / 2 on each edge).

Domino arcs (output Y): data (input rise -> Y rise, CLK high), evaluate (CLK rise ->
Y rise with the inputs high since precharge; footed cells only: a footless cell with a
high input in precharge fights its precharge device, so that arc is invalid and
omitted), precharge (CLK fall -> Y fall). The schedule drops the inputs before CLK falls,
as a footless cell requires.
"""
import itertools
import json
import re
import os
import time
from pathlib import Path

from . import library, lvs, model, schematic, spice, spec, tools
from .spec import LIB_CORNERS, LIBERTY
from .tools import VukkaError, workdir, atomic_write_all, progress, cpus

# The grid, limits and thresholds are the one table's (vukka/spec.py LIBERTY)
SLEWS = LIBERTY["slews"]                  # index_1: input slews (ns)
MAX_TRANSITION = LIBERTY["max_transition"]
PHASE = 12.0              # ns, one precharge/evaluate phase (or static step)
OFF = 1.5                 # ns, first edge of a phase after its start (> the slowest half ramp)
LATE = 0.5                # edges late in a phase at LATE * PHASE
RAMP = 100 / (LIBERTY["slew_upper_pct"] - LIBERTY["slew_lower_pct"])   # 0-100 % ramp per 20-80 % slew
SETTLE_HI, SETTLE_LO = 0.97, 0.03   # an output must have settled by its window's end
TSTEP = 0.2               # ns, ngspice max step: the step is set by the tolerances below
# Tight local-error control (against a 5 ps-step reference on dbuf_8: delays and slews
# within 2 %; the default reltol/trtol with a 20 ps step were off by up to 18 %)
TRAN_OPTIONS = "option reltol=1e-4 trtol=1"


# ---- what a cell is ------------------------------------------------------------
cdl_devices = schematic.devices     # [(name, d, g, s, b, model, {w, l, m})] of the CDL


def supplies(cell):
    return [n for d, n in model.ports(cell) if d == "inout"]


def footless(cell):
    """A domino cell without a clocked footer (as its script declares: library.is_footed)."""
    return library.is_domino(cell) and not library.is_footed(cell)


def kind(cell):
    """What the characterisation and the Liberty make of the cell, from its declared KIND
    (library.kind): domino (single- or dual-rail), latch, flop, static, tie (a static
    cell without inputs) or physical."""
    k = library.kind(cell)
    if library.is_domino(cell):
        return "domino"
    if k in ("latch", "flop", "physical"):
        return k
    ins, outs, clk = model.pins(cell)
    return "static" if ins or clk else "tie"


def pins(cell):
    """(inputs, outputs, clock): the clock of a static cell (a launch gate) is one of its
    inputs, with ordinary combinational arcs; only a domino cell has a clock pin."""
    ins, outs, clk = model.pins(cell)
    if clk and not library.is_domino(cell) and not library.is_latch(cell) and not library.is_flop(cell):
        return ins + [clk], outs, None
    return ins, outs, clk


def _drive(cell, o, pol, rail):
    """Width a rail can drive output o with through one polarity's devices: each device
    on o counts w / (its series depth to the rail) -- a stack of two halves its
    strength (devices in parallel further down count once, at the shallowest path)."""
    devs = [(d, s, p["w"] * p["m"]) for _, d, g, s, b, m, p in cdl_devices(cell) if pol in m]

    def depth(node, seen):
        if node == rail:
            return 0
        best = None
        for d, s, w in devs:
            if node in (d, s) and (d, s) not in seen:
                other = s if node == d else d
                k = depth(other, seen | {(d, s)})
                if k is not None and (best is None or k + 1 < best):
                    best = k + 1
        return best
    tot, stacked = 0.0, False
    for d, s, w in devs:
        if o in (d, s):
            k = depth(s if o == d else d, {(d, s)})
            if k is not None:
                tot += w / (k + 1)
                stacked |= k > 0
    return tot, stacked


def drive_width(cell):
    """um of pmos width that drives the outputs (the strongest output). An output driven
    through a stack (NAND, NOR, AOI, the flop's NOR) counts each device's width over its
    series depth, and the weaker side sets it (nmos counted at twice the pmos)."""
    outs = model.pins(cell)[1]
    # the strongest output's pmos (a dual-rail cell's two outputs each drive their own load)
    wp = 0.0
    for o in outs:
        p, sp = _drive(cell, o, "pfet", "VPWR")
        n, sn = _drive(cell, o, "nfet", "VGND")
        wp = max(wp, min(p, 2 * n) if (sp or sn) else
                 sum(pr["w"] * pr["m"] for _, d, g, s, b, m, pr in cdl_devices(cell) if "pfet" in m and o in (d, s)))
    return wp


def loads(cell):
    """index_2 (pF): the table's load grid (spec.load_grid) for the cell's drive width, so
    the largest load gives a transition near the kit's 1.5 ns."""
    return spec.load_grid(drive_width(cell))


def corner_name(c):
    """Liberty corner name, as the kit names its hd corners: tt_025C_1v80."""
    return spec.corner_name(*spice.corner(c))


def truth_eval(cell):
    """Truth rows of the logic function: every input combination of a static cell
    (its clock included), or a domino cell's evaluate rows."""
    ins, outs, clk = pins(cell)
    if clk:
        return [r for r in model.truth(cell) if r.get("phase") == "eval"]
    if not ins:      # a tie cell: its constant outputs
        return [model.evaluate(cell, [{}])[0]]
    combos = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    return [{**c, **o} for c, o in zip(combos, model.evaluate(cell, combos))] if ins else []


def sensitizations(cell, i, o):
    """Every sense in which output o follows input i, each with the first side-input
    values that give it: [(side, 'positive_unate' | 'negative_unate')], the positive one
    first (an XOR input gives both: a binate input, as the kit's xor2 states it)."""
    ins = pins(cell)[0]
    if model.pairs(cell):     # dual-rail: the input arrives last into a partial code
        try:
            return [(model.sensitize(cell, i, o), "positive_unate")]
        except VukkaError:
            return []
    rows = {tuple(r[n] for n in ins): r for r in truth_eval(cell)}
    first = {}
    for key, r in sorted(rows.items()):
        if r[i] != 0:
            continue
        hi = rows[tuple(1 if n == i else r[n] for n in ins)]
        if r[o] != hi[o]:
            first.setdefault("positive_unate" if hi[o] == 1 else "negative_unate", {n: r[n] for n in ins if n != i})
    return [(first[k], k) for k in ("positive_unate", "negative_unate") if k in first]


def sensitize(cell, i, o):
    """Side-input values under which output o follows input i, and the sense
    ('positive_unate'/'negative_unate'); None if o never follows i; an error for a
    binate input (a domino output only rises: its arcs must be unate)."""
    s = sensitizations(cell, i, o)
    if len(s) > 1:
        raise VukkaError(f"{cell}: {o} is not unate in {i} (binate arcs are not characterised)")
    return s[0] if s else None


# ---- the stimulus --------------------------------------------------------------
class Plan:
    """Edges (pin, t50 in ns, level) shared by all copies, and the arcs to measure."""

    def __init__(self, pins):
        self.edges = {p: [] for p in pins}
        self.arcs = []        # dicts: frm, to, kind, in_edge, out_edge, t50, end
        self.caps = []        # (pin, edge, t50, end)
        self.clk_energy = []  # (edge, t50, end): CLK toggles, output quiet
        self.leak = []        # (from, to): quiet windows
        self.t = 0.0

    def edge(self, pin, t, level):
        self.edges[pin].append((t, level))


def plan(cell, only=None, arcs=True, idle=False):
    """The schedule of a cell's characterisation. A domino cell's can be cut in parts:
    only=Y keeps the cycles that measure output Y's arcs and nothing else; arcs=False
    keeps what the whole cell is needed for (pin charge, CLK energy, leakage) and no arcs;
    idle=True (with arcs=False) only the first, idle cycle (CLK energy)."""
    ins, outs, clk = pins(cell)
    P, late = PHASE, LATE * PHASE
    pl = Plan(ins + ([clk] if clk else []))
    if kind(cell) == "static":
        # per input: every other input to its sensitising value, then the input rises
        # and falls (one phase each); the next input's step resets the others
        for i in ins:
            o = next((o for o in outs if sensitizations(cell, i, o)), None)
            if o is None:
                continue
            for n_s, (side, sense) in enumerate(sensitizations(cell, i, o)):
                t0 = pl.t
                for n, v in side.items():
                    pl.edge(n, t0 + OFF, v)
                pl.edge(i, t0 + OFF, 0)
                rise = "rise" if sense == "positive_unate" else "fall"
                fall = "fall" if rise == "rise" else "rise"
                for k, (lvl, oe) in enumerate(((1, rise), (0, fall))):
                    t = t0 + k * P
                    pl.edge(i, t + late, lvl)
                    pl.arcs.append(dict(frm=i, to=o, kind="comb", sense=sense, in_edge=("rise", "fall")[k],
                                        out_edge=oe, t50=t + late, end=t + P + OFF))
                    if n_s == 0:
                        pl.caps.append((i, ("rise", "fall")[k], t + late, t + P + OFF))
                    pl.leak.append((t + P - 0.5, t + P))
                pl.t = t0 + 2 * P
        return pl
    if kind(cell) == "latch":
        return plan_latch(pl, ins[0], outs[0], clk)
    if kind(cell) == "flop":
        return plan_flop(pl, outs[0], clk)
    # idle cycle, inputs low: CLK energy without an output edge, CLK pin charge
    whole = only is None
    if whole:
        pl.edge(clk, OFF, 1)
        pl.clk_energy.append(("rise", OFF, P + OFF))
        pl.caps.append((clk, "rise", OFF, P + OFF))
        pl.edge(clk, P + OFF, 0)
        pl.clk_energy.append(("fall", P + OFF, P + late - RAMP * SLEWS[-1]))
        pl.caps.append((clk, "fall", P + OFF, P + late - RAMP * SLEWS[-1]))
        pl.leak.append((P + late - RAMP * SLEWS[-1] - 0.5, P + late - RAMP * SLEWS[-1]))
    t = 2 * P
    if idle:
        pl.t = t
        return pl
    # every (input, output) pair the input controls (a dual-rail input reaches two rails)
    drives = [(i, o, *sensitize(cell, i, o)) for i in ins for o in outs if sensitize(cell, i, o)]
    for high, ys in ([] if footless(cell) else eval_cycles(cell, drives)):
        ys = [y for y in ys if arcs and (whole or y == only)]
        if not whole and not ys:
            continue
        # evaluate: inputs (a rising assignment) rise in precharge, then CLK rises
        for n, v in high.items():
            if v:
                pl.edge(n, t - P + late + 1.0, 1)        # after the last cycle's CLK fall
        pl.edge(clk, t + OFF, 1)
        for y in ys:
            pl.arcs.append(dict(frm=clk, to=y, kind="evaluate", in_edge="rise", out_edge="rise",
                                t50=t + OFF, end=t + P + OFF))
        if whole:
            pl.leak.append((t + P - 0.5, t + P))
        for n, v in high.items():
            if v:
                pl.edge(n, t + P + OFF, 0)
        pl.edge(clk, t + P + late, 0)
        t += 2 * P
    for i, y, side, sense in drives:
        if sense != "positive_unate":
            raise VukkaError(f"{cell}: domino output {y} falls with {i} (a domino output only rises in evaluate)")
    cycles = data_cycles(cell, drives)
    precharged, charged = set(), set()
    for (i, side), ys in cycles.items():
        if not arcs and i in charged or not whole and only not in ys:
            continue                        # nothing this part measures
        ys = [y for y in ys if arcs and (whole or y == only)]
        side = dict(side)
        pl.edge(clk, t + OFF, 1)
        for n, v in side.items():
            if v:
                pl.edge(n, t + OFF + 1.0, 1)
        pl.edge(i, t + late, 1)
        for y in ys:
            pl.arcs.append(dict(frm=i, to=y, kind="data", sense="positive_unate", in_edge="rise", out_edge="rise",
                                t50=t + late, end=t + P + OFF))
        if i not in charged and whole:
            pl.caps.append((i, "rise", t + late, t + P + OFF))
        if whole:
            pl.leak.append((t + P - 0.5, t + P))
        for n, v in {**side, i: 1}.items():
            if v:
                pl.edge(n, t + P + OFF, 0)
        if i not in charged and whole:
            pl.caps.append((i, "fall", t + P + OFF, t + P + late))
        charged.add(i)
        pl.edge(clk, t + P + late, 0)
        for y in ys:
            if y not in precharged:
                precharged.add(y)
                pl.arcs.append(dict(frm=clk, to=y, kind="precharge", in_edge="fall", out_edge="fall",
                                    t50=t + P + late, end=t + 2 * P + OFF))
        if whole and any(a["t50"] == t + P + late and a["kind"] == "precharge" for a in pl.arcs):
            pl.leak.append((t + 2 * P - 0.5, t + 2 * P))
        t += 2 * P
    pl.t = t
    return pl


def eval_cycles(cell, drives):
    """Evaluate-arc cycles: [(inputs high through precharge, [outputs that CLK raises])].
    Candidates are the drives' assignments (each input with its side); each cycle takes
    the one raising most unmeasured outputs (a dual-rail code raises one rail of every
    pair), the first drive's on a tie."""
    ins, outs, _ = pins(cell)
    rows = {tuple(r[n] for n in ins): r for r in model.truth(cell) if r.get("phase") == "eval"}
    cands = [{**side, i: 1} for i, _, side, _ in drives]
    up = lambda h: {o for o in outs if rows[tuple(h[n] for n in ins)][o] == 1}
    todo, out = [o for o in outs], []
    for _ in range(len(outs)):          # each cycle takes todo[0] at least: at most one per output
        if not todo:
            break
        h = max((c for c in cands if todo[0] in up(c)), key=lambda c: len(up(c) & set(todo)))
        ys = [o for o in todo if o in up(h)]
        out.append((h, ys))
        todo = [o for o in todo if o not in ys]
    if todo:
        raise VukkaError(f"{cell}: no evaluate cycle raises {todo}")
    return out


def data_cycles(cell, drives):
    """Data-arc cycles of a domino cell: {(input, side): [outputs]}. Per input, side
    assignments are taken greedily by how many of its still-unmeasured outputs they raise
    together (then the fewest other inputs high), so one cycle measures every output it
    can: a carry chain's generate raises every later carry in one cycle."""
    ins, out = pins(cell)[0], {}
    for i in dict.fromkeys(d[0] for d in drives):
        need = {d[1] for d in drives if d[0] == i}
        cands = [(side, up) for side, up in model.sides(cell, i)]
        for _ in range(len(need)):      # each cycle measures one output at least (or raises)
            if not need:
                break
            side, up = min(cands, key=lambda c: (-len(c[1] & need), sum(c[0].values()),
                                                 tuple(c[0][n] for n in ins if n in c[0])))
            if not up & need:
                raise VukkaError(f"{cell}: no side assignment lets {i} raise {sorted(need)}")
            out[(i, tuple(sorted(side.items())))] = [y for y in pins(cell)[1] if y in up & need]
            need -= up
        if need:
            raise VukkaError(f"{cell}: no side assignment lets {i} raise {sorted(need)}")
    return out


def plan_latch(pl, d, q, clk):
    """A latch: D -> Q while open (comb, rise and fall), CLK rise -> Q (open: Q takes a D
    set while closed, rise and fall). D changes while closed are the domino's: after CLK
    falls."""
    P, late, quiet = PHASE, LATE * PHASE, LATE * PHASE - RAMP * SLEWS[-1]
    pl.edge(clk, OFF, 1)                                   # open on D low: Q stays low
    pl.clk_energy.append(("rise", OFF, quiet))
    pl.caps.append((clk, "rise", OFF, quiet))
    for k, (lvl, e) in enumerate(((1, "rise"), (0, "fall"))):
        t = k * P + late
        pl.edge(d, t, lvl)
        pl.arcs.append(dict(frm=d, to=q, kind="comb", sense="positive_unate", in_edge=e, out_edge=e,
                            t50=t, end=(k + 1) * P + OFF))
        pl.caps.append((d, e, t, (k + 1) * P + OFF))
    pl.leak.append((P - 0.5, P))                          # open, D and Q high
    pl.edge(clk, 2 * P + OFF, 0)                           # close with Q low ...
    pl.clk_energy.append(("fall", 2 * P + OFF, 2 * P + quiet))
    pl.caps.append((clk, "fall", 2 * P + OFF, 2 * P + quiet))
    pl.edge(d, 2 * P + late, 1)                            # ... D rises while closed
    pl.leak.append((3 * P - 0.5, 3 * P))                  # closed, D high, Q low
    for k, e in enumerate(("rise", "fall")):
        t = (3 + 2 * k) * P + OFF
        pl.edge(clk, t, 1)
        pl.arcs.append(dict(frm=clk, to=q, kind="open", in_edge="rise", out_edge=e, t50=t, end=t + P))
        if k == 0:
            pl.edge(clk, t + P, 0)                         # close with Q high, then D falls
            pl.edge(d, (4 + LATE) * P, 0)
    pl.t = 6 * P
    return pl


def plan_flop(pl, q, clk):
    """A flip-flop with reset R, eight phases: CLK rise -> Q rise and fall (kind "edge"),
    R rise -> Q fall (kind "clear"), each in a phase with no other edge; pin charge of D,
    and of CLK on a toggle that changes no node (D low, Q low: its clock energy too), of
    R on its clear edge. D changes while CLK is high, where it is ignored."""
    P, late, quiet = PHASE, LATE * PHASE, LATE * PHASE - RAMP * SLEWS[-1]
    pl.edge("D", OFF, 1)
    pl.caps.append(("D", "rise", OFF, quiet))
    pl.leak.append((P - 0.5, P))                          # D high, CLK low, Q low
    pl.edge(clk, P + OFF, 1)
    pl.arcs.append(dict(frm=clk, to=q, kind="edge", in_edge="rise", out_edge="rise", t50=P + OFF, end=2 * P + OFF))
    pl.edge("D", 2 * P + OFF, 0)
    pl.caps.append(("D", "fall", 2 * P + OFF, 2 * P + quiet))
    pl.edge(clk, 2 * P + late, 0)
    pl.edge(clk, 3 * P + OFF, 1)
    pl.arcs.append(dict(frm=clk, to=q, kind="edge", in_edge="rise", out_edge="fall", t50=3 * P + OFF,
                        end=4 * P + OFF))
    pl.edge(clk, 4 * P + OFF, 0)                           # D low, Q low: a toggle
    pl.clk_energy.append(("fall", 4 * P + OFF, 4 * P + quiet))
    pl.caps.append((clk, "fall", 4 * P + OFF, 4 * P + quiet))
    pl.edge(clk, 4 * P + late, 1)
    pl.clk_energy.append(("rise", 4 * P + late, 5 * P + OFF))
    pl.caps.append((clk, "rise", 4 * P + late, 5 * P + OFF))
    pl.leak.append((5 * P - 0.5, 5 * P))                  # CLK high, D low, Q low
    pl.edge("D", 5 * P + OFF, 1)
    pl.edge(clk, 5 * P + late, 0)
    pl.edge(clk, 6 * P + OFF, 1)                           # capture a 1 ...
    t = 6 * P + late                                       # ... and clear it
    pl.edge("R", t, 1)
    pl.arcs.append(dict(frm="R", to=q, kind="clear", sense="negative_unate", in_edge="rise", out_edge="fall",
                        t50=t, end=t + P))
    pl.caps.append(("R", "rise", t, t + P))
    pl.edge("R", t + P, 0)
    pl.caps.append(("R", "fall", t + P, 8 * P + OFF))
    pl.t = 8 * P
    return pl


# ---- the deck ------------------------------------------------------------------
def _pwl(edges, slew):
    """PWL text of a pin's edges for a copy with this 20-80 % slew (ns)."""
    r = RAMP * slew
    pts, lvl = ["0 0"], 0
    for t50, v in sorted(edges):
        if v == lvl:
            continue
        pts += [f"{t50 - r / 2:.5f}n {{vdd*{lvl}}}", f"{t50 + r / 2:.5f}n {{vdd*{v}}}"]
        lvl = v
    return " ".join(pts)


def deck(cell, ports, pl, ld, copies=None, rail=None):
    """Bench body and control text (with {v50} {v20} {v80} {vdd} to fill per corner).
    copies: the (slew index, load index) copies to hold (default all 49). Outputs not
    among the ports (a part of the cell) get no load.
    rail: (ports, inner nets) of the output rail alone (subckt <cell>__rail), for a part
    whose output follows an inner net of a cascade: the load-0 copy of a slew holds the
    whole part, with the inner nets brought out; the other loads hold the rail alone,
    its inner inputs driven by a copy (a VCVS) of the load-0 copy's inner nets. A second
    rail-alone copy at load 0 (index 49 + slew) gives the upstream stage's energy:
    energy(i, j) = rail(i, j) + whole(i, 0) - rail(i, 0) (see shared_upstream)."""
    ins, outs, clk = pins(cell)
    outs = [o for o in outs if o in ports]
    init = next(r for r in model.truth(cell) if not any(r[n] for n in ins + ([clk] if clk else [])))
    body, ctl = ["Vpb vpb 0 {vdd}"], []
    last = max([pl.t] + [a["end"] for a in pl.arcs]) + 0.5
    for i, s in enumerate(SLEWS):
        row = [(j, c, 7 * i + j) for j, c in enumerate(ld) if copies is None or (i, j) in copies]
        if rail and row:
            row.append((None, ld[0], 49 + i))         # the rail-alone copy at load 0
        for j, c, k in row:
            alone = rail is not None and j != 0
            cports = rail[0] if alone else ports
            conn = {"VPWR": f"vp{k}", "VPB": "vpb", "VGND": "0", "VNB": "0"}
            body.append(f"Vp{k} vp{k} 0 {{vdd}}")
            for p, edges in pl.edges.items():
                body.append(f"V{p.lower()}_{k} {p.lower()}_{k} 0 PWL({_pwl(edges, s)})")
            for n in (rail[1] if rail else ()):
                if alone:
                    body.append(f"E{n.lower()}_{k} {n.lower()}_{k} 0 {n.lower()}_{7 * i} 0 1")
                else:
                    body.append(f".nodeset v({n.lower()}_{k})=0")
            body.append(f"X{k} " + " ".join(conn.get(p, f"{p.lower()}_{k}") for p in cports)
                        + f" {cell}{'__rail' if alone else ''}")
            for o in outs:
                body.append(f"C{o.lower()}_{k} {o.lower()}_{k} 0 {c}p")
                # the output's level at t=0 as a nodeset: without it the cold (-40 C)
                # operating point of a domino cell needs gmin stepping, whose note on
                # stderr can land inside the measured values on stdout
                # (a latch holds no defined state at t=0: it starts low, as the schedule's
                # first phase, open on D low, leaves it)
                body.append(f".nodeset v({o.lower()}_{k})={{vdd*{init[o] if init[o] in (0, 1) else 0}}}")
            for a, arc in enumerate(pl.arcs):
                fi, to = arc["frm"].lower() + "_" + str(k), arc["to"].lower() + "_" + str(k)
                e, oe = arc["in_edge"], arc["out_edge"]
                t0 = arc["t50"] - RAMP * s / 2 - 1e-3
                lo, hi = ("{v20}", "{v80}") if oe == "rise" else ("{v80}", "{v20}")
                ctl.append(f"meas tran e{a}_{k} integ i(Vp{k}) from={t0:.5f}n to={arc['end'] - RAMP * SLEWS[-1] / 2:.5f}n")
                if k >= 49:
                    continue
                ctl += [f"meas tran d{a}_{k} trig v({fi}) val={{v50}} {e}=1 td={t0:.5f}n "
                        f"targ v({to}) val={{v50}} {oe}=1 td={t0:.5f}n",
                        f"meas tran t{a}_{k} trig v({to}) val={lo} {oe}=1 td={t0:.5f}n "
                        f"targ v({to}) val={hi} {oe}=1 td={t0:.5f}n"]
                if k == 48:   # slowest edge, largest load: settled before the window ends
                    ctl.append(f"meas tran s{a} find v({to}) at={arc['end'] - RAMP * SLEWS[-1] / 2:.5f}n")
            if j == 0:
                for e, t50, end in pl.clk_energy:
                    t0 = t50 - RAMP * s / 2 - 1e-3
                    ctl.append(f"meas tran ck{e}{i} integ i(Vp{k}) from={t0:.5f}n to={end - RAMP * SLEWS[-1] / 2:.5f}n")
            if (i, j) == (3, 0):     # pin charge and leakage at a mid slew, smallest load
                for p, e, t50, end in pl.caps:
                    t0 = t50 - RAMP * s / 2 - 1e-3
                    ctl.append(f"meas tran q{p.lower()}{e} integ i(V{p.lower()}_{k}) from={t0:.5f}n "
                               f"to={end - RAMP * SLEWS[-1] / 2:.5f}n")
                for n, (a, b) in enumerate(pl.leak):
                    ctl.append(f"meas tran lk{n} avg i(Vp{k}) from={a:.5f}n to={b:.5f}n")
    return body, [TRAN_OPTIONS, f"tran {TSTEP}n {last:.5f}n"] + ctl


def shared_upstream(m, n_arcs, slews):
    """Energies of the rail-alone copies of a shared-upstream deck (see deck): each gets
    the upstream stage's share, whole(i, 0) - rail(i, 0)."""
    for i in slews:
        for a in range(n_arcs):
            up = m.get(f"e{a}_{7 * i}"), m.get(f"e{a}_{49 + i}")
            for j in range(1, 7):
                key = f"e{a}_{7 * i + j}"
                m[key] = None if None in up or m.get(key) is None else m[key] + up[0] - up[1]
    return m


def _quiet_deck(cell, ports):
    """Cells without inputs (tie, decap): supply current only."""
    conn = {"VPWR": "vp0", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    body = ["Vpb vpb 0 {vdd}", "Vp0 vp0 0 {vdd}",
            "X0 " + " ".join(conn.get(p, f"{p.lower()}0") for p in ports) + f" {cell}"]
    return body, ["tran 0.1n 20n", "meas tran lk0 avg i(Vp0) from=10n to=20n"]


# ---- one cell ------------------------------------------------------------------
def extract(cell):
    """Draw, pass LVS, extract with C. Returns (netlist, ports)."""
    library.draw(cell)
    wd = workdir("lib", cell)
    cdl = library.cdl(cell)
    sp = lvs.extract(library.gds(cell), cell, wd, mode="lvs", cdl=cdl)
    ok, msg, _ = lvs.netgen_lvs(sp, cell, cdl, wd)
    if not ok:
        raise VukkaError(f"cell {cell}: LVS fails ({msg}); not characterised")
    spc = lvs.extract(library.gds(cell), cell, wd, mode="c", cdl=cdl)
    # Magic writes the parasitic capacitors in a different order from run to run; the
    # matrix order moves the last digits of a result, so the deck gets them sorted
    out, body = [], []
    for ln in spc.read_text().replace("\n+", " ").splitlines():
        if re.match(r"(?i)\s*[xcrmd]\w*\s", ln) and out and not out[-1].lower().startswith(".ends"):
            t = ln.split()
            body.append((t[0][0].upper(), " ".join(t[1:])))
            continue
        if ln.lower().startswith(".ends"):
            out += [f"{t}{k} {b}" for k, (t, b) in enumerate(sorted(body))]
            body = []
        out.append(ln)
    canon = wd / f"{cell}.c.sorted.spice"
    canon.write_text("\n".join(out) + "\n")
    return canon, lvs._subckt(canon, cell)[0]


def output_netlist(cell, sp, y, cut=(), bring_out=()):
    """The part of a (sorted, C) netlist that output y's arcs switch: starting from y,
    every device with a channel on a net reached, and every net it touches, except the
    supplies, the inputs and the clock. A device whose gate alone is on a net reached is a
    load: kept, its channel nets outside the part tied to ground. A capacitance to a
    net outside goes to ground. cut: inner nets where the part stops, as ports (the
    output rail alone, subckt <cell>__rail); bring_out: inner nets of the part made
    ports. Returns (path, ports, devices) of a subckt with the ports used."""
    ins, outs, clk = pins(cell)
    text = sp.read_text()
    head, rest = text.split(f".subckt {cell} ", 1)
    ports_line, body = rest.split("\n", 1)
    body, tail = body.split(".ends", 1)
    stop = set(supplies(cell)) | {"VSUBS"} | set(ins) | ({clk} if clk else set()) | set(cut)
    devs = [ln.split() for ln in body.splitlines() if ln[:1] in "Xx"]
    caps = [ln.split() for ln in body.splitlines() if ln[:1] in "Cc"]
    comp, full = {y}, set()
    for _ in range(len(devs) + 1):      # each pass that grows takes a device at least
        grew = False
        for k, t in enumerate(devs):
            if k not in full and (t[1] in comp or t[3] in comp):
                full.add(k)
                new = {t[1], t[2], t[3]} - stop - comp
                comp |= new
                grew = True
        if not grew:
            break
    else:
        raise VukkaError(f"{cell}: the part of output {y} did not close")
    gnd = "VGND"
    lines = []
    for k, t in enumerate(devs):
        if k in full:
            lines.append(" ".join(t))
        elif t[2] in comp:                  # a load on a net of the part
            lines.append(" ".join([t[0]] + [n if n in comp or n in stop else gnd for n in t[1:4]] + t[4:]))
    keep = comp | stop
    for t in caps:
        a, b = t[1] in keep, t[2] in keep
        if a or b:
            lines.append(" ".join([t[0], t[1] if a else gnd, t[2] if b else gnd] + t[3:]))
    used = {n for ln in lines for n in ln.split()[1:4]}
    ports = [p for p in ports_line.split() if p in used or p in (gnd,)]
    ports += [n for n in list(cut) + list(bring_out) if n in used and n not in ports]
    out = sp.parent / f"{cell}.{y}.{'rail' if cut else 'part'}.spice"
    out.write_text(f"{head}.subckt {cell}{'__rail' if cut else ''} {' '.join(ports)}\n" + "\n".join(lines)
                   + "\n.ends" + tail)
    return out, ports, len(full)


def _table(m, key, scale, cell, corner, what):
    rows = []
    for i in range(7):
        row = []
        for j in range(7):
            v = m.get(f"{key}_{7 * i + j}")
            if v is None:
                raise VukkaError(f"cell {cell}, corner {corner}: {what} not measured at slew index {i}, "
                                 f"load index {j} (output did not switch; see {workdir('lib', cell)})")
            row.append(scale(v, i, j))
        rows.append(row)
    return rows


def characterise(cell, corners):
    """Simulate one cell at all corners in one ngspice session; returns the data dict and
    writes build/lib/<cell>/<cell>.json."""
    corners = spice.parse_corners(corners)
    ins, outs, clk = pins(cell)
    k, ld = kind(cell), loads(cell)
    pre_net = None
    if k == "domino":           # its outputs' largest load: what its precharge allows
        from . import precharge
        pre_wd = workdir("lib", cell) / "precharge"
        pre_net = precharge.netlist(cell, wd=pre_wd)
        ld = spec.load_grid(drive_width(cell), cmax=precharge.max_load(cell, ld[-1], pre_net, pre_wd))
    c = library.build(cell)
    data = {"cell": cell, "kind": k, "footless": footless(cell), "width": round(c.W, 3),
            "height": round(c.H, 3), "inputs": ins, "outputs": outs, "clock": clk,
            "supplies": supplies(cell), "slews": list(SLEWS), "loads": list(ld), "corners": {}}
    if not cdl_devices(cell):        # tap, fill: nothing to simulate
        for cn in corners:
            data["corners"][cn] = {"leakage_nW": 0.0, "cap": {}, "arcs": [], "clk_energy": {}}
        return data
    sp, ports = extract(cell)
    parts = split(cell, sp, ports) if ins else None
    if parts is None:
        parts = [Part(sp, ports, plan(cell) if ins else None)]
    wd = workdir("lib", cell)
    # one deck per part and input slew (the 7 loads of a slew in one deck): copies with
    # different slews put their edges at different times, and in one matrix every copy
    # takes every copy's time steps (dmcc4_2 at tt: 49 copies in one deck ran over 20
    # minutes, its 7 slew decks 105 s; a small cell gains nothing and loses nothing)
    jobs = [(n, i) for n, pt in enumerate(parts) for i in range(7 if pt.plan else 1)
            if pt.plan is None or pt.copies is None or any(ci == i for ci, _ in pt.copies)]

    def simulate(job):
        n, i = job
        pt = parts[n]
        pl = pt.plan_at(i)
        row = {(i, j) for j in range(7)} & (pt.copies if pt.copies is not None else {(i, j) for j in range(7)})
        body, ctl = deck(cell, pt.ports, pl, ld, row, pt.rail) if pl else _quiet_deck(cell, pt.ports)
        ctl = "\n".join(ctl)

        def fill(cn, vdd, temp):
            pct = lambda k: f"{vdd * LIBERTY[k] / 100:g}"
            return (ctl.replace("{v50}", pct("delay_pct")).replace("{v20}", pct("slew_lower_pct"))
                    .replace("{v80}", pct("slew_upper_pct")))
        sub = wd / (pt.sp.name.split(".")[1] if len(parts) > 1 else "all") / f"slew{i}"
        inc = [pt.sp] + ([pt.rail[2]] if pt.rail else [])
        try:
            res = spice.run_corners("\n".join(body), corners, fill, sub, hang_guard=3600, includes=inc,
                                    options=("klu",) if pt.big else ())
        except VukkaError as e:
            raise VukkaError(f"cell {cell}: {e}") from None
        if pt.rail:
            res = {cn: shared_upstream(m, len(pl.arcs), [i]) for cn, m in res.items()}
        return res
    got = tools.pmap(simulate, jobs, cpus())
    results = [{cn: {} for cn in corners} for _ in parts]
    for (n, _), res in zip(jobs, got):
        for cn in corners:
            results[n][cn].update(res[cn])
    for cn in corners:
        vdd = spice.corner(cn)[1]
        r = {"leakage_nW": None, "cap": {}, "arcs": [], "clk_energy": {}}
        for pt, res in zip(parts, results):
            part = measured(cell, cn, vdd, pt.plan, res[cn], ld)
            r["arcs"] += part["arcs"]
            if part["leakage_nW"] is not None:
                r.update({x: part[x] for x in ("leakage_nW", "cap", "clk_energy")})
        if len(parts) > 1:       # the order of the whole cell's schedule
            order = [(a["frm"], a["to"], a["kind"]) for a in plan(cell).arcs]
            r["arcs"].sort(key=lambda a: order.index((a["frm"], a["to"], a["kind"])))
        data["corners"][cn] = r
    if pre_net is not None:    # the precharge at the largest load: min_pulse_width_low of CLK
        t = precharge.times(cell, pre_net, [ld[-1]], corners, pre_wd / "mpw")
        for cn in corners:
            if t[cn][0] is None:
                raise VukkaError(f"cell {cell}, corner {cn}: not precharged at {ld[-1] * 1000:.1f} fF")
            data["corners"][cn]["precharge_ns"] = round(t[cn][0] * 1e9, 5)
    if k == "flop":        # setup/hold/recovery/removal at the bench slew (vukka sim's bisection)
        from .sim import flop_window
        for cn, w in flop_window(cell, corners).items():
            if None in w.values():
                raise VukkaError(f"cell {cell}, corner {cn}: flop timing checks not found ({w})")
            data["corners"][cn]["window"] = {x: w[x] / 1000 for x in w}
    if k == "latch":       # setup/hold at the bench slew (vukka sim's window search)
        from .sim import latch_window
        for cn, w in latch_window(cell, corners).items():
            if None in w.values():
                raise VukkaError(f"cell {cell}, corner {cn}: setup/hold not found ({w})")
            data["corners"][cn]["window"] = {x: w[x] / 1000 for x in ("setup_ps", "hold_ps")}
    return data


def measured(cell, cn, vdd, pl, m, ld):
    """One corner's results of one deck: leakage, arcs' tables, pin charge, CLK energy
    (leakage None for a deck that measured none: a part of a cell)."""
    lk = [m.get(f"lk{n}") for n in range(len(pl.leak) if pl else 1)]
    if any(v is None for v in lk):
        raise VukkaError(f"cell {cell}, corner {cn}: leakage not measured")
    r = {"leakage_nW": max(0.0, -sum(lk) / len(lk) * vdd * 1e9) if lk else None, "cap": {}, "arcs": [],
         "clk_energy": {}}
    for a, arc in enumerate(pl.arcs if pl else []):
        what = f"arc {arc['frm']} {arc['in_edge']} -> {arc['to']} {arc['out_edge']} ({arc['kind']})"
        s = m.get(f"s{a}")
        if s is None or (s < SETTLE_HI * vdd if arc["out_edge"] == "rise" else s > SETTLE_LO * vdd):
            raise VukkaError(f"cell {cell}, corner {cn}: {what} has not settled within its window "
                             f"({s} V at the slowest slew and largest load)")
        cv2 = (lambda i, j: ld[j] * 1e-12 * vdd ** 2) if arc["out_edge"] == "rise" else (lambda i, j: 0.0)
        r["arcs"].append({**{x: arc[x] for x in ("frm", "to", "kind", "in_edge", "out_edge")},
                          "sense": arc.get("sense", "positive_unate"),
                          "delay": _table(m, f"d{a}", lambda v, i, j: v * 1e9, cell, cn, what + " delay"),
                          "transition": _table(m, f"t{a}", lambda v, i, j: v * 1e9, cell, cn, what + " transition"),
                          "energy": _table(m, f"e{a}", lambda v, i, j: (-v * vdd - cv2(i, j)) * 1e12,
                                           cell, cn, what + " energy")})
    for p, e, _, _ in (pl.caps if pl else []):
        q = m.get(f"q{p.lower()}{e}")
        if q is None:
            raise VukkaError(f"cell {cell}, corner {cn}: pin charge of {p} ({e}) not measured")
        r["cap"].setdefault(p, {})[e] = abs(q) / vdd * 1e12
    for e, _, _ in (pl.clk_energy if pl else []):
        vals = [m.get(f"ck{e}{i}") for i in range(7)]
        if any(v is None for v in vals):
            raise VukkaError(f"cell {cell}, corner {cn}: CLK {e} energy not measured")
        r["clk_energy"][e] = [-v * vdd * 1e12 for v in vals]
    return r


class Part:
    """One deck's worth of a cell: a netlist and its ports, the schedule, the copies it
    holds (None: all 49), and for a part whose output follows an inner net of a cascade
    the output rail alone (ports, inner nets, netlist) that shares the upstream (deck).
    idle: a schedule for the slews that need only the idle cycle (the whole-cell part:
    pin charge and leakage at the mid slew, clock energy at every slew)."""
    BIG = 200           # devices in a deck above which it is solved with KLU (10 % faster
                        # on the compressor's 218; no gain on dfa_4's 147)

    def __init__(self, sp, ports, plan_, copies=None, rail=None, idle=None, devices=0):
        self.sp, self.ports, self.plan, self.copies, self.rail, self.idle = sp, ports, plan_, copies, rail, idle
        self.big = devices > self.BIG

    def plan_at(self, i):
        return self.idle if self.idle is not None and i != 3 else self.plan


def split(cell, sp, ports):
    """A multi-output domino cell in parts when that costs less simulation: one deck per
    output on the part of the netlist its arcs switch (output_netlist), all 49 copies,
    and one deck of the whole cell for pin charge, CLK energy and leakage with the 7
    copies at the smallest load (all those need). An output that follows an inner net
    of a cascade gets its upstream stage once per slew, the other loads its rail alone
    (deck). Cost: devices x cycles x copies. Returns [Part] or None (the cell in one deck)."""
    ins, outs, clk = pins(cell)
    if len(outs) < 2 or not library.is_domino(cell):
        return None
    n = len(cdl_devices(cell))
    cyc = lambda pl: pl.t / (2 * PHASE)
    inner = schematic.inner(cell)
    parts, cost = [], 0.0
    for y in outs:
        psp, pp, nd = output_netlist(cell, sp, y, bring_out=inner)
        pl, rail = plan(cell, only=y), None
        cut = [x for x in inner if x in pp]
        if cut:
            rsp, rp, rd = output_netlist(cell, sp, y, cut=cut)
            rail, deck_devices = (rp, cut, rsp), nd + 7 * rd
        else:
            deck_devices = 7 * nd
        cost += deck_devices * cyc(pl) * 7
        parts.append(Part(psp, pp, pl, rail=rail, devices=deck_devices))
    whole = plan(cell, arcs=False)
    idle = plan(cell, arcs=False, idle=True)
    cost += n * (cyc(whole) + 6 * cyc(idle))
    if cost >= n * cyc(plan(cell)) * 49:
        return None
    return parts + [Part(sp, ports, whole, {(i, 0) for i in range(7)}, idle=idle, devices=n)]


def cell_dir(cell, libdir=None):
    """The folder of a cell's characterisation: <libdir>/<cell> when a folder of results
    is named (read only: not made), else build/lib/<cell> (made), where `vukka lib`
    writes."""
    if libdir is not None:
        return Path(libdir) / cell
    return workdir("lib", cell)


def run_cell(cell, corners):
    """Characterise, then write the cell's JSON, per-corner Liberty and LEF under
    build/lib/, all of one run (swapped in together: tools.atomic_write_all)."""
    from . import liberty, lef
    t0 = time.time()
    data = characterise(cell, corners)
    d = cell_dir(cell)
    views = {d / f"{cell}__{corner_name(cn)}.lib": liberty.cell_group(data, cn) for cn in data["corners"]}
    views[d / f"{cell}.lef"] = lef.macro(cell)
    views[d / f"{cell}.json"] = json.dumps(data, indent=1, sort_keys=True)
    atomic_write_all(views)
    return data, time.time() - t0


def run(cells, corners, jobs=None):
    """Characterise cells in parallel. Returns {cell: data}; raises VukkaError naming the
    first failing cell (after all have run) and leaves the merged files alone."""
    corners = spice.parse_corners(corners)
    for cn in corners:
        if cn not in LIB_CORNERS:
            raise VukkaError(f"corner '{cn}' is not a Liberty corner (use {', '.join(LIB_CORNERS)})")
    for c in cells:
        library.check(c)
    jobs = jobs or cpus()
    # ngspice's OpenMP threads busy-wait by default: two sessions sharing two cores then
    # run ~8x slower than one; passive waiting removes that
    os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
    progress(f"lib: {len(cells)} cell(s) at {','.join(corners)}, {jobs} job(s)")
    t0 = time.time()
    out, errors = {}, []

    def one(c):
        try:
            data, secs = run_cell(c, corners)
            progress(f"  {c}: {sum(len(r['arcs']) for r in data['corners'].values())} arc(s) ({secs:.0f} s)")
            return c, data
        except VukkaError as e:
            if tools.STOP.is_set():      # interrupted: the command says so once
                return c, None
            progress(f"  {c}: FAILED: {e}")
            errors.append(str(e))
            return c, None
    # the largest first: the long ones overlap whatever runs beside them, the short ones
    # fill in at the end
    order = sorted(cells, key=lambda c: -len(cdl_devices(c)))
    for c, data in tools.pmap(one, order, jobs):
        if data:
            out[c] = data
    progress(f"lib: {len(out)}/{len(cells)} cell(s) in {time.time() - t0:.0f} s")
    if errors:
        raise VukkaError(errors[0] + (f" (and {len(errors) - 1} more failure(s))" if len(errors) > 1 else ""))
    return out



def load(cell, libdir=None):
    """The cell's characterisation data from build/lib/<cell>/<cell>.json (or from the
    folder of results libdir)."""
    p = cell_dir(cell, libdir) / f"{cell}.json"
    if not p.exists():
        raise VukkaError(f"cell {cell} is not characterised (no {p}; run vukka lib)")
    return json.loads(p.read_text())


def interp(table, xs, ys, x, y):
    """Bilinear interpolation (extrapolation at the edges) of a 7 x 7 table."""
    def seg(v, grid):
        k = max(0, min(len(grid) - 2, next((n for n in range(len(grid) - 1) if v <= grid[n + 1]), len(grid) - 2)))
        return k, (v - grid[k]) / (grid[k + 1] - grid[k])
    i, fx = seg(x, xs)
    j, fy = seg(y, ys)
    a = table[i][j] + (table[i][j + 1] - table[i][j]) * fy
    b = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * fy
    return a + (b - a) * fx

