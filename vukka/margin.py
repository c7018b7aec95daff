"""`vukka margin X`: the robustness of a domino cell, per corner, against the criteria
in vukka/spec.py (MARGIN):
- keeper: keeper current against the weakest pull-down path (ratio), and the DC fight
  (pull-down on, keeper fully on): DYN must fall low at the slow corner;
- charge sharing: every rail after the sequences that leave the pull-down tree's internal
  nodes discharged (an evaluate with every input high, and the valid code that discharges
  the most of the nodes the low state joins), then every input state whose output must
  stay low: worst DYN droop and output glitch per rail, and each internal node's level
  (the nodes found in the schematic, any tree, and in the extraction: tree_nets);
- input noise: the largest quasi-static level on a low input (where Y starts to rise) and the largest pulse that does not glitch the output;
- hold: DYN with and without the keeper over a long evaluate at the hot fast corner;
- with bounds=True (`vukka margin`) also vukka/bounds.py's: the keeper's slow-down of the
  slowest evaluate arc, the precharge time at the largest load, the footed hold.
Rails, their pull-down paths and the inputs that gate them come from the schematic
(vukka/schematic.py); tests check that its paths equal the Verilog model's. An inner rail
of a cascade (the compressor's inner sum, not a pin) is measured like the others, its
output brought out as a bench port; a rail's noise is injected on the cell inputs that
gate it (an inner gate net is the output of a rail measured itself).
"""
import json
import re

from . import library, lvs, model, schematic, spice
from .sim import SUPPLY_V, Wave
from .spec import MARGIN, SIM
from .tools import VukkaError, workdir, atomic_write, cpus, pmap

DYN = "DYN"
DC_STEPS = 200        # the quasi-static noise ramp in at least this many time steps (5 ps
                      # steps gave levels within 6 mV of these on dfa_4, four times slower)


def extracted(cell, wd, gds=None):
    """The text of the cell's extracted (C) netlist (of its own GDS, drawn now, or of gds)."""
    if gds is None:
        library.draw(cell)
    return lvs.extract(gds or library.gds(cell), cell, wd, mode="c", cdl=library.cdl(cell)).read_text()


def bench_netlist(cell, text, out, edit=None):
    """Write a bench's copy of the netlist, optionally edited (a planted fault); (path, ports)."""
    if edit:
        text = edit(text)
    out.write_text(text)
    ports, _ = lvs._subckt(out, cell)
    return out, ports


def netlist(cell, edit=None, gds=None, dyn=DYN, y=None, nodes=False):
    """Extracted (C) netlist with the dynamic node `dyn` (and an inner output y) brought
    out as ports, optionally edited or from another GDS (damaged copies for tests).
    nodes=True also brings out every internal node of the pull-down tree (internal_nodes:
    the schematic's names, found in the extraction by tree_nets), each as the port
    NODE_PREFIX + its schematic name. Returns (path, ports)."""
    wd = workdir("margin", cell)
    text = extracted(cell, wd, gds)
    if not re.search(rf"\b{dyn}\b", text.split(".subckt", 1)[1]):
        raise VukkaError(f"{cell}: no node named {dyn} in the extraction (is it a domino cell?)")
    extra = [dyn] + ([y] if y in schematic.inner(cell) else [])
    for n in extra[1:]:
        if not re.search(rf"\b{n}\b", text.split(".subckt", 1)[1]):
            raise VukkaError(f"{cell}: no node named {n} in the extraction (its label is missing)")
    if nodes:
        for name, net in tree_nets(cell, text).items():
            text = re.sub(rf"(?<![\w#$.\[\]]){re.escape(net)}(?![\w#$\[\]])", NODE_PREFIX + name, text)
            extra.append(NODE_PREFIX + name)
    text = re.sub(rf"^(\.subckt {cell} .*)$", rf"\1 {' '.join(extra)}", text, count=1, flags=re.M)
    return bench_netlist(cell, text, wd / f"{cell}.{dyn}{'.nodes' if nodes else ''}.margin.spice", edit)


NODE_PREFIX = "VKN_"     # an internal node brought out as a bench port: VKN_<its schematic name>
SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")


def _cdl_ports(cell):
    return set(lvs._subckt(library.cdl(cell), cell)[0])


def internal_nodes(cell):
    """The pull-down tree's internal nodes, from the schematic (any CDL: separate stacks,
    a shared DCVS tree, a chain): every net on an nfet channel that is no pin, no dynamic
    node (DYN*), no rail output, no supply and the gate of no device (a stack's inner
    nodes and footer nodes, the nodes a shared tree's rails have in common; an
    internal-node precharge pfet may join one). In schematic order."""
    devs = schematic.devices(cell)
    named = {n for r in schematic.rails(cell) for n in r} | _cdl_ports(cell) | set(SUPPLIES)
    gated = {g for _, d, g, s, b, m, p in devs}
    chan = dict.fromkeys(n for _, d, g, s, b, m, p in devs if "nfet" in m for n in (d, s))
    return [n for n in chan if n not in named and n not in gated and not n.startswith(DYN)]


def precharged_nodes(cell):
    """The internal nodes with a precharge device of their own in the schematic (a pfet
    from VPWR gated by the clock): no sequence leaves them discharged."""
    clk = model.pins(cell)[2]
    inner = set(internal_nodes(cell))
    return {n for _, d, g, s, b, m, p in schematic.devices(cell) if "pfet" in m and g == clk
            for n, o in ((d, s), (s, d)) if n in inner and o == "VPWR"}


def _spice_devices(text, cell):
    """[(d, g, s, model)] of the kit devices in subckt `cell` of a SPICE text (an
    extraction or a CDL)."""
    out, inside = [], False
    for ln in text.replace("\n+", " ").splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == cell
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Xx" and len(t) >= 6 and "sky130_fd_pr__" in t[5]:
            out.append((t[1], t[2], t[3], t[5]))
    return out


def tree_nets(cell, text):
    """{schematic name: extracted net} of every internal node (internal_nodes) in the
    extraction `text`. Nets named alike on both sides (pins, labelled nets) are fixed
    points; the others are told apart by colour refinement (the devices on a net: their
    model, the nets at their gate and other terminal), both netlists refined together
    with one table of colours, so an unnamed net's colour is what it connects to, not
    its name (a named net keeps its own).
    Nets the schematic cannot tell apart (a symmetry of the circuit) are paired in name
    order. Raises if a node has no single counterpart: no internal node goes unmeasured."""
    want = internal_nodes(cell)
    if not want:
        return {}
    sides = [[(d, g, s, m) for _, d, g, s, b, m, p in schematic.devices(cell)], _spice_devices(text, cell)]
    nets = [{n for dev in devs for n in dev[:3]} for devs in sides]
    known = (nets[0] & nets[1]) - set(want)
    table = {}
    col = [{n: table.setdefault(("=", n) if n in known else ("?",), len(table)) for n in ns} for ns in nets]
    adj = []
    for devs in sides:
        a = {}
        for d, g, s, m in devs:
            a.setdefault(d, []).append(("c", m, g, s))
            a.setdefault(s, []).append(("c", m, g, d))
            a.setdefault(g, []).append(("g", m, d, s))
        adj.append(a)
    classes = -1
    for _ in range(sum(map(len, nets)) + 1):      # each round that changes splits a class
        new = []
        for k in (0, 1):
            c = col[k]
            sig = {n: (c[n], tuple(sorted({(t, m, c[x], c[y]) if t == "c" else (t, m) + tuple(sorted((c[x], c[y])))
                                           for t, m, x, y in adj[k].get(n, ())})))
                   for n in nets[k] if n not in known}
            # a named net keeps its colour: a difference elsewhere (a damaged keeper, a
            # planted device) does not move the nodes that do not touch it
            new.append({n: c[n] if n in known else table.setdefault(sig[n], len(table)) for n in nets[k]})
        col = new
        n_cls = len({v for c in col for v in c.values()})
        if n_cls == classes:
            break
        classes = n_cls
    out = {}
    for n in want:
        same = lambda k: sorted(x for x in nets[k] if col[k][x] == col[0][n] and x not in known)
        mine, theirs = same(0), same(1)
        if len(mine) != len(theirs):
            raise VukkaError(f"{cell}: internal node {n} of the schematic has {len(theirs)} counterparts "
                             f"in the extraction for {len(mine)} (is the layout LVS clean?)")
        out[n] = theirs[mine.index(n)]
    # the pairing holds device by device: each node's channels (model, gate, other end)
    # are the same in both netlists, the other ends named through the pairing
    name = lambda x: out.get(x, x)
    for n, x in out.items():
        chans = lambda k, m_: {(m, g, s if v == d else d) for d, g, s, m in sides[k] for v in (d, s) if v == m_}
        if {(m, name(g), name(o)) for m, g, o in chans(0, n)} != chans(1, x):
            raise VukkaError(f"{cell}: internal node {n} of the schematic and {x} of the extraction "
                             f"join different devices (is the layout LVS clean?)")
    return out


def _load(cell, y, node, tag=""):
    """The bench load on a rail output; an inner one already drives its real load."""
    return [] if y in schematic.inner(cell) else [f"CL{tag} {node} 0 {SIM['load']:.3e}"]


def _inst(cell, ports, tag, conn):
    """Instance tag with its own copy of every port net unless conn maps it."""
    return f"X{tag} " + " ".join(conn.get(p, f"{p.lower()}_{tag}") for p in ports) + f" {cell}"


def _dyn(cell, y):
    return next(d for d, o in schematic.rails(cell) if o == y)


def pulldown_sets(cell, y):
    """Minimal input sets that make rail output y rise (each a pull-down path, an inner
    gate net replaced by the inputs that raise it); sorted so benches come out the same
    every run."""
    return schematic.port_paths(cell, _dyn(cell, y))


def device_paths(cell, y):
    """One input set per pull-down path of rail y's own devices: an inner gate net is
    raised by the first input set of its own rail (how it is raised does not change the
    devices on). What the keeper is weighed against."""
    drive = {o: d for d, o in schematic.rails(cell)}

    def ports(nets):
        out = frozenset()
        for g in nets:
            out |= ports(schematic.port_paths(cell, drive[g])[0]) if g in drive else {g}
        return out
    return list(dict.fromkeys(ports(p) for p in schematic.paths(cell, _dyn(cell, y))))


def noise_inputs(cell, y):
    """The cell inputs that gate rail y's own pull-down devices."""
    ins = model.pins(cell)[0]
    return [n for n in schematic.gates(cell, _dyn(cell, y)) if n in ins]


def low_states(cell, y):
    """Input codes in evaluate whose rail output y must stay low, one per set of high
    gate nets of y's own pull-down (inputs that reach only other rails do not touch its
    devices; an inner gate net counts by its level), and of those the maximal ones: a
    set inside another low state's turns on a subset of its devices, so it joins less of
    the discharged stack to DYN and shares less charge. Sorted so benches come out the
    same every run."""
    ins = model.pins(cell)[0]
    own = set(schematic.gates(cell, _dyn(cell, y)))
    lows = {}
    for row in model.truth(cell):
        if row.get("phase") == "eval":
            high = {n for n in ins if row[n]}
            lv = schematic.levels(cell, high)
            if lv[y] == 0:
                on = frozenset((high | {o for o, v in lv.items() if v}) & own)
                lows.setdefault(on, {n: row[n] for n in ins})
    return [lows[s] for s in sorted(lows, key=sorted) if not any(s < t for t in lows)]


def _reach(cell, high, start):
    """The nets joined to `start` through nfet channels that are on in evaluate with the
    input nets `high` high (CLK high, every rail output at its level), start included."""
    clk = model.pins(cell)[2]
    on = set(high) | {o for o, v in schematic.levels(cell, set(high)).items() if v} | {clk}
    edges = [(d, s) for _, d, g, s, b, m, p in schematic.devices(cell) if "nfet" in m and g in on]
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for d, s in edges:
            for a, b in ((d, s), (s, d)):
                if a == n and b not in seen:
                    seen.add(b)
                    todo.append(b)
    return seen


def discharged(cell, code):
    """Internal nodes an evaluate with input code {pin: 0/1} joins to VGND."""
    return set(internal_nodes(cell)) & _reach(cell, {n for n, v in code.items() if v}, "VGND")


def joined(cell, dyn, code):
    """Internal nodes an evaluate with input code joins to the dynamic node dyn (with a
    low state: the nodes that share its charge)."""
    return set(internal_nodes(cell)) & _reach(cell, {n for n, v in code.items() if v}, dyn)


def code_name(code):
    return ",".join(n for n, v in code.items() if v) or "all low"


def sharing_sequences(cell, dyn, y):
    """[(low state, [(name, code) of each evaluate before it])]: every low state of rail
    y (low_states) after (a) an evaluate with every input high, which discharges every
    internal node, and (b) the valid input code (model.truth's evaluate rows: one rail
    of each dual-rail pair high) that discharges the most of the internal nodes the low
    state joins to dyn, then the most internal nodes in all (the first such code in the
    truth table's order); (b) is left out where it is the all-high code itself, and where
    the low state joins no internal node to dyn (no node shares its charge, whatever came
    before)."""
    ins = model.pins(cell)[0]
    codes = [{n: r[n] for n in ins} for r in model.truth(cell) if r.get("phase") == "eval"]
    high = {n: 1 for n in ins}
    out = []
    for st in low_states(cell, y):
        if dyn in _reach(cell, {n for n, v in st.items() if v}, "VGND"):
            raise VukkaError(f"{cell}: low state {code_name(st)} of {y} joins {dyn} to VGND in the schematic")
        j = joined(cell, dyn, st)
        best = max(codes, key=lambda c: (len(discharged(cell, c) & j), len(discharged(cell, c))))
        out.append((st, [("all high", high)] + ([(code_name(best), best)] if j and best != high else [])))
    return out


def rails(cell):
    """(dynamic node, output) of each rail, from the schematic: DYN/Y, DYN_<output> for
    each output of a dual-rail or multiple-output cell, and the inner rails of a cascade."""
    return list(schematic.rails(cell))


def keeper_bench(cell, ports, ins, y, dyn):
    """DC op: I_keep (DYN held at 0, keeper on), I_pd per pull-down path (DYN at VDD,
    keeper off), and the fight (pull-down on, Y held low so the keeper is fully on)."""
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items()]
    base = {n: n for n in SUPPLY_V}
    lines.append(f"Vclk clkh 0 {{vdd}}")
    lines += ["Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    conn = dict(base, CLK="clkh", **{n: "lo" for n in ins}, **{y: "lo", dyn: "dynk"})
    lines += [_inst(cell, ports, "k", conn), "Vdk dynk 0 0"]
    paths = device_paths(cell, y)
    meas = ["let ikeep = -i(Vdk)"]
    for k, s in enumerate(paths):
        conn = dict(base, CLK="clkh", **{n: ("hi" if n in s else "lo") for n in ins},
                    **{y: "hi", dyn: f"dynp{k}"})
        lines += [_inst(cell, ports, f"p{k}", conn), f"Vdp{k} dynp{k} 0 {{vdd}}"]
        meas.append(f"let ipd{k} = i(Vdp{k})")
    weakest = min(range(len(paths)), key=lambda k: len(paths[k]))   # refined by current below
    s = paths[weakest]
    conn = dict(base, CLK="clkh", **{n: ("hi" if n in s else "lo") for n in ins},
                **{y: "lo", dyn: "dynf"})
    lines.append(_inst(cell, ports, "f", conn))
    meas.append("let vfight = v(dynf)")
    names = ["ikeep", "vfight"] + [f"ipd{k}" for k in range(len(paths))]
    return lines, "op\n" + "\n".join(meas), names, len(paths)


def glitch_ok(level, m=MARGIN):
    """An output that must stay low (a fraction of VDD) stays below the glitch limit:
    charge sharing, input noise and the every-order dual-rail bench (vukka/orders.py)."""
    return level is not None and level < m["glitch_max"]


def sharing_ok(droop, glitch, m=MARGIN):
    """Charge sharing passes: the dynamic node's worst droop below share_droop_max and
    the output's worst glitch below glitch_max (fractions of VDD; None: not measured)."""
    return droop is not None and droop < m["share_droop_max"] and glitch_ok(glitch, m)


def keeper_ratio_ok(ratio, m=MARGIN):
    """The keeper exists electrically: its current at least keeper_ratio_min of the
    weakest pull-down path's."""
    return ratio is not None and ratio >= m["keeper_ratio_min"]


def run(cell, corners="tt,ss,ff", edit=None, gds=None, bounds=False):
    """Margins of cell; returns a report dict (also build/margin/X/margin.json). A
    dual-rail cell is measured rail by rail; its report holds each rail's and, per
    corner, the worst of them. bounds=True adds vukka/bounds.py's report ("bounds"; on
    the cell's own GDS or the given one with the cell's CDL), which the pass then needs."""
    library.check(cell)
    ins, outs, clk = model.pins(cell)
    if clk is None or not library.is_domino(cell):
        raise VukkaError(f"{cell} is not a domino cell: margins apply to clocked dynamic cells")
    corners = spice.parse_corners(corners)
    if MARGIN["slow_corner"] not in corners:
        raise VukkaError(f"margin needs the slow corner '{MARGIN['slow_corner']}' among the corners")
    # rails in parallel: each is its own ngspice session
    rs = rails(cell)
    if gds is None:                  # draw once; every rail extracts the same GDS
        library.draw(cell)
        gds = library.gds(cell)
    got = pmap(lambda dy: run_rail(cell, corners, dy[0], dy[1], edit, gds), rs, cpus())
    reps = {y: rep for (_, y), rep in zip(rs, got)}
    if len(reps) == 1:
        rep = next(iter(reps.values()))
    else:
        worst = {"keeper_ratio": min, "fight_dyn": max, "share_droop": max, "share_glitch": max,
                 "noise_dc": min, "noise_pulse": min}
        rep = {"cell": cell, "criteria": MARGIN, "rails": reps, "corners": {},
               "hold": min((r["hold"] for r in reps.values()), key=lambda h: h["pass"]),
               "pass": all(r["pass"] for r in reps.values())}
        for c in corners:
            rs = [r["corners"][c] for r in reps.values()]
            rep["corners"][c] = {k: (None if any(r[k] is None for r in rs) else f(r[k] for r in rs))
                                 for k, f in worst.items()}
            rep["corners"][c]["pass"] = all(r["pass"] for r in rs)
            rep["corners"][c]["failed"] = sorted({f for r in rs for f in r["failed"]})
            # each internal node over every rail's sequences: the lowest level a sequence
            # left it at, the highest it reached in a low state's evaluate
            # (over the rails that join it, if any)
            inner = {}
            for nd in internal_nodes(cell):
                vs = [r["internal"][nd] for r in rs if nd in r["internal"]]
                vs = [v for v in vs if v["joined"]] or vs or [{"joined": False, "start": None, "peak": None}]
                st, pk = [v["start"] for v in vs], [v["peak"] for v in vs]
                inner[nd] = {"joined": vs[0]["joined"], "start": None if None in st else min(st),
                             "peak": None if None in pk else max(pk)}
            rep["corners"][c]["internal"] = inner
            rd = [(y, r["corners"][c]) for y, r in reps.items()]
            if all(r["share_droop"] is not None for _, r in rd):
                y, r = max(rd, key=lambda yr: (yr[1]["share_droop"], yr[1]["share_glitch"]))
                rep["corners"][c]["share_worst"] = f"{y}: {r['share_worst']}"
    if bounds:
        from . import bounds as bounds_mod
        if edit is not None:
            raise VukkaError("margin: the bounds are measured on a GDS, not on an edited netlist")
        rep["bounds"] = bounds_mod.run(cell, gds=gds)
        rep["pass"] = rep["pass"] and rep["bounds"]["pass"]
    atomic_write(workdir("margin", cell) / "margin.json", json.dumps(rep, indent=1))
    return rep


def run_rail(cell, corners, dyn, y, edit=None, gds=None):
    """Margins of one rail (dynamic node dyn, output y)."""
    ins, outs, clk = model.pins(cell)
    sp, ports = netlist(cell, edit, gds, dyn, y, nodes=True)
    rins = noise_inputs(cell, y)                                # the inputs of this rail's pull-down
    wd = workdir("margin", cell, dyn)
    # 1. keeper
    lines, ctl, names, npaths = keeper_bench(cell, ports, ins, y, dyn)
    # one operating point of a copy per pull-down path: KLU (same currents to 6 digits)
    kres = spice.run_corners("\n".join(lines), corners, ctl, wd / "keeper", includes=[sp], names=names,
                             options=("klu",))
    # 2+3. charge sharing (every rail and internal node) and input noise in one transient
    # each internal node is measured in the sequences whose low state joins it to the
    # dynamic node; a node that no low state of any rail joins, in every sequence of the
    # first rail's bench (its level is reported all the same)
    nodes = internal_nodes(cell)
    reached = set().union(*(joined(cell, d, st) for d, o in rails(cell) for st in low_states(cell, o)))
    spare = [n for n in nodes if n not in reached] if dyn == rails(cell)[0][0] else []
    tr_lines, tr_ctl, tr_names, plan, plan_seq = noise_bench(cell, ports, ins, rins, clk, y, dyn,
                                                             nodes=nodes, spare=spare)
    tres = spice.run_corners("\n".join(tr_lines), corners, tr_ctl, wd / "noise", includes=[sp], names=tr_names)
    # the higher pulses only for inputs that passed every height so far at some corner
    # (above the first height that glitches, none changes the result)
    rest = [n for n in rins if any(plan_pulse([q for q in plan if q[0] == n], tres[c], spice.corner(c)[1])
                                   >= PULSES[LADDER - 1] for c in corners)]
    if rest:
        hi_lines, hi_ctl, hi_names, hi_plan, _ = noise_bench(cell, ports, ins, rest, clk, y, dyn,
                                                          PULSES[LADDER:], sharing=False)
        hres = spice.run_corners("\n".join(hi_lines), corners, hi_ctl, wd / "noise_high", includes=[sp],
                                 names=hi_names)
        for c in corners:
            tres[c].update(hres[c])
        plan += hi_plan
    # DC noise: sweep each low input in evaluate
    dc_lines, dc_ctl, dc_names = dc_noise_bench(cell, ports, ins, rins, clk, y, dyn)
    dres = spice.run_corners("\n".join(dc_lines), corners, dc_ctl, wd / "dcnoise", includes=[sp], names=dc_names)
    # 4. hold at the hot fast corner, with and without the keeper
    hold = hold_run(cell, sp, ports, ins, clk, y, wd, dyn)
    rep = {"cell": cell, "rail": y, "criteria": MARGIN, "corners": {}, "hold": hold}
    ok = hold["pass"]
    for c in corners:
        vdd = spice.corner(c)[1]
        k = kres[c]
        ipd = [k.get(f"ipd{i}") for i in range(npaths)]
        ratio = k["ikeep"] / min(ipd) if k.get("ikeep") and all(ipd) else None
        fight = k["vfight"] / vdd if k.get("vfight") is not None else None
        t = tres[c]
        # per sequence: the dynamic node's droop and the output's glitch (a measurement
        # that failed leaves the figure None: the sharing check fails)
        seqs = [n[4:] for n in tr_names if n.startswith("dmin")]
        per = {q: (None if t.get("dmin" + q) is None else (vdd - t["dmin" + q]) / vdd,
                   None if t.get("ymax" + q) is None else t["ymax" + q] / vdd) for q in seqs}
        lost = any(None in v for v in per.values())
        droop = None if lost else max((v[0] for v in per.values()), default=0.0)
        glitch = None if lost else max((v[1] for v in per.values()), default=0.0)
        worst = None if lost or not seqs else plan_seq[max(seqs, key=lambda q: per[q])]["what"]
        # each internal node over the sequences whose low state joins it to the dynamic
        # node (it shares charge; a spare node over every sequence): the lowest level a
        # sequence left it at, the highest it reached in the low state's evaluate
        inner = {}
        for i, nd in enumerate(nodes):
            on = [q for q in seqs if nd in plan_seq[q]["joined"]]
            if not on and nd not in spare:
                continue
            st = [t.get(f"ns{q}_{i}") for q in on or seqs]
            pk = [t.get(f"nx{q}_{i}") for q in on or seqs]
            inner[nd] = {"joined": bool(on),
                         "start": None if None in st or not st else round(min(st) / vdd, 3),
                         "peak": None if None in pk or not pk else round(max(pk) / vdd, 3)}
        pulse = plan_pulse(plan, t, vdd)
        dcn = min((dres[c][n] / vdd for n in dc_names if dres[c].get(n) is not None), default=None)
        r = {"keeper_ratio": None if ratio is None else round(ratio, 3),
             "fight_dyn": None if fight is None else round(fight, 3),
             "share_droop": None if droop is None else round(droop, 3) + 0.0,
             "share_glitch": None if glitch is None else round(glitch, 3) + 0.0,
             "share_worst": worst, "internal": inner,
             "noise_dc": None if dcn is None else round(dcn, 3),
             "noise_pulse": pulse}
        checks = {
            "keeper": fight is not None and keeper_ratio_ok(ratio)
                      and (c != MARGIN["slow_corner"] or fight < MARGIN["fight_dyn_max"]),
            "sharing": sharing_ok(droop, glitch),
            "noise": dcn is not None and dcn >= MARGIN["noise_dc_min"],
        }
        r["pass"] = all(checks.values())
        r["failed"] = [k for k, v in checks.items() if not v]
        ok = ok and r["pass"]
        rep["corners"][c] = r
    rep["pass"] = ok
    return rep


PULSES = [round(0.1 * i, 1) for i in range(1, 11)]    # pulse heights, fractions of VDD
LADDER = 6          # the first bench climbs this many of them; the rest only where all passed


def noise_bench(cell, ports, ins, rins, clk, y, dyn, levels=PULSES[:LADDER], sharing=True, nodes=(), spare=()):
    """One transient: (a) charge sharing: each sequence of sharing_sequences (an evaluate
    that discharges internal nodes: every input high, or the worst valid code; a
    precharge; then an evaluate with a low state of the rail), measuring the lowest
    dynamic node, the highest output, and each internal node in `nodes` (brought out as
    NODE_PREFIX + name) that the low state joins to the dynamic node, or that is in
    `spare`: its level as the low state's evaluate begins and its highest in it; (b)
    pulses of rising height on each input alone in evaluate (`levels`: {input: heights}
    or heights for every input). Returns (lines, control, names, pulse plan, {sequence
    key: what it applied and the internal nodes its low state joins})."""
    ph, lag = SIM["phase"], SIM["data_lag"]
    wave = Wave(ins + [clk])
    t, ctl, names, plan, seqs = 0.0, [], [], [], {}
    for k, (st, before) in enumerate(sharing_sequences(cell, dyn, y) if sharing else []):
        for j, (what, code) in enumerate(before):
            # an evaluate that leaves internal nodes discharged, then precharge (inputs
            # fall before the clock: the nodes keep their charge)
            wave.set(clk, t, 1)
            for n in ins:
                wave.set(n, t + lag, code[n])
            t += ph
            for n in ins:
                wave.set(n, t, 0)
            wave.set(clk, t + lag, 0)
            t += ph
            # evaluate with the low state
            t0 = wave.set(clk, t, 1)
            for n in ins:
                wave.set(n, t + lag, st[n])
            t += ph
            q = f"{k}_{j}"
            seqs[q] = {"what": f"{code_name(st)} after {what}", "joined": joined(cell, dyn, st)}
            win = f"from={t0 + SIM['slew']:.6e} to={t - lag:.6e}"
            ctl += [f"meas tran dmin{q} min v(dyn) {win}", f"meas tran ymax{q} max v({y}) {win}"]
            for i, nd in enumerate(nodes):
                if nd not in seqs[q]["joined"] and nd not in spare:
                    continue
                ctl += [f"meas tran ns{q}_{i} find v({NODE_PREFIX}{nd}) at={t0:.6e}",
                        f"meas tran nx{q}_{i} max v({NODE_PREFIX}{nd}) {win}"]
            for n in ins:
                wave.set(n, t, 0)
            wave.set(clk, t + lag, 0)
            t += ph
    # pulses: each input alone, 0.1..1.0 VDD in steps, 200 ps wide, others at the
    # state that would pass it on (the rest of its path high)
    width = 0.2e-9
    paths = pulldown_sets(cell, y)
    for n in rins:
        path = next(p for p in paths if n in p)
        for lv in (levels.get(n, []) if isinstance(levels, dict) else levels):
            t0 = wave.set(clk, t, 1)
            for m in path - {n}:
                wave.set(m, t + lag, 1)
            ts = t + ph / 3
            wave.pts[n] += [(ts, 0), (ts + SIM["slew"], lv), (ts + SIM["slew"] + width, lv),
                            (ts + 2 * SIM["slew"] + width, 0)]
            t += ph
            key = f"p_{n}_{int(lv * 10)}"
            ctl.append(f"meas tran {key} max v({y}) from={ts:.6e} to={t - lag:.6e}")
            plan.append((n, lv, key))
            for m in ins:
                wave.set(m, t, 0)
            wave.set(clk, t + lag, 0)
            t += ph
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items()] + wave.sources()
    conn = {p: p for p in ports}
    conn[dyn] = "dyn"
    lines.append(_inst(cell, ports, "1", conn))
    lines += _load(cell, y, y)
    names = [m.split()[2] for m in ctl]
    return lines, f"tran {SIM['slew'] / 10:.3e} {t:.6e} 0 {SIM['tmax']:.3e}\n" + "\n".join(ctl), names, plan, seqs


def plan_pulse(plan, res, vdd):
    """Largest pulse height (fraction of VDD) per input that leaves Y below the glitch limit."""
    best = {}
    for n, lv, key in plan:
        v = res.get(key)
        if v is not None and glitch_ok(v / vdd):
            if best.get(n, -1) < lv and all(
                    glitch_ok((res.get(k2) or 0) / vdd) for n2, l2, k2 in plan if n2 == n and l2 <= lv):
                best[n] = lv
    return min(best.values()) if best else 0.0


def dc_noise_bench(cell, ports, ins, rins, clk, y, dyn):
    """Quasi-static input noise: precharge, CLK high, the rest of the path high, then the
    input ramps slowly (RAMP) from 0 to VDD; the level where Y reaches the glitch limit is
    that input's DC noise level. A ramp, not a .dc sweep: the keeper makes the cell
    bistable and a DC solver need not start on the precharged branch."""
    ph, lag, ramp = SIM["phase"], SIM["data_lag"], 50 * SIM["phase"]
    paths = pulldown_sets(cell, y)
    t_clk, t_path, t_ramp = ph, ph + lag, ph + 2 * lag
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items()]
    lines += [f"Vclk clkr 0 PWL(0 0 {t_clk:.6e} 0 {t_clk + SIM['slew']:.6e} {{vdd}})",
              f"Vpath pth 0 PWL(0 0 {t_path:.6e} 0 {t_path + SIM['slew']:.6e} {{vdd}})",
              f"Vsw sw 0 PWL(0 0 {t_ramp:.6e} 0 {t_ramp + ramp:.6e} {{vdd}})", "Vlo lo 0 0"]
    # steps of at most 1/DC_STEPS of the ramp: a level resolved to VDD/DC_STEPS
    ctl, names = [f"tran {SIM['slew']:.3e} {t_ramp + ramp:.6e} 0 {ramp / DC_STEPS:.3e}"], []
    for k, n in enumerate(rins):
        path = next(p for p in paths if n in p)
        # supplies shared; the other outputs and an internal node brought out as a port
        # stay each copy's own (_inst): tied across copies they would fight
        conn = {p: p for p in ports if p in SUPPLY_V}
        conn.update({m: ("pth" if m in path else "lo") for m in ins})
        conn.update({n: "sw", clk: "clkr", y: f"y{k}", dyn: f"dyn{k}"})
        lines.append(_inst(cell, ports, f"n{k}", conn))
        lines += _load(cell, y, f"y{k}", k)
        ctl.append(f"meas tran nm{k} find v(sw) when v(y{k})={{glim}} rise=1 from={t_ramp:.6e}")
        names.append(f"nm{k}")
    return lines, lambda c, vdd, temp: "\n".join(ctl).replace(
        "{glim}", f"{vdd * MARGIN['glitch_max']:g}"), names


def hold_run(cell, sp, ports, ins, clk, y, wd, dyn):
    """Evaluate with every input low for a long time at the hot fast corner: with the
    keeper DYN must hold; without it (keeper removed from a copy) report how long."""
    c = MARGIN["hold_corner"]
    tmax = MARGIN["hold_time_min"] * 10
    lines = [f"Vs{n} {n} 0 {v}" for n, v in SUPPLY_V.items()]
    lines.append(f"Vclk {clk} 0 PWL(0 0 1n 0 {1e-9 + SIM['slew']:.6e} {{vdd}})")
    lines += [f"V{n} {n} 0 0" for n in ins]
    conn = {p: p for p in ports}
    conn[dyn] = "dyn"
    lines += [_inst(cell, ports, "1", conn)] + _load(cell, y, y)
    thr = MARGIN["hold_dyn_min"]
    ctl = lambda cc, vdd, temp: (f"tran 1n {tmax:.3e} 0 10n\n"
                                 f"meas tran dyn_end find v(dyn) at={tmax:.3e}\n"
                                 f"meas tran t_drop when v(dyn)={vdd * thr:g} fall=1")
    with_k = spice.run_corners("\n".join(lines), [c], ctl, wd / "hold", includes=[sp])[c]
    # without the keeper: drop the hvt keeper device from a copy of the netlist
    text = sp.read_text()
    nok = re.sub(r"^X\S+ .*sky130_fd_pr__pfet_01v8_hvt.*$", "", text, flags=re.M)
    if nok == text:
        raise VukkaError(f"{cell}: no keeper (pfet_01v8_hvt) found in the extraction")
    sp2 = wd / f"{cell}.nokeeper.spice"
    sp2.write_text(nok)
    without = spice.run_corners("\n".join(lines), [c], ctl, wd / "hold_nok", includes=[sp2])[c]
    vdd = spice.corner(c)[1]
    holds = with_k.get("dyn_end") is not None and with_k["dyn_end"] / vdd > thr and with_k.get("t_drop") is None
    return {"corner": c, "temp": spice.corner(c)[2],
            "with_keeper": f"holds > {tmax * 1e6:g} us" if holds else f"drops at {with_k.get('t_drop')}",
            "without_keeper_s": without.get("t_drop"),
            "without_keeper_dyn_end": without.get("dyn_end"),
            "pass": holds}


def summary_line(cell, corners="tt,ss"):
    rep = run(cell, corners)
    parts = []
    for c, r in rep["corners"].items():
        parts.append(f"{c}: keeper {r['keeper_ratio']} fight {r['fight_dyn']} share {r['share_glitch']} "
                     f"noise dc {r['noise_dc']} pulse {r['noise_pulse']}")
    h = rep["hold"]
    wo = h["without_keeper_s"]
    wo = f"falls after {wo:.3g} s" if wo else f"{h['without_keeper_dyn_end']:.2f} V at end"
    return (f"margin {'PASS' if rep['pass'] else 'FAIL'} | " + " | ".join(parts) +
            f" | hold {h['with_keeper']} (no keeper: {wo})")


def table(rep):
    lines = [f"{rep['cell']} margins (criteria: vukka/spec.py MARGIN)",
             "corner  keeper_ratio  fight_dyn/VDD  share_droop  share_glitch  noise_dc/VDD  noise_pulse/VDD  pass"]
    for c, r in rep["corners"].items():
        lines.append(f"{c:<7} {str(r['keeper_ratio']):>12}  {str(r['fight_dyn']):>13}  {r['share_droop']:>11}  "
                     f"{r['share_glitch']:>12}  {str(r['noise_dc']):>12}  {r['noise_pulse']:>15}  "
                     f"{'yes' if r['pass'] else 'NO ' + ','.join(r['failed'])}")
    lines.append("charge sharing per rail (droop / glitch, fractions of VDD; worst sequence); internal nodes: "
                 "lowest level a sequence left / highest reached in the evaluate of a low state that joins "
                 "the node to its rail ((-): none does, over every sequence; (p): precharged by a device of its own):")
    for c, r in rep["corners"].items():
        per = rep.get("rails") or {rep.get("rail"): rep}
        lines.append(f"  {c}: " + "; ".join(f"{y} {q['corners'][c]['share_droop']} / {q['corners'][c]['share_glitch']}"
                                            f" ({q['corners'][c]['share_worst']})" for y, q in per.items()))
        if r.get("internal"):
            pre = precharged_nodes(rep["cell"])
            lines.append(f"  {c} nodes: " + ", ".join(f"{n}{'' if v['joined'] else '(-)'}{'(p)' if n in pre else ''} "
                                                      f"{v['start']}/{v['peak']}" for n, v in r["internal"].items()))
    h = rep["hold"]
    wo = (f"falls to {MARGIN['hold_dyn_min']} VDD after {h['without_keeper_s']:.3g} s" if h["without_keeper_s"]
          else f"still at {h['without_keeper_dyn_end']:.3f} V after {MARGIN['hold_time_min'] * 10 * 1e6:g} us")
    lines.append(f"hold at {h['corner']} {h['temp']} C: with keeper {h['with_keeper']}; without keeper DYN {wo}")
    if rep.get("bounds"):
        from . import bounds as bounds_mod
        lines.append(bounds_mod.table(rep["bounds"]))
    lines.append("PASS" if rep["pass"] else "FAIL")
    return "\n".join(lines)
