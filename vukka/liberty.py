"""Liberty text from the characterisation data (vukka/characterize.py) and the merge of
the per-cell, per-corner groups into one library per corner.

Units, thresholds and limits from the one table (vukka/spec.py LIBERTY), the kit's
sky130_fd_sc_hd values: ns, pF, V, mA, kohm, nW;
delays at 50 % of input and output, slews 20-80 % (slew_derate_from_library 1).
Energies in internal_power tables are pJ (pF x V^2).

Domino cells (timing groups on the output, and checks on the inputs against CLK):
- data arc: input -> Y, combinational_rise, positive_unate (CLK high, Y rises);
- evaluate: CLK -> Y, rising_edge (inputs high before CLK rises); footed cells only:
  a footless cell's input may not be high in precharge, so the arc does not exist;
- precharge: CLK -> Y, falling_edge (Y falls);
- setup_falling, rise_constraint: an input's rise must come before CLK falls by the
  data delay at the smallest load plus the first half of the CLK fall ramp (Y has
  crossed 50 % before precharge begins); derived from the data arc, not bisected;
- hold_falling, fall_constraint 0: inputs stay high through evaluate (fall only after
  CLK falls), which keeps them monotonic within the phase;
- footless only: hold_rising, rise_constraint 0 (an input may rise only after CLK
  rises) and setup_falling, fall_constraint 0 (it falls before CLK falls): the input
  is low throughout precharge;
- min_pulse_width on CLK: high >= evaluate (or data) delay + rise transition, low >=
  precharge delay + fall transition, both at the middle slew and the smallest load; low
  also >= the whole precharge at the output's max_capacitance (vukka/precharge.py) with
  its guard band.
- max_capacitance of a domino output: the table's rule or, where less, the largest load
  its precharge brings below 10 % VDD within the clock's low phase at the slow corner.
Domino cells are dont_use: synthesis may not map plain logic onto them; their function
(inputs AND CLK) is Y at the end of each phase.
"""
import itertools
import math

from . import characterize as ch, model, spice
from .spec import LIBERTY, MARGIN
from .tools import VukkaError, atomic_write_all, ROOT

LIBNAME = "vukka"


def _f(x, nd):
    s = f"{x:.{nd}f}"
    return "0." + "0" * nd if s.lstrip("-").strip("0.") == "" else s


def ft(x):   # ns
    return _f(x, 4)


def fc(x):   # pF, pJ
    return _f(x, 6)


def fi(x):   # index values
    return _f(x, 7)


def _table(name, tmpl, rows, xs=None, ys=None, fmt=ft, ind=4):
    p = "    " * ind
    out = [f'{p}{name} ("{tmpl}") {{']
    if xs is not None:
        out.append(f'{p}    index_1 ("{", ".join(fi(x) for x in xs)}");')
    if ys is not None:
        out.append(f'{p}    index_2 ("{", ".join(fi(y) for y in ys)}");')
    if rows and isinstance(rows[0], list):
        vals = [", ".join(fmt(v) for v in r) for r in rows]
        out.append(f'{p}    values ("' + ('", \\\n' + p + '            "').join(vals) + '");')
    else:
        out.append(f'{p}    values ("{", ".join(fmt(v) for v in rows)}");')
    out.append(f"{p}}}")
    return out


# ---- functions ------------------------------------------------------------------
def sop(ins, ones):
    """Sum of prime implicants (greedy cover) of the minterms `ones` (tuples of 0/1)."""
    allm = set(itertools.product((0, 1), repeat=len(ins)))
    if not ones:
        return "0"
    if set(ones) == allm:
        return "1"
    terms = {tuple(m) for m in ones}
    primes = set()
    for _ in range(len(ins) + 1):       # each round joins terms by one more '-': len(ins) at most
        if not terms:
            break
        nxt, used = set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            d = [k for k in range(len(a)) if a[k] != b[k]]
            if len(d) == 1 and "-" not in (a[d[0]], b[d[0]]):
                nxt.add(a[:d[0]] + ("-",) + a[d[0] + 1:])
                used |= {a, b}
        primes |= terms - used
        terms = nxt
    if terms:
        raise VukkaError(f"prime implicants of {ins}: terms left after {len(ins) + 1} rounds")
    cover, left = [], set(ones)

    def covers(p, m):
        return all(x == "-" or x == y for x, y in zip(p, m))
    for p in sorted(primes, key=lambda p: (-sum(x == "-" for x in p), str(p))):
        if any(covers(p, m) for m in left):
            cover.append(p)
            left = {m for m in left if not covers(p, m)}
    cover.sort(key=lambda p: [x == "-" for x in p])
    lits = ["&".join((n if v == 1 else "!" + n) for n, v in zip(ins, p) if v != "-") for p in cover]
    return "|".join(f"({t})" if "&" in t and len(lits) > 1 else t for t in lits)


def function(cell, out):
    ins, outs, clk = ch.pins(cell)
    if clk and ch.library.is_domino(cell):
        # a domino output is monotone: its prime implicants are its pull-down paths (and
        # for a dual-rail cell the valid codes alone would hide the monotone form)
        ps = sorted(sorted(p) for p in ch.model.paths(cell, out))
        f = "|".join(f"({'&'.join(p)})" if len(p) > 1 and len(ps) > 1 else "&".join(p) for p in ps)
        return f"({f})&{clk}"
    rows = ch.truth_eval(cell)
    f = sop(ins, [tuple(r[n] for n in ins) for r in rows if r[out] == 1])
    if clk:
        return f"({f})&{clk}" if f not in ("0", "1") else (clk if f == "1" else "0")
    return f


# ---- the library header --------------------------------------------------------
def thresholds(lib=LIBERTY):
    """The header's threshold attributes (percent of VDD), in the order it writes them."""
    d, lo, hi = lib["delay_pct"], lib["slew_lower_pct"], lib["slew_upper_pct"]
    return {"input_threshold_pct_rise": d, "input_threshold_pct_fall": d,
            "output_threshold_pct_rise": d, "output_threshold_pct_fall": d,
            "slew_lower_threshold_pct_rise": lo, "slew_lower_threshold_pct_fall": lo,
            "slew_upper_threshold_pct_rise": hi, "slew_upper_threshold_pct_fall": hi}


def header(corner):
    section, vdd, temp = spice.corner(corner)
    name = ch.corner_name(corner)
    s7 = ", ".join(str(k) for k in range(1, 8))
    L = LIBERTY
    cu = L["capacitive_load_unit"]
    return "\n".join([
        f'library ("{LIBNAME}__{name}") {{',
        "    /* Vukka footed-domino cell library for SKY130; generated by vukka lib (do not edit) */",
        '    technology ("cmos");',
        '    delay_model : "table_lookup";']
        + [f'    {k} : "{v}";' for k, v in L["units"].items()]
        + [f'    capacitive_load_unit ({cu[0]}, "{cu[1]}");']
        + [f"    {k} : {v};" for k, v in thresholds().items()]
        + [f"    slew_derate_from_library : {L['slew_derate']};",
        f"    nom_process : {L['process']};",
        f"    nom_voltage : {vdd:.2f};",
        f"    nom_temperature : {temp:.1f};",
        f'    operating_conditions ("{name}") {{',
        f"        process : {L['process']};",
        f"        voltage : {vdd:.2f};",
        f"        temperature : {temp:.1f};",
        "    }",
        f'    default_operating_conditions : "{name}";',
        f"    default_max_transition : {ch.MAX_TRANSITION};",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_inout_pin_cap : 0;",
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        f'    voltage_map ("VPWR", {vdd:.2f});',
        f'    voltage_map ("VPB", {vdd:.2f});',
        '    voltage_map ("VGND", 0);',
        '    voltage_map ("VNB", 0);',
        '    lu_table_template ("del_7_7") {',
        '        variable_1 : input_net_transition;',
        '        variable_2 : total_output_net_capacitance;',
        f'        index_1 ("{s7}");',
        f'        index_2 ("{s7}");',
        "    }",
        '    lu_table_template ("constraint_7_7") {',
        '        variable_1 : related_pin_transition;',
        '        variable_2 : constrained_pin_transition;',
        f'        index_1 ("{s7}");',
        f'        index_2 ("{s7}");',
        "    }",
        '    power_lut_template ("power_outputs_7_7") {',
        '        variable_1 : input_transition_time;',
        '        variable_2 : total_output_net_capacitance;',
        f'        index_1 ("{s7}");',
        f'        index_2 ("{s7}");',
        "    }",
        '    power_lut_template ("power_inputs_7") {',
        '        variable_1 : input_transition_time;',
        f'        index_1 ("{s7}");',
        "    }",
        ""])


# ---- one cell at one corner ------------------------------------------------------
PG = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
      "VPB": ("nwell", None), "VNB": ("pwell", None)}


def _pg(sups):
    out = []
    for n in sorted(sups):
        typ, bias = PG[n]
        out += [f'        pg_pin ("{n}") {{', f'            pg_type : {typ};', f'            voltage_name : "{n}";']
        if bias and bias in sups:
            out.append(f'            related_bias_pin : "{bias}";')
        if typ in ("nwell", "pwell"):
            out.append("            physical_connection : device_layer;")
        out.append("        }")
    return out


def _related(sups):
    return ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";'] \
        if {"VPWR", "VGND"} <= set(sups) else []


def _point(tab):
    """A table's value at the middle slew and the smallest load: a clock phase must let
    the cell's own nodes switch (the output's load is the next cell's business)."""
    return tab[3][0]


def cell_group(data, corner):
    """The cell (...) group of one cell at one corner."""
    cell, kind = data["cell"], data["kind"]
    if corner not in data["corners"]:
        raise VukkaError(f"cell {cell} has no data for corner {corner}")
    r = data["corners"][corner]
    xs, ys = data["slews"], data["loads"]
    area = data["width"] * data["height"]
    sups = data["supplies"]
    L = [f'    cell ("{cell}") {{', f"        area : {area:.4f};",
         f"        cell_leakage_power : {_f(r['leakage_nW'], 4)};"]
    if kind == "domino" or kind == "physical":
        L.append("        dont_use : true;")
    if kind == "physical":
        L.append("        dont_touch : true;")
        # physical-only: what the cell is for (OpenSTA and Yosys read it, ignoring the flag)
        flag = {"tap": "is_tap_cell", "fill": "is_filler_cell", "decap": "is_decap_cell"}
        for pre, attr in flag.items():
            if cell.startswith(pre):
                L.append(f"        {attr} : true;")
    L += _pg(sups)
    arcs = r["arcs"]
    clk = data["clock"]
    launch = model.pins(cell)[2] if kind == "static" else None
    if launch:
        arcs = _launch_arcs(arcs, launch)
    for p in data["inputs"] + ([clk] if clk else []):
        cap = r["cap"].get(p, {})
        cr, cf = cap.get("rise", 0.0), cap.get("fall", 0.0)
        L += [f'        pin ("{p}") {{', "            direction : input;"]
        if p == clk:
            L.append("            clock : true;")
        L += [f"            capacitance : {fc((cr + cf) / 2)};", f"            rise_capacitance : {fc(cr)};",
              f"            fall_capacitance : {fc(cf)};", f"            max_transition : {ch.MAX_TRANSITION};"]
        L += _related(sups)
        if p == clk and kind == "flop":
            L += _clk_power(r, xs)
        elif p == clk and kind == "latch":
            op = [a for a in arcs if a["kind"] == "open"]
            L.append(f"            min_pulse_width_high : {ft(max(_point(a['delay']) + _point(a['transition']) for a in op))};")
            L += _clk_power(r, xs)
        elif p == clk:
            ev = [a for a in arcs if a["kind"] == "evaluate"] or [a for a in arcs if a["kind"] == "data"]
            pre = [a for a in arcs if a["kind"] == "precharge"]
            width = lambda group: max(_point(a["delay"]) + _point(a["transition"]) for a in group)
            # low: the precharge at the largest load with its margin (vukka/precharge.py),
            # rounded up to the digits written
            low = width(pre)
            if r.get("precharge_ns") is not None:
                low = max(low, math.ceil(r["precharge_ns"] * (1 + MARGIN["precharge_mpw_margin"]) * 1e4) / 1e4)
            L += [f"            min_pulse_width_high : {ft(width(ev))};",
                  f"            min_pulse_width_low : {ft(low)};"]
            L += _clk_power(r, xs)
        elif clk and kind == "latch":
            L += _latch_checks(data, r, p)
        elif clk and kind == "flop":
            L += _flop_checks(data, r, p)
        elif clk:
            L += _checks(data, r, p)
        L.append("        }")
    if kind == "flop":
        L += ['        ff ("IQ", "IQN") {', f'            next_state : "{data["inputs"][0]}";',
              f'            clocked_on : "{clk}";', '            clear : "R";', "        }"]
    if kind == "latch":
        L += ['        latch ("IQ", "IQN") {', f'            enable : "{clk}";',
              f'            data_in : "{data["inputs"][0]}";', "        }"]
    for o in data["outputs"]:
        L += [f'        pin ("{o}") {{', "            direction : output;",
              f'            function : "{"IQ" if kind in ("latch", "flop") else function(cell, o)}";']
        if data["inputs"]:
            L.append(f"            max_capacitance : {fi(ys[-1])};")
        L += _related(sups)
        mine = [a for a in arcs if a["to"] == o]
        by_pin = {}
        for a in mine:
            by_pin.setdefault(a["frm"], []).append(a)
        for frm in sorted(by_pin):
            L += ["            internal_power () {", f'                related_pin : "{frm}";']
            for a in sorted(by_pin[frm], key=lambda a: a["out_edge"]):
                L += _table(f"{a['out_edge']}_power", "power_outputs_7_7", a["energy"], xs, ys, fc)
            L.append("            }")
        for group in _timing_groups(mine):
            L += ["            timing () {", f'                related_pin : "{group[0]["frm"]}";']
            kinds = {a["kind"] for a in group}
            k = kinds.pop()
            ttype = {"comb": "combinational", "data": "combinational_rise", "open": "rising_edge",
                     "evaluate": "rising_edge", "precharge": "falling_edge", "edge": "rising_edge",
                     "clear": "clear"}[k]
            L.append(f"                timing_type : {ttype};")
            if k in ("comb", "data", "clear"):
                L.append(f"                timing_sense : {group[0]['sense']};")
            for a in sorted(group, key=lambda a: a["out_edge"]):
                e = a["out_edge"]
                L += _table(f"cell_{e}", "del_7_7", a["delay"], xs, ys)
                L += _table(f"{e}_transition", "del_7_7", a["transition"], xs, ys)
            L.append("            }")
        L.append("        }")
    L += ["    }", ""]
    return "\n".join(L)


def _launch_arcs(arcs, clk):
    """A static cell with a clock (the launch gate, Y = Q & CLK) launches its output at
    the clock's edges: its clock arcs are rising_edge (Y rises as CLK rises) and
    falling_edge (Y falls as CLK falls), not combinational, so that the clock ends at its
    CLK pin as at a domino cell's: a combinational arc would carry the clock into every
    domino input it drives (STA would take the data nets for clock network, and the
    clock-tree and buffering tools would leave them alone)."""
    edge = {"rise": "evaluate", "fall": "precharge"}
    return [dict(a, kind=edge[a["out_edge"]]) if a["frm"] == clk and a.get("sense", "positive_unate") == "positive_unate"
            else a for a in arcs]


def _timing_groups(arcs):
    """Arcs grouped into timing () groups: one per (from pin, kind, sense), sorted, the
    positive-unate group of a binate input first."""
    g = {}
    for a in arcs:
        g.setdefault((a["frm"], a["kind"], a.get("sense", "positive_unate") != "positive_unate"), []).append(a)
    return [g[k] for k in sorted(g)]


def _clk_power(r, xs):
    if not r["clk_energy"]:
        return []
    L = ["            internal_power () {"]
    for e in ("rise", "fall"):
        L += _table(f"{e}_power", "power_inputs_7", r["clk_energy"][e], xs, fmt=fc)
    return L + ["            }"]


def _latch_checks(data, r, pin):
    """setup/hold of a latch's D against the closing (falling) CLK edge, measured at the
    bench slew by vukka sim's window search and stated flat over the slew grid. Setup:
    D rising before CLK falls (a domino output rises in evaluate); hold: D falling after
    it (the domino's precharge fall)."""
    clk, xs, w = data["clock"], data["slews"], r["window"]
    flat = lambda v: [[v] * 7 for _ in range(7)]
    L = ["            timing () {", f'                related_pin : "{clk}";', "                timing_type : setup_falling;"]
    L += _table("rise_constraint", "constraint_7_7", flat(w["setup_ps"]), xs, xs)
    L += ["            }", "            timing () {", f'                related_pin : "{clk}";',
          "                timing_type : hold_falling;"]
    L += _table("fall_constraint", "constraint_7_7", flat(w["hold_ps"]), xs, xs)
    return L + ["            }"]


def _flop_checks(data, r, pin):
    """A flip-flop's checks against the CLK rise, measured at the bench slew by vukka
    sim's bisection and stated flat over the slew grid: setup and hold of D (rise and
    fall), recovery and removal of the reset R (its falling, releasing edge)."""
    clk, xs, w = data["clock"], data["slews"], r["window"]
    flat = lambda v: [[v] * 7 for _ in range(7)]
    groups = {"D": [("setup_rising", "setup_r", "setup_f"), ("hold_rising", "hold_r", "hold_f")],
              "R": [("recovery_rising", None, "recovery"), ("removal_rising", None, "removal")]}[pin]
    L = []
    for ttype, rise, fall in groups:
        L += ["            timing () {", f'                related_pin : "{clk}";', f"                timing_type : {ttype};"]
        if rise:
            L += _table("rise_constraint", "constraint_7_7", flat(w[rise + "_ps"]), xs, xs)
        L += _table("fall_constraint", "constraint_7_7", flat(w[fall + "_ps"]), xs, xs)
        L.append("            }")
    return L


def _checks(data, r, pin):
    """setup/hold groups of a domino input against CLK (see the module docstring)."""
    clk, xs = data["clock"], data["slews"]
    arc = next(a for a in r["arcs"] if a["kind"] == "data" and a["frm"] == pin)
    # setup (rows: CLK slew, columns: input slew)
    setup = [[arc["delay"][j][0] + 0.5 * ch.RAMP * xs[i] for j in range(7)] for i in range(7)]
    zero = [[0.0] * 7 for _ in range(7)]
    L = ["            timing () {", f'                related_pin : "{clk}";', "                timing_type : setup_falling;"]
    L += _table("rise_constraint", "constraint_7_7", setup, xs, xs)
    if data["footless"]:
        L += _table("fall_constraint", "constraint_7_7", zero, xs, xs)
    L += ["            }", "            timing () {", f'                related_pin : "{clk}";',
          "                timing_type : hold_falling;"]
    L += _table("fall_constraint", "constraint_7_7", zero, xs, xs)
    L.append("            }")
    if data["footless"]:
        L += ["            timing () {", f'                related_pin : "{clk}";', "                timing_type : hold_rising;"]
        L += _table("rise_constraint", "constraint_7_7", zero, xs, xs)
        L.append("            }")
    return L


# ---- merge ---------------------------------------------------------------------
LIBDIR = ROOT / "lib"


def lib_path(corner, outdir=None):
    return (outdir or LIBDIR) / f"{LIBNAME}__{ch.corner_name(corner)}.lib"


def merged(cells, corner, libdir=None):
    """One library text from the per-cell groups under build/lib/ (or the folder of
    results libdir; all must exist)."""
    parts = [header(corner)]
    for c in sorted(cells):
        p = ch.cell_dir(c, libdir) / f"{c}__{ch.corner_name(corner)}.lib"
        if not p.exists():
            raise VukkaError(f"cell {c}, corner {corner}: not characterised (no {p}; run vukka lib -c {corner} {c})")
        parts.append(p.read_text())
    return "\n".join(parts) + "}\n"


def merge(cells, corners, outdir=None, libdir=None):
    """Write lib/vukka__<corner>.lib for each corner and lib/vukka.lef (in outdir if
    given) from build/lib/ (or libdir). Everything is built in memory first: a missing
    cell or corner leaves the merged files untouched. Then the views are swapped in as
    one set (tools.atomic_write_all): a failed or interrupted rename puts the old ones
    back, so lib/ never holds views of two generations."""
    from . import lef
    texts = {lib_path(c, outdir): merged(cells, c, libdir) for c in corners}
    texts[lef.lef_path(outdir)] = lef.merged(cells, libdir)
    atomic_write_all(texts, mode=0o644)     # committed files: 0644, not the temp file's 0600
    return sorted(texts)


# ---- reading back (tests, checks) --------------------------------------------------
class Group:
    """A Liberty group: kind ("cell", "pin", ...), its argument, attributes, subgroups."""

    def __init__(self, kind, arg):
        self.kind, self.arg, self.attrs, self.groups = kind, arg, {}, []

    def find(self, kind, arg=None, **attrs):
        return [g for g in self.groups if g.kind == kind and (arg is None or g.arg == arg)
                and all(g.attrs.get(k) == v for k, v in attrs.items())]


def parse(text):
    """Groups, simple and complex attributes of a Liberty file (enough to read our own
    and check it; comments and line continuations handled)."""
    import re
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tok = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*("[^"]*"|[^;]*);|(\w+)\s*\(([^)]*)\)\s*;|(\}))')
    root = Group("root", None)
    stack, pos = [root], 0
    for _ in range(len(text)):          # every token takes a character at least
        if pos >= len(text):
            break
        m = tok.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                break
            raise VukkaError(f"Liberty: cannot read at: {text[pos:pos + 60]!r}")
        pos = m.end()
        if m.group(1):
            g = Group(m.group(1), m.group(2).strip().strip('"'))
            stack[-1].groups.append(g)
            stack.append(g)
        elif m.group(3):
            stack[-1].attrs[m.group(3)] = m.group(4).strip().strip('"')
        elif m.group(5):
            stack[-1].attrs.setdefault(m.group(5), []).append(m.group(6))
        else:
            stack.pop()
    return root.groups[0]


def table(group):
    """(index_1, index_2, values rows) of a table group."""
    def nums(s):
        return [float(x) for x in s.replace('"', " ").replace(",", " ").split()]
    rows = [nums(v) for v in group.attrs["values"][0].split('",')] if "values" in group.attrs else []
    i1 = nums(group.attrs["index_1"][0]) if "index_1" in group.attrs else []
    i2 = nums(group.attrs["index_2"][0]) if "index_2" in group.attrs else []
    return i1, i2, rows
