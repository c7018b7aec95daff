"""Run a cell's Verilog model (cells/X.v) in Icarus and read back its outputs.

The model is the reference a SPICE bench is checked against: `truth(cell)` simulates it
over every input combination, so there is no second, hand-typed truth table.

A run is a list of steps. Each step is a dict {pin: 0/1/"x"} applied at the start of the
step (pins not named keep their value; every input starts at 0), or a list of such dicts
applied one after another (a staggered phase); the outputs are sampled at the end of each
step. Outputs come back as 0, 1, "x" or "z".
"""
import copy
import itertools
import json
import re
import shutil
import tempfile

from . import library
from .tools import CELLS, VukkaError, run, tool, workdir

SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
CLOCK = "CLK"
PERIOD = 10.0  # ns per step: far beyond the model's specify delays, so outputs have settled
STAGGER = 1.0  # ns between the changes of a staggered step


def source(cell):
    library.check(cell)
    p = CELLS / f"{cell}.v"
    if not p.exists():
        raise VukkaError(f"cell '{cell}' has no Verilog model cells/{cell}.v")
    return p


def ports(cell):
    """[(direction, name)] in header order, supplies included (ANSI header of cells/X.v)."""
    text = re.sub(r"//.*", "", source(cell).read_text())
    m = re.search(rf"\bmodule\s+{cell}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise VukkaError(f"cells/{cell}.v: no ANSI header for module {cell}")
    out, d = [], None
    for item in m.group(1).split(","):
        w = item.split()
        if w and w[0] in ("input", "output", "inout"):
            d = w[0]
        if not w or d is None:
            raise VukkaError(f"cells/{cell}.v: cannot read port '{item.strip()}'")
        out.append((d, w[-1]))
    return out


def pins(cell):
    """(inputs, outputs, clock or None); supplies left out, the clock not among inputs."""
    ps = ports(cell)
    ins = [n for d, n in ps if d == "input"]
    outs = [n for d, n in ps if d == "output"]
    clk = CLOCK if CLOCK in ins else None
    return [n for n in ins if n != clk], outs, clk


def _bit(v):
    if v in (0, 1, "x", "z"):
        return f"1'b{v}"
    raise VukkaError(f"pin value {v!r}: use 0, 1, 'x' or 'z'")


def _bench(cell, steps):
    ps = ports(cell)
    ins, outs, clk = pins(cell)
    drive = ins + ([clk] if clk else [])
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"    reg {n} = 1'b0;" for n in drive]
    L += [f"    wire {n};" for n in outs]
    L += [f"    {'supply1' if SUPPLIES[n] else 'supply0'} {n};" for d, n in ps if d == "inout"]
    L += [f"    {cell} dut ({', '.join(f'.{n}({n})' for _, n in ps)});", "    initial begin"]
    for step in steps:
        subs = [step] if isinstance(step, dict) else list(step)
        for i, sub in enumerate(subs):
            if i:
                L.append(f"        #{STAGGER};")
            for n, v in sub.items():
                if n not in drive:
                    raise VukkaError(f"{cell}: '{n}' is not an input (inputs: {drive})")
                L.append(f"        {n} = {_bit(v)};")
        rest = PERIOD - STAGGER * (len(subs) - 1)
        if rest <= 0:
            raise VukkaError(f"a staggered step holds more changes than fit in {PERIOD} ns")
        L.append(f"        #{rest};")
        L.append(f'        $display("S{" %b" * len(outs)}"{"".join(", " + n for n in outs)});')
    L += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(L), outs


_RUNS = {}


def evaluate(cell, steps):
    """Simulate cells/<cell>.v over `steps`; one dict {output: value} per step. A run is
    kept for the process: the same steps on the same model text are not run again."""
    steps = list(steps)
    tool("iverilog"), tool("vvp")           # a missing simulator is an error, cached or not
    key = (cell, source(cell).read_text(), json.dumps(steps, sort_keys=True))
    if key not in _RUNS:
        _RUNS[key] = _evaluate(cell, steps)
    return copy.deepcopy(_RUNS[key])


def _evaluate(cell, steps):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    tb, outs = _bench(cell, steps)
    d = tempfile.mkdtemp(dir=workdir("model"), prefix=f"{cell}.")  # parallel runs never collide
    try:
        with open(f"{d}/tb.v", "w") as f:
            f.write(tb)
        r = run([iverilog, "-g2012", "-gspecify", "-o", f"{d}/tb.vvp", f"{d}/tb.v",
                 str(source(cell))], cwd=d)
        if not r.returncode:
            r2 = run([vvp, "-n", f"{d}/tb.vvp"], cwd=d)
    except BaseException:            # interrupted or hung: the bench folder goes
        shutil.rmtree(d, ignore_errors=True)
        raise
    if r.returncode:
        raise VukkaError(f"iverilog failed on cells/{cell}.v (bench kept in {d}): {r.stdout.strip()}")
    r = r2
    lines = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("S")]
    if r.returncode or len(lines) != len(steps):
        raise VukkaError(f"vvp failed on {cell} (bench kept in {d}): {r.stdout.strip()}")
    shutil.rmtree(d)
    conv = {"0": 0, "1": 1}
    return [{n: conv.get(v, v.lower()) for n, v in zip(outs, l)} for l in lines]


def pairs(cell):
    """Dual-rail inputs: {name: (X_h, X_l)} for every X with both rails among the inputs."""
    ins = pins(cell)[0]
    return {n[:-2]: (n, n[:-2] + "_l") for n in ins if n.endswith("_h") and n[:-2] + "_l" in ins}


def output_pairs(cell):
    """Dual-rail outputs: [(Y_h, Y_l)]."""
    outs = pins(cell)[1]
    return [(n, n[:-2] + "_l") for n in outs if n.endswith("_h") and n[:-2] + "_l" in outs]


def _codes(cell):
    """Every input combination; for dual-rail inputs only the valid codes (one rail high)."""
    ins = pins(cell)[0]
    prs = pairs(cell)
    combos = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    return [c for c in combos if all(c[h] + c[l] == 1 for h, l in prs.values())]


def truth(cell):
    """Every input combination, as simulated by the model.

    Static cells: one row per combination, {inputs..., outputs...}.
    Domino cells: per combination a "pre" row (CLK 0, inputs low) then an "eval" row
    (CLK 1, inputs applied), {inputs..., CLK, phase, outputs...}, each sampled at the end
    of its phase."""
    ins, outs, clk = pins(cell)
    combos = _codes(cell)
    if clk is None:
        return [{**c, **o} for c, o in zip(combos, evaluate(cell, combos))]
    low = {n: 0 for n in ins}
    # Inputs drop before the clock (footless cells must see them low through precharge);
    # in evaluate the clock rises first, then the inputs: the data arc, as in a domino chain.
    steps = []
    for c in combos:
        steps += [[{**low}, {clk: 0}], [{clk: 1}, c]]
    res = evaluate(cell, steps)
    rows = []
    for i, c in enumerate(combos):
        rows.append({**low, clk: 0, "phase": "pre", **res[2 * i]})
        rows.append({**c, clk: 1, "phase": "eval", **res[2 * i + 1]})
    return rows


def paths(cell, out=None):
    """Minimal input sets that make output `out` (default: the first) 1 (for a domino
    cell: each a pull-down path), found from the model's truth table."""
    ins, outs, clk = pins(cell)
    y = out or outs[0]
    if pairs(cell) and clk:
        # partial codes (at most one rail of a pair high): a path needs no other rail
        prs = pairs(cell)
        single = [n for n in ins if not any(n in p for p in prs.values())]
        codes = [dict.fromkeys(ins, 0)]
        for n in single + list(prs):
            choices = [(n,)] if n in single else [prs[n][:1], prs[n][1:]]
            codes += [{**c, m: 1} for c in codes for ch in choices for m in ch]
        low = dict.fromkeys(ins, 0)
        res = evaluate(cell, [s for c in codes for s in ([low, {clk: 0}], [{clk: 1}, c])])
        ons = [frozenset(n for n in ins if c[n]) for c, r in zip(codes, res[1::2]) if r[y] == 1]
    else:
        rows = [r for r in truth(cell) if r.get("phase", "eval") == "eval" and r[y] == 1]
        ons = [frozenset(n for n in ins if r[n]) for r in rows]
    return [s for s in set(ons) if not any(o < s for o in ons)]


def sensitize(cell, a, out=None):
    """Levels of the other inputs under which output `out` (default: the first) follows
    input a (the model's truth table; the fewest other inputs high). For a dual-rail
    cell a's partner rail stays low: a arrives last, into a partial code that the model
    is run on too (the output must still be low there)."""
    ins, outs, clk = pins(cell)
    rows = [r for r in truth(cell) if r.get("phase", "eval") == "eval"]
    y = out or outs[0]
    if pairs(cell):
        cands = sorted({tuple(r[n] for n in ins) for r in rows if r[a] == 1 and r[y] == 1},
                       key=lambda k: (sum(k), k))
        low = {n: 0 for n in ins}
        steps = []
        for k in cands:
            steps += [[low, {clk: 0}], [{clk: 1}, {**dict(zip(ins, k)), a: 0}]]
        res = evaluate(cell, steps) if steps else []
        for i, k in enumerate(cands):
            if res[2 * i + 1][y] == 0:
                return {n: v for n, v in zip(ins, k) if n != a}
        raise VukkaError(f"{cell}: input {a} does not control {y}")
    best = None
    for r0 in rows:
        if r0[a] != 0:
            continue
        r1 = next(r for r in rows if r[a] == 1 and all(r[n] == r0[n] for n in ins if n != a))
        if r0[y] != r1[y] and r0[y] in (0, 1) and r1[y] in (0, 1):
            cand = {n: r0[n] for n in ins if n != a}
            if best is None or sum(cand.values()) < sum(best.values()):
                best = cand
    if best is None:
        raise VukkaError(f"{cell}: input {a} does not control the output")
    return best


def sides(cell, a):
    """Every level of the other inputs under which input a, rising last, raises some
    outputs of a domino cell: [(side {input: level}, {outputs raised})], the outputs low
    before a rises and high after (the model, in evaluate). For a dual-rail cell a's
    partner rail stays low: a arrives into a partial code."""
    ins, outs, clk = pins(cell)
    rows = [r for r in truth(cell) if r.get("phase") == "eval"]
    low = {n: 0 for n in ins}
    after = [r for r in rows if r[a] == 1]
    steps = []
    for r in after:
        steps += [[low, {clk: 0}], [{clk: 1}, {**{n: r[n] for n in ins}, a: 0}]]
    before = evaluate(cell, steps)[1::2] if steps else []
    out = []
    for r, b in zip(after, before):
        up = {o for o in outs if b[o] == 0 and r[o] == 1}
        if up:
            out.append(({n: r[n] for n in ins if n != a}, up))
    return out


# ---- the cell script's declaration (library.declaration) held against the model ------
def value(expr, levels):
    """The declared expression's value (0/1) with the pins at `levels` {name: 0/1}; an
    expression naming anything else is an error."""
    code = compile(expr, "<FUNCTION>", "eval")
    unknown = sorted(set(code.co_names) - set(levels))
    if unknown:
        raise VukkaError(f"FUNCTION expression {expr!r} names {', '.join(unknown)}, not a pin "
                         f"(pins: {', '.join(sorted(levels))})")
    return int(bool(eval(code, {"__builtins__": {}}, dict(levels))))


def declared_outputs(cell, decl=None):
    """{output: (expression, polarity)} of the declaration: a key naming a rail pair Y of
    a dual-rail cell gives Y_h the expression and Y_l its complement (polarity 0)."""
    d = decl or library.declaration(cell)
    outs = pins(cell)[1]
    got = {}
    for k, e in d["function"].items():
        if k in outs:
            got.setdefault(k, []).append((e, 1))
        elif d["kind"] == "dual-rail domino" and k + "_h" in outs and k + "_l" in outs:
            got.setdefault(k + "_h", []).append((e, 1))
            got.setdefault(k + "_l", []).append((e, 0))
        else:
            raise VukkaError(f"cells/{cell}.py: FUNCTION names {k!r}, not an output "
                             f"{'or rail pair ' if d['kind'] == 'dual-rail domino' else ''}of the cell (outputs: {outs})")
    twice = sorted(o for o, v in got.items() if len(v) > 1)
    missing = [o for o in outs if o not in got]
    if twice or missing:
        raise VukkaError(f"cells/{cell}.py: FUNCTION " + (f"states {', '.join(twice)} twice" if twice else
                                                          f"leaves out {', '.join(missing)}"))
    return {o: v[0] for o, v in got.items()}


def _expect(outs_decl, levels):
    return {o: (value(e, levels) if pol else 1 - value(e, levels)) for o, (e, pol) in outs_decl.items()}


def _pair_levels(cell, row):
    """Levels of a row's inputs, with each dual-rail pair A also named by its high rail."""
    lv = {n: row[n] for n in pins(cell)[0]}
    lv.update({p: row[h] for p, (h, l) in pairs(cell).items()})
    return lv


def check_declaration(cell, decl=None):
    """Where the cell script's declaration (KIND, FUNCTION, FOOTED, CLEAR) disagrees with
    its Verilog model, over the full truth table: [] when it agrees. `decl` replaces the
    script's (a planted declaration in a test)."""
    d = decl or library.declaration(cell)
    k = d["kind"]
    ins, outs, clk = pins(cell)
    bad = []
    # the pins a kind has
    if k == "physical":
        if ins or outs or clk:
            bad.append(f"a physical cell has no logic pins (model: inputs {ins + ([clk] if clk else [])}, outputs {outs})")
    elif not outs:
        bad.append(f"a {k} cell has outputs (the model has none)")
    if k in library.DOMINO_KINDS + ("latch", "flop") and clk is None:
        bad.append(f"a {k} cell has a clock pin {CLOCK} (the model has none)")
    prs, oprs = pairs(cell), output_pairs(cell)
    if k == "dual-rail domino":
        single = [n for n in ins if not any(n in p for p in prs.values())]
        lone = [o for o in outs if not any(o in p for p in oprs)]
        if single or lone:
            bad.append(f"a dual-rail cell's inputs and outputs are rail pairs (not: {', '.join(single + lone)})")
    elif prs or oprs:
        bad.append(f"a {k} cell has no rail pairs (the model has {', '.join(list(prs) + [h[:-2] for h, _ in oprs])})")
    if k == "latch" and (ins != ["D"] or outs != ["Q"]):
        bad.append(f"a latch has pins D and Q besides CLK (model: {ins}, {outs})")
    if k == "flop" and (outs != ["Q"] or "D" not in ins or set(ins) - {"D", d["clear"]}):
        bad.append(f"a flop has pins D, Q{' and its CLEAR ' + d['clear'] if d['clear'] else ''} besides CLK "
                   f"(model: {ins}, {outs})")
    if bad:
        return bad
    try:
        decl_outs = declared_outputs(cell, d)
    except VukkaError as e:
        return [str(e)]

    def compare(what, got, want):
        if got != want:
            bad.append(f"{what}: model {got}, declared {want}")
    try:
        _check_function(cell, d, decl, decl_outs, compare, bad)
    except VukkaError as e:      # an expression naming what is not a pin
        bad.append(str(e))
    return bad


def _check_function(cell, d, decl, decl_outs, compare, bad):
    k = d["kind"]
    ins, outs, clk = pins(cell)
    if k == "static":
        names = ins + ([clk] if clk else [])
        combos = [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]
        for c, got in zip(combos, evaluate(cell, combos)):
            compare(f"inputs {c}", got, _expect(decl_outs, c))
    elif k in library.DOMINO_KINDS:
        for row in truth(cell):
            got = {o: row[o] for o in outs}
            if row["phase"] == "pre":
                compare("precharge", got, dict.fromkeys(outs, 0))
            else:
                compare(f"evaluate {dict((n, row[n]) for n in ins)}", got, _expect(decl_outs, _pair_levels(cell, row)))
        # footed: every input high in precharge leaves the outputs low; footless: an input
        # high in precharge is not allowed (the model gives x)
        pre = evaluate(cell, [{clk: 0}, dict.fromkeys(ins, 1)])[-1]
        footed = library.is_footed(cell) if decl is None else (k == "footed domino" or bool(d["footed"]))
        if footed and any(v != 0 for v in pre.values()):
            bad.append(f"declared footed, but with every input high in precharge the model gives {pre}")
        if not footed and all(v == 0 for v in pre.values()):
            bad.append(f"declared footless, but the model holds every output low with every input high in "
                       f"precharge (a footed cell's behaviour)")
    elif k == "latch":
        (o, (e, pol)), = decl_outs.items()
        for dv in (0, 1):
            want = {o: value(e, {"D": dv}) if pol else 1 - value(e, {"D": dv})}
            flip = {o: value(e, {"D": 1 - dv}) if pol else 1 - value(e, {"D": 1 - dv})}
            res = evaluate(cell, [{clk: 1, "D": dv}, {clk: 0}, {"D": 1 - dv}, {clk: 1}])
            compare(f"D {dv} while CLK is high", res[0], want)
            compare(f"CLK low, then D {1 - dv}: held", res[2], want)
            compare(f"CLK high again with D {1 - dv}: transparent", res[3], flip)
    elif k == "flop":
        (o, (e, pol)), = decl_outs.items()
        clr = d["clear"]
        others = {clr: 0} if clr else {}
        for dv in (0, 1):
            lv = {"D": dv, **others}
            want = {o: value(e, lv) if pol else 1 - value(e, lv)}
            start = {o: 1 - want[o]}
            steps = [{clk: 0, "D": 1 - dv, **others}, {clk: 1}, {clk: 0, "D": dv}, {clk: 1}, {"D": 1 - dv}, {clk: 0}]
            res = evaluate(cell, steps)
            compare(f"CLK rise with D {1 - dv}", res[1], start)
            compare(f"CLK rise with D {dv}", res[3], want)
            compare(f"D {1 - dv} with CLK still high: not transparent", res[4], want)
            compare("CLK fall: held", res[5], want)
        if clr:
            res = evaluate(cell, [{clk: 0, "D": 1, clr: 0}, {clk: 1}, {clk: 0}, {clr: 1}, {clk: 1}, {clk: 0, clr: 0}])
            if res[2] != {o: 1}:
                bad.append(f"the flop does not take D 1 at a CLK rise (model: {res[2]})")
            compare(f"{clr} high with CLK low: cleared at once", res[3], {o: 0})
            compare(f"CLK rise with {clr} high: stays cleared", res[4], {o: 0})
    elif k == "physical":
        if d["function"]:
            bad.append(f"a physical cell declares no function (declared {d['function']})")
