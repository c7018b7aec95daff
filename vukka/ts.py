"""`vukka ts ring | vukka ts chain | vukka ts array`: shuttle test structures, composed
through a pipe.

Each command reads the structures written before it (JSON on stdin, if any), adds its
own and passes the list on while its standard output is a pipe; the last one (its output
a terminal or a file, or --run) builds the block of them in a run folder of its own
(vukka/tsflow.py): the block's Verilog (one flat module, as written here), placed and
routed with buffered fan-out and a clock tree, checked (Magic and KLayout DRC, netgen
LVS), its wires extracted per RC corner, timed with OpenSTA at tt, ss and ff
(vukka/tstiming.py), and run gate-level with the SDF of that timing at clocks taken from
it (vukka/gatesim.py). Every structure resets through the block's `rst` (asynchronous,
active high, into the dffr_1 flops).

- ring: one static ring oscillator per drive (the project's inverter, and each static
  buffer closed by an inverter) behind a launch-gate enable (`en`), each followed by an
  on-chip ripple divider of `div` dffr_1 toggle stages (D = !Q through an inv_1), whose
  last stage is the ring's output `div_<ring>`: the pads see f / 2**div. The gate-level
  run counts the ring's edges between two divider edges: it must be 2**div.
- chain: a launch flop (dffr_1 clocked on the clock's fall, through an inv_1, so its Q
  settles in precharge; it toggles every cycle), a launch gate (dlaunch_2, Y = Q & CLK),
  N domino stages (dbuf_2, or with --carry the majority dmaj3_2 with the carry rippling
  through C: A from a second launch flop that holds the previous carry-in, B from the
  carry-in's flop through launch gates of their own (one A and one B gate per four
  stages), so A != B and every stage propagates; or with --compressor the 4:2
  compressor dcmp42_4, each stage's X3 pair the previous sum pair and its other pairs the
  launched value from launch gates of their own (Q and !Q), so S = X3 and the path runs
  X3 -> S1 -> S through both full adders inside every stage),
  the capture latch (dlatch_2, holding through precharge) and an on-chip checker: an
  expected-value flop samples the launched value at the clock's rise, xor2_1 compares it
  with the captured one, and a sticky fail flop (fail_<chain>: set by a mismatch, cleared
  only by rst) gives the tester one pin to watch while it sweeps the clock. The gate-
  level run shows the flag clear at the safe clock and set at the fast one.
- array: an R x C array of an element cell taken from the library (its pins from its
  Verilog model; default the 4:2 compressor dcmp42_4), inputs from launch flops (pins
  <array>_in<k>), each through a buf_8 beside it (a dual-rail input's other rail through
  an inverter and a buf_8) to launch gates in every row, one per group of elements that
  loads it to TS launch_fill of its max_capacitance (vukka/spec.py),
  row and column addresses (<array>_ra<i>, <array>_ca<j>) decoded with nand2/nor2/inv,
  and one shared output per element output (<array>_out<m>): an AND-OR (NAND/NOR tree)
  readout of the addressed element; <array>_ref selects instead a static reference path
  (the first input's launch gate through a static buffer) for every output, so a tester
  can subtract the readout's own delay. The gate-level run reads every element at every
  input combination and the reference and compares with the element's Verilog model.
"""
import functools
import json
import math
import re
import sys

from . import library, model
from .tools import masters
from .tools import VukkaError

RING_DRIVES = ["inv_1", "buf_4", "buf_8", "buf_16"]
ELEMENT = "dcmp42_4"          # the 4:2 compressor: the array element, and a chain option
REFERENCE = "buf_4"
FANOUT_BUF = "buf_8"          # an array input's flop drives the launch gates of every row through it
CARRY_FANOUT = 4              # carry-chain stages that share one A and one B launch gate


# ---- elements: a clocked domino cell of the library ----------------------------------
def element_pins(el):
    """(inputs, outputs) of an element, dual-rail pairs as _h/_l."""
    ins, outs, _ = model.pins(el)
    return ins, outs


def element_pairs(el):
    return model.pairs(el)


def element_truth(el):
    """Evaluate-phase rows {inputs..., outputs...} at every valid code (the Verilog model)."""
    return [r for r in model.truth(el) if r.get("phase") == "eval"]


def element_inst(g, el, name, pins):
    """An instance of an element with pins {element pin: net}, CLK on clk."""
    g.inst(el, name, **pins, CLK="clk")


def element_check(el):
    library.check(el)
    ins, outs, clk = model.pins(el)
    if not (library.is_domino(el) and clk and outs):
        raise ValueError(f"array element {el} is not a clocked domino cell")


def last_stage(s):
    """The instance of a chain's last stage, which drives its output."""
    return f"{s['name']}_s{s['stages'] - 1}"


# ---- the structures (what the pipe carries) ---------------------------------------
def ring(stages, div=4):
    """One ring per drive: enable AND (dlaunch_2, Y = fb & en) then `stages` cells; buffer
    rings end in an inv_1 so that the loop inverts; a divider of `div` stages after it."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError("a ring needs an odd number of stages, at least 3")
    if div < 1:
        raise ValueError("a ring needs at least one divider stage")
    return [{"kind": "ring", "name": f"ring_{d}", "cell": d, "stages": stages, "div": div} for d in RING_DRIVES]


def chain(stages, carry=False, compressor=False):
    if stages < 1:
        raise ValueError("a chain needs at least one stage")
    if carry and compressor:
        raise ValueError("a chain is a carry chain or a compressor chain, not both")
    cell, tag = ("dmaj3_2", "carry") if carry else (ELEMENT, "cmp") if compressor else ("dbuf_2", "chain")
    return [{"kind": "chain", "name": f"{tag}{stages}", "cell": cell, "stages": stages}]


def array(rows, cols, element=None, reference=REFERENCE):
    if rows < 1 or cols < 1:
        raise ValueError("an array needs at least one row and one column")
    element = element or ELEMENT
    element_check(element)
    library.check(reference)
    return [{"kind": "array", "name": f"arr{rows}x{cols}", "cell": element, "rows": rows, "cols": cols,
             "ref": reference}]


# ---- netlist helpers ----------------------------------------------------------------
class Net:
    """Instances and wires of one structure, with small gate builders."""

    def __init__(self, prefix):
        self.p, self.body, self.wires, self.k = prefix, [], [], 0

    def wire(self, name):
        if name not in self.wires:
            self.wires.append(name)
        return name

    def new(self, tag):
        self.k += 1
        return self.wire(f"{self.p}_{tag}{self.k}")

    def inst(self, cell, name, **pins):
        self.body.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")

    def gate(self, cell, out=None, **pins):
        out = out or self.new("n")
        self.inst(cell, f"{self.p}_g{len(self.body)}", **pins, Y=out)
        return out

    def inv(self, a, out=None):
        return self.gate("inv_1", out, A=a)

    def and_(self, xs):
        """AND of active-high nets (an empty list is not allowed)."""
        xs = list(xs)
        for _ in range(len(xs)):        # each level halves the list
            if len(xs) <= 1:
                break
            xs = [self.inv(self.gate("nand2_1", A=xs[i], B=xs[i + 1])) if i + 1 < len(xs) else xs[i]
                  for i in range(0, len(xs), 2)]
        return xs[0]

    def or_of(self, terms, out):
        """out = OR of active-low terms (each !t): a NAND/NOR tree, the polarity tracked;
        the last NAND drives out itself, a last NOR an inverter onto out."""
        level = [(t, True) for t in terms]          # (net, active_low)
        for _ in range(len(level)):                 # each level halves the list
            if len(level) <= 1:
                break
            nxt = []
            for i in range(0, len(level), 2):
                if i + 1 == len(level):
                    nxt.append(level[i])
                    continue
                (a, la), (b, lb) = level[i], level[i + 1]
                if la != lb:
                    b, lb = self.inv(b), la
                o = out if len(level) == 2 and la else None
                nxt.append((self.gate("nand2_1" if la else "nor2_1", o, A=a, B=b), not la))
            level = nxt
        net, low = level[0]
        if net != out:
            if not low:
                raise VukkaError("readout tree ended active-high on an unnamed net")
            self.inv(net, out)
        return out


def _ring_lines(s):
    """The loop net <ring>_osc; the divider's last Q is the output port div_<ring>."""
    n, c = s["name"], s["cell"]
    g = Net(n)
    osc = g.wire(f"{n}_osc")
    g.inst("dlaunch_2", f"{n}_en", CLK="en", Q=osc, Y=g.wire(f"{n}_0"))
    cells = [c] * s["stages"] + ([] if c.startswith("inv") else ["inv_1"])
    for k, m in enumerate(cells):
        out = osc if k == len(cells) - 1 else g.wire(f"{n}_{k + 1}")
        g.inst(m, f"{n}_s{k}", A=f"{n}_{k}", Y=out)
    clkin = osc
    for k in range(s["div"]):
        q = f"div_{n}" if k == s["div"] - 1 else g.wire(f"{n}_q{k}")
        d = g.wire(f"{n}_d{k}")
        g.inst("inv_1", f"{n}_dinv{k}", A=q, Y=d)
        g.inst("dffr_1", f"{n}_div{k}", CLK=clkin, D=d, R="rst", Q=q)
        clkin = q
    return g, ["en", "rst"], [], [f"div_{n}"]


def _chain_lines(s):
    """Launch flop(s), launch gate(s), the stages, the capture latch, the checker."""
    n, cell, N = s["name"], s["cell"], s["stages"]
    g = Net(n)
    clkb, l, ln = g.wire(f"{n}_clkb"), g.wire(f"{n}_l"), g.wire(f"{n}_ln")
    g.inst("inv_1", f"{n}_ckb", A="clk", Y=clkb)
    g.inst("dffr_1", f"{n}_lf", CLK=clkb, D=ln, R="rst", Q=l)        # launch flop, toggles
    g.inst("inv_1", f"{n}_li", A=l, Y=ln)
    g.inst("dlaunch_2", f"{n}_launch", CLK="clk", Q=l, Y=g.wire(f"{n}_0"))
    if cell == "dmaj3_2":
        la = g.wire(f"{n}_la")
        g.inst("dffr_1", f"{n}_laf", CLK=clkb, D=l, R="rst", Q=la)    # the previous carry-in
    for k in range(N):
        out = g.wire(f"{n}_{k + 1}")
        if cell == "dmaj3_2":
            grp = k // CARRY_FANOUT              # A and B launch gates, one pair per group
            a, b = f"{n}_a{grp}", f"{n}_b{grp}"
            if k % CARRY_FANOUT == 0:
                g.inst("dlaunch_2", f"{n}_launch_a{grp}", CLK="clk", Q=la, Y=g.wire(a))
                g.inst("dlaunch_2", f"{n}_launch_b{grp}", CLK="clk", Q=l, Y=g.wire(b))
            g.inst(cell, f"{n}_s{k}", A=a, B=b, C=f"{n}_{k}", CLK="clk", Y=out)
        elif cell == ELEMENT:
            # every input pair carries the launched value d (X3 the previous stage's sum):
            # S = d ^ d ^ d ^ d ^ d = d. One launch gate per rail per stage.
            h, lo_ = g.wire(f"{n}_h{k}"), g.wire(f"{n}_n{k}")
            g.inst("dlaunch_2", f"{n}_launch_h{k}", CLK="clk", Q=l, Y=h)
            g.inst("dlaunch_2", f"{n}_launch_l{k}", CLK="clk", Q=ln, Y=lo_)
            x3 = (f"{n}_{k}", g.wire(f"{n}_{k}n") if k else lo_)     # stage 0: X3_h from the launch gate
            pins = {f"{x}_{r}": (h if r == "h" else lo_) for x in ("X1", "X2", "X4", "CI") for r in "hl"}
            element_inst(g, cell, f"{n}_s{k}", {**pins, "X3_h": x3[0], "X3_l": x3[1], "S_h": out,
                                                 "S_l": g.wire(f"{n}_{k + 1}n"),
                                                 **{f"{y}_{r}": g.new(y.lower()) for y in ("C", "CO") for r in "hl"}})
        else:
            g.inst(cell, f"{n}_s{k}", A=f"{n}_{k}", CLK="clk", Y=out)
    q, e, mm = g.wire(f"{n}_q"), g.wire(f"{n}_e"), g.wire(f"{n}_mm")
    g.inst("dlatch_2", f"{n}_cap", CLK="clk", D=f"{n}_{N}", Q=q)
    g.inst("dffr_1", f"{n}_ef", CLK="clk", D=l, R="rst", Q=e)          # expected value
    g.inst("xor2_1", f"{n}_cmp", A=q, B=e, Y=mm)
    fn, fd, flag = g.wire(f"{n}_fn"), g.wire(f"{n}_fd"), f"fail_{n}"
    g.inst("nor2_1", f"{n}_acc", A=mm, B=flag, Y=fn)
    g.inst("inv_1", f"{n}_fi", A=fn, Y=fd)
    g.inst("dffr_1", f"{n}_ff", CLK="clk", D=fd, R="rst", Q=flag)      # sticky fail flag
    return g, ["clk", "rst"], [], [flag]


def array_io(s):
    """(logical inputs [(name, (rails...))], row bits, column bits, outputs) of an array."""
    ins, outs = element_pins(s["cell"])
    prs = element_pairs(s["cell"])
    logical, seen = [], set()
    for p in ins:
        pair = next(((k, v) for k, v in prs.items() if p in v), None)
        if pair:
            if pair[0] not in seen:
                seen.add(pair[0])
                logical.append((pair[0], pair[1]))
        else:
            logical.append((p, (p,)))
    rb = math.ceil(math.log2(s["rows"])) if s["rows"] > 1 else 0
    cb = math.ceil(math.log2(s["cols"])) if s["cols"] > 1 else 0
    return logical, rb, cb, outs


@functools.lru_cache(maxsize=None)
def _lib():
    """The Liberty of the corner the benches run at (the pin loads the fan-out is sized by)."""
    from . import liberty
    from .spec import TS
    return liberty.parse(liberty.lib_path(TS["corner"]).read_text())


def _pin(cell, pin, attr):
    (c,) = _lib().find("cell", cell)
    (p,) = c.find("pin", pin)
    return float(p.attrs[attr])


def per_launch_gate(el, pins):
    """How many elements one launch gate drives: element input loads up to the fraction
    TS launch_fill of the launch gate's max_capacitance (the rest is the wire's)."""
    from .spec import TS
    load = max(_pin(el, p, "capacitance") for p in pins)
    return max(1, int(TS["launch_fill"] * _pin("dlaunch_2", "Y", "max_capacitance") / load))


def _array_lines(s):
    n, cell, R, C = s["name"], s["cell"], s["rows"], s["cols"]
    logical, rb, cb, outs = array_io(s)
    g = Net(n)
    ports_in = [f"{n}_in{k}" for k in range(len(logical))] + [f"{n}_ra{i}" for i in range(rb)] + \
        [f"{n}_ca{j}" for j in range(cb)] + [f"{n}_ref"]
    ports_out = [f"{n}_out{m}" for m in range(len(outs))]
    clkb = g.wire(f"{n}_clkb")
    g.inst("inv_1", f"{n}_ckb", A="clk", Y=clkb)
    rails = {}                                  # element pin -> the net that drives its launch gates
    for k, (name, pins) in enumerate(logical):
        q = g.wire(f"{n}_q{k}")
        g.inst("dffr_1", f"{n}_lf{k}", CLK=clkb, D=f"{n}_in{k}", R="rst", Q=q)
        # the flop drives a buffer (and the complement's inverter) beside it; the buffers
        # drive the launch gates of every row, across the array
        rails[pins[0]] = g.gate(FANOUT_BUF, g.wire(f"{n}_qb{k}"), A=q)
        if len(pins) == 2:
            rails[pins[1]] = g.gate(FANOUT_BUF, g.wire(f"{n}_qnb{k}"), A=g.inv(q, g.wire(f"{n}_qn{k}")))
    # decode: row lines (also gated by !ref) and column lines
    refn = g.inv(f"{n}_ref", g.wire(f"{n}_refn"))
    lit = {}

    def literal(bus, i, v):
        key = (bus, i, v)
        if key not in lit:
            net = f"{n}_{bus}{i}"
            lit[key] = net if v else g.inv(net, g.wire(f"{n}_{bus}{i}n"))
        return lit[key]
    rsel = [g.and_([literal("ra", i, (r >> i) & 1) for i in range(rb)] + [refn]) for r in range(R)]
    csel = [g.and_([literal("ca", j, (c >> j) & 1) for j in range(cb)]) if cb else None for c in range(C)]
    terms = {m: [] for m in range(len(outs))}
    K = per_launch_gate(cell, list(rails))
    for r in range(R):
        groups = {}                             # (column group, pin) -> its launch gate's net
        for c0 in range(0, C, K):
            for p, q in rails.items():
                tag = f"{r}_{p}" if K >= C else f"{r}_{c0 // K}_{p}"
                groups[c0 // K, p] = g.wire(f"{n}_r{tag}")
                g.inst("dlaunch_2", f"{n}_launch{tag}", CLK="clk", Q=q, Y=groups[c0 // K, p])
        for c in range(C):
            sel = rsel[r] if csel[c] is None else g.and_([rsel[r], csel[c]])
            ys = {o: g.wire(f"{n}_y{r}_{c}_{o}") for o in outs}
            element_inst(g, cell, f"{n}_e{r}_{c}", {**{p: groups[c // K, p] for p in rails}, **ys})
            for m, o in enumerate(outs):
                terms[m].append(g.gate("nand2_1", A=sel, B=ys[o]))
    # the static reference: the first input's launch gate through the reference cell
    first = logical[0][1][0]
    r0, r1 = g.wire(f"{n}_ref0"), g.wire(f"{n}_ref1")
    g.inst("dlaunch_2", f"{n}_launch_ref", CLK="clk", Q=rails[first], Y=r0)
    g.inst(s["ref"], f"{n}_refpath", A=r0, Y=r1)
    ref_t = g.gate("nand2_1", A=f"{n}_ref", B=r1)
    for m in range(len(outs)):
        g.or_of(terms[m] + [ref_t], ports_out[m])
    return g, ["clk", "rst"] + ports_in, [], ports_out


LINES = {"ring": _ring_lines, "chain": _chain_lines, "array": _array_lines}
SUPPLY_NET = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}


def _power(cell):
    """The supply connections of an instance (a dual-rail cell has no body pins)."""
    return ", ".join(f".{p}({SUPPLY_NET[p]})" for d, p in model.ports(cell) if d == "inout")


def parts(structs):
    return [LINES[s["kind"]](s) for s in structs]


def verilog(structs, top="ts_block", power=False):
    """One flat module; the netlist stays as written (no assigns, no buffers). With
    power, every instance's supply pins are tied (the cell models need them)."""
    ins, outs, wires, body = [], [], [], []
    for g, i, _, o in parts(structs):
        ins += [p for p in i if p not in ins]
        outs += o
        wires += g.wires
        body += g.body
    if power:
        body = ["  supply1 VPWR;", "  supply0 VGND;"] + [ln.replace("));", f"), {_power(ln.split()[0])});")
                                                          for ln in body]
    lines = [f"module {top} ({', '.join(ins + outs)});", f"  input {', '.join(ins)};",
             f"  output {', '.join(outs)};"]
    for k in range(0, len(wires), 16):
        lines.append(f"  wire {', '.join(wires[k:k + 16])};")
    return "\n".join(lines + body + ["endmodule", ""])


def ports(structs):
    """(inputs, outputs) of the block."""
    ins, outs = [], []
    for g, i, _, o in parts(structs):
        ins += [p for p in i if p not in ins]
        outs += o
    return ins, outs


def cells_of(structs):
    return masters(verilog(structs))


# ---- the pipe -----------------------------------------------------------------------
def _builds_here(stream=None):
    """The last step builds: its standard output is a terminal, a file or /dev/null, not a
    pipe or socket that feeds another step."""
    import os
    import stat
    try:
        mode = os.fstat((stream or sys.stdout).fileno()).st_mode
    except (OSError, ValueError):
        return True
    return not (stat.S_ISFIFO(mode) or stat.S_ISSOCK(mode))


def label(structs):
    """A run's name from its structures: chain32_arr8x8_ring11d4."""
    out = []
    for s in structs:
        if s["kind"] == "ring":
            tag = f"ring{s['stages']}d{s['div']}"
        elif s["kind"] == "array":
            tag = s["name"] + ("" if s["cell"] == ELEMENT else f"_{s['cell']}")
        else:
            tag = s["name"]
        if tag not in out:
            out.append(tag)
    return "_".join(out)


def main(args, new):
    """Pipe step: read the earlier structures, add `new`, pass on or build."""
    structs = []
    if not sys.stdin.isatty():
        text = sys.stdin.read().strip()
        if text:
            try:
                structs = json.loads(text)
            except json.JSONDecodeError:
                raise VukkaError("ts: the input is not the JSON an earlier `vukka ts` step writes") from None
    structs += new
    names = [s["name"] for s in structs]
    if len(set(names)) != len(names):
        raise VukkaError(f"ts: two structures share a name ({', '.join(sorted({n for n in names if names.count(n) > 1}))})")
    if not (args.run or _builds_here()):
        print(json.dumps(structs))
        return 0
    from . import tsflow
    for c in cells_of(structs):
        library.check(c)
    res = tsflow.build(structs, out=args.out)
    print("\n".join(tsflow.lines(res)))
    return 0 if res["ok"] else 1
