"""The one table (vukka/spec.py TABLE) held against the brief and against what the tools
were given and wrote: the committed Liberty and LEF, OpenROAD's DEF, the generated SDC.

Every check is a pure function of the table (passed in, so a test can change one value
in memory) and of the artefact's text or parse; it returns a list of problems (strings),
empty when they agree. Numbers agree when equal to within 1e-9 of their size (far below
any value the table or a file states), so a value just past the table's is a problem.
"""
import re

from . import characterize, liberty as lib_mod, spec

EPS = 1e-9
# The kit's model section for each of the brief's words for a corner ("ngspice ... at a
# typical and a slow corner"): sky130's tt and ss sections.
BRIEF_SECTIONS = {"typical": "tt", "slow": "ss"}


def _same(a, b):
    try:
        a, b = float(a), float(b)
    except (TypeError, ValueError):
        return False
    return abs(a - b) <= EPS * max(1.0, abs(b))


def _same_list(a, b):
    return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))


def _nm(v):
    """um -> integer nm (LEF/DEF database units of 1000 per um)."""
    return int(round(float(v) * 1000))


# ---- the table itself ----------------------------------------------------------------
def check_table(t):
    """The table's own rules: values that must agree with each other."""
    p = []
    L, T = t["liberty"], t["template"]
    if not _same_list(L["slews"], spec.geometric(L["slew_min"], L["max_transition"], L["points"])):
        p.append(f"liberty slews {L['slews']} are not the geometric grid from slew_min {L['slew_min']} "
                 f"to max_transition {L['max_transition']}")
    if not _same(L["slews"][-1], L["max_transition"]):
        p.append(f"liberty: the last slew index {L['slews'][-1]} is not max_transition {L['max_transition']}")
    if not L["slew_lower_pct"] < L["delay_pct"] < L["slew_upper_pct"]:
        p.append("liberty thresholds: want slew lower < delay < slew upper")
    for c in t["lib_corners"]:
        if c not in t["corners"]:
            p.append(f"Liberty corner {c} is not a corner")
    rcs = [t["corners"][c]["rc"] for c in t["lib_corners"] if c in t["corners"]]
    if sorted(rcs) != sorted(set(rcs)) or not set(rcs) <= {"min", "nom", "max"}:
        p.append(f"Liberty corners' RC corners {rcs}: want distinct ones of min, nom, max")
    if t["pnr"]["corner"] not in t["lib_corners"]:
        p.append(f"pnr reads the Liberty of {t['pnr']['corner']}, which is not a Liberty corner")
    for k in ("hold_corner", "slow_corner"):
        if t["margin"][k] not in t["corners"]:
            p.append(f"margin {k} {t['margin'][k]} is not a corner")
    if not _same(T["tracks"] * T["track.pitch"], T["height"]):
        p.append(f"template: {T['tracks']} tracks of {T['track.pitch']} are not the height {T['height']}")
    tr = t["pnr"]["tracks"]
    # pins sit on li1 at (pin.x0 + k site, pin.y0 + j track): li1 and met1 tracks must hit them
    for layer, want in (("li1", (T["pin.x0"], T["site.width"], T["pin.y0"], T["track.pitch"])),
                        ("met1", (None, None, T["pin.y0"], T["track.pitch"]))):
        got = tr.get(layer)
        if got is None or any(w is not None and not _same(g, w) for g, w in zip(got, want)):
            p.append(f"pnr tracks of {layer} {got} miss the template's pin grid {want}")
    if not _same(t["pnr"]["pdn"]["rail_width"], T["rail.m1_width"]):
        p.append(f"pnr followpin width {t['pnr']['pdn']['rail_width']} is not the template's rail "
                 f"{T['rail.m1_width']}")
    for b, s in t["sdc"].items():
        if not (s["period"] > 0 and 0 <= s["uncertainty"] < s["period"]
                and 0 <= s["input_delay"] < s["period"] and 0 <= s["output_delay"] < s["period"]):
            p.append(f"SDC {b}: delays and uncertainty must lie within the period")
    return p


# ---- the brief ------------------------------------------------------------------------
TEMPLATE_STATED = ("site.name", "site.width", "tracks", "track.pitch", "height", "rail.m1_width", "nwell.bottom")


def against_brief(t, stated):
    """The template and corners against the values the brief states (vukka/brief.py STATED)."""
    p = []
    for k in TEMPLATE_STATED:
        got, want = t["template"].get(k), stated[k]
        ok = got == want if isinstance(want, str) else _same(got, want)
        if not ok:
            p.append(f"template {k} = {got}, the brief states {want}")
    for word in stated["corners.function"]:
        named = [n for n, c in t["corners"].items() if c.get("function") == word]
        if len(named) != 1:
            p.append(f"the brief's {word} corner: {len(named)} corners are named so, want one")
        elif t["corners"][named[0]]["section"] != BRIEF_SECTIONS[word]:
            p.append(f"the brief's {word} corner {named[0]} uses model section "
                     f"{t['corners'][named[0]]['section']}, want {BRIEF_SECTIONS[word]}")
    return p


# ---- Liberty --------------------------------------------------------------------------
def _tables(g):
    """Every table group (one with values) under g."""
    for s in g.groups:
        if "values" in s.attrs:
            yield s
        yield from _tables(s)


def _nums(s):
    return [float(x) for x in s.replace('"', " ").replace(",", " ").split()]


def against_liberty(t, libs, drive=characterize.drive_width, domino=None):
    """The table against parsed Liberty libraries {corner: liberty.parse(text)}: names,
    operating conditions, units, thresholds, max_transition (default and every input),
    max_capacitance (the table's rule, recomputed from each cell's drive width; a domino
    output's may be less, the load its precharge allows: vukka/precharge.py, held by
    vukka/bounds.py) and the index of every table (slews; loads on the output tables,
    geometric from c_min to the max_capacitance)."""
    if domino is None:
        from .library import is_domino as domino
    p = []
    L = t["liberty"]
    for corner in t["lib_corners"]:
        if corner not in libs:
            p.append(f"{corner}: no Liberty")
            continue
        lib, c = libs[corner], t["corners"][corner]
        name = spec.corner_name(c["section"], c["vdd"], c["temp"])
        a = lib.attrs
        w = f"Liberty {corner} ({lib.arg})"
        if lib.arg != f"{lib_mod.LIBNAME}__{name}":
            p.append(f"{w}: library name, want {lib_mod.LIBNAME}__{name}")
        if a.get("default_operating_conditions") != name:
            p.append(f"{w}: default_operating_conditions {a.get('default_operating_conditions')}, want {name}")
        for k, v in (("nom_voltage", c["vdd"]), ("nom_temperature", c["temp"]), ("nom_process", L["process"]),
                     ("default_max_transition", L["max_transition"]), ("slew_derate_from_library", L["slew_derate"])):
            if not _same(a.get(k), v):
                p.append(f"{w}: {k} {a.get(k)}, the table says {v}")
        oc = lib.find("operating_conditions")
        if len(oc) != 1 or oc[0].arg != name:
            p.append(f"{w}: want one operating_conditions ({name})")
        for g in oc:
            for k, v in (("process", L["process"]), ("voltage", c["vdd"]), ("temperature", c["temp"])):
                if not _same(g.attrs.get(k), v):
                    p.append(f"{w}: operating_conditions {k} {g.attrs.get(k)}, the table says {v}")
        vm = dict((x.split(",")[0].strip().strip('"'), x.split(",")[1]) for x in a.get("voltage_map", []))
        for n, v in (("VPWR", c["vdd"]), ("VPB", c["vdd"]), ("VGND", 0), ("VNB", 0)):
            if not _same(vm.get(n), v):
                p.append(f"{w}: voltage_map {n} {vm.get(n)}, the table says {v}")
        for k, v in L["units"].items():
            if a.get(k) != v:
                p.append(f"{w}: {k} {a.get(k)}, the table says {v}")
        cu = [x.strip().strip('"') for x in (a.get("capacitive_load_unit") or [","])[0].split(",")]
        if not (_same(cu[0], L["capacitive_load_unit"][0]) and cu[1] == L["capacitive_load_unit"][1]):
            p.append(f"{w}: capacitive_load_unit {cu}, the table says {L['capacitive_load_unit']}")
        for k, v in lib_mod.thresholds(L).items():
            if not _same(a.get(k), v):
                p.append(f"{w}: {k} {a.get(k)}, the table says {v}")
        for cell in lib.find("cell"):
            grid = None
            for pin in cell.find("pin"):
                pw = f"{w}: {cell.arg}/{pin.arg}"
                d = pin.attrs.get("direction")
                if d == "input" and not _same(pin.attrs.get("max_transition"), L["max_transition"]):
                    p.append(f"{pw}: max_transition {pin.attrs.get('max_transition')}, the table says "
                             f"{L['max_transition']}")
                if d == "output" and (pin.find("timing") or "max_capacitance" in pin.attrs):
                    rule = spec.load_grid(drive(cell.arg), L)
                    mc = pin.attrs.get("max_capacitance")
                    mc = float(mc) if mc is not None else None
                    if grid is None and mc is not None and 0 < mc < rule[-1] - 1e-9 and domino(cell.arg):
                        grid = spec.load_grid(drive(cell.arg), L, cmax=mc)
                    grid = grid or rule
                    if not _same(pin.attrs.get("max_capacitance"), grid[-1]):
                        p.append(f"{pw}: max_capacitance {pin.attrs.get('max_capacitance')}, the table's rule "
                                 f"gives {grid[-1]}")
                for tab in _tables(pin):
                    i1 = _nums(tab.attrs.get("index_1", [""])[0])
                    i2 = _nums(tab.attrs.get("index_2", [""])[0]) if "index_2" in tab.attrs else None
                    if not _same_list(i1, L["slews"]):
                        p.append(f"{pw}: {tab.kind} index_1 {i1}, the table's slews {list(L['slews'])}")
                    if i2 is None:
                        continue
                    want = L["slews"] if tab.arg.startswith("constraint") else \
                        (grid or spec.load_grid(drive(cell.arg), L))
                    if not _same_list(i2, want):
                        p.append(f"{pw}: {tab.kind} index_2 {i2}, the table gives {list(want)}")
    return p


# ---- LEF ------------------------------------------------------------------------------
def against_lef(t, text):
    """SITE and every MACRO of a LEF against the template: the site's name and size; each
    macro a whole number of sites wide, one row high, on the site."""
    p = []
    T = t["template"]
    sw, h = _nm(T["site.width"]), _nm(T["height"])
    sites = re.findall(r"^SITE (\S+)\n(.*?)^END \1", text, re.S | re.M)
    if len(sites) != 1:
        p.append(f"LEF: {len(sites)} SITEs, want one")
    for name, body in sites:
        m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
        if name != T["site.name"]:
            p.append(f"LEF SITE {name}, the template's is {T['site.name']}")
        if not m or (_nm(m.group(1)), _nm(m.group(2))) != (sw, h):
            p.append(f"LEF SITE {name} SIZE {m and m.groups()}, the template's is {T['site.width']} x {T['height']}")
    macros = re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M)
    if not macros:
        p.append("LEF: no MACRO")
    for name, body in macros:
        m = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not m:
            p.append(f"LEF MACRO {name}: no SIZE")
            continue
        w = _nm(m.group(1))
        if w <= 0 or w % sw:
            p.append(f"LEF MACRO {name}: width {m.group(1)} is not a whole number of {T['site.width']} sites")
        if _nm(m.group(2)) != h:
            p.append(f"LEF MACRO {name}: height {m.group(2)} is not one row ({T['height']})")
        s = re.findall(r"^  SITE (\S+) ;", body, re.M)
        if s != [T["site.name"]]:
            p.append(f"LEF MACRO {name}: SITE {s}, want [{T['site.name']}]")
    return p


# ---- OpenROAD's DEF -------------------------------------------------------------------
def against_def(t, text):
    """A routed block's DEF against the table: the tracks of every layer, the rows on the
    site, the PDN (followpin and strap widths, strap pitch and offset from the core)."""
    p = []
    P, T = t["pnr"], t["template"]
    u = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    dbu = int(u.group(1)) if u else 1000
    um = lambda v: int(round(float(v) * dbu))
    got = {}
    for xy, start, step, layer in re.findall(r"^TRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+) ;", text, re.M):
        got.setdefault(layer, {})[xy] = (int(start), int(step))
    for layer, (xo, xp, yo, yp) in P["tracks"].items():
        want = {"X": (um(xo), um(xp)), "Y": (um(yo), um(yp))}
        if got.get(layer) != want:
            p.append(f"DEF tracks of {layer}: {got.get(layer)}, the table's {want} (dbu)")
    for layer in sorted(set(got) - set(P["tracks"])):
        p.append(f"DEF has tracks on {layer}, which the table does not list")
    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO \d+ BY 1 STEP (\d+) 0", text, re.M)
    if not rows:
        p.append("DEF: no ROW")
    for site, x, y, step in rows:
        if site != T["site.name"] or int(step) != um(T["site.width"]):
            p.append(f"DEF ROW on {site} step {step}, want {T['site.name']} step {um(T['site.width'])}")
            break
    x0 = min(int(r[1]) for r in rows) if rows else 0
    sn = re.search(r"^SPECIALNETS \d+ ;\n(.*?)^END SPECIALNETS", text, re.S | re.M)
    nets = dict(re.findall(r"^    - (\S+) (.*?)(?=^    - |\Z)", sn.group(1), re.S | re.M)) if sn else {}
    pdn = P["pdn"]
    shape = re.compile(r"(?:ROUTED|NEW) (\S+) (\d+) \+ SHAPE (\w+) \( (-?\d+) (-?\d+) \) \( (\S+) (\S+) \)")
    phase = {}
    for net in ("VPWR", "VGND"):
        if net not in nets:
            p.append(f"DEF: no special net {net}")
            continue
        shapes = shape.findall(nets[net])
        rails = [s for s in shapes if s[2] == "FOLLOWPIN"]
        if not rails:
            p.append(f"DEF {net}: no followpin")
        for layer, width, _, *xy in rails:
            if layer != pdn["rail_layer"] or int(width) != um(pdn["rail_width"]):
                p.append(f"DEF {net}: followpin on {layer} width {width}, the table's {pdn['rail_layer']} "
                         f"{um(pdn['rail_width'])}")
        straps = [s for s in shapes if s[2] == "STRIPE" and s[0] == pdn["strap_layer"] and int(s[1]) > 0]
        for layer, width, _, *xy in straps:
            if int(width) != um(pdn["strap_width"]):
                p.append(f"DEF {net}: {layer} strap width {width}, the table's {um(pdn['strap_width'])}")
            if xy[0] != xy[2]:
                p.append(f"DEF {net}: {layer} strap not vertical")
        # straps of a net repeat at the pitch, from the core's left edge
        ph = {(int(s[3]) - x0) % um(pdn["strap_pitch"]) for s in straps}
        if len(ph) > 1:
            p.append(f"DEF {net}: straps not {pdn['strap_pitch']} um apart")
        phase.update({net: ph.pop()} if ph else {})
    if not phase:
        p.append(f"DEF: no {pdn['strap_layer']} strap")
    elif min(phase.values()) != um(pdn["strap_offset"]):
        p.append(f"DEF: first strap {min(phase.values())} dbu from the core edge, the table's offset "
                 f"{um(pdn['strap_offset'])}")
    return p


# ---- SDC ------------------------------------------------------------------------------
def against_sdc(t, bench, text):
    """An SDC text (what OpenSTA reads) against the table's entry for bench."""
    p = []
    if bench not in t["sdc"]:
        return [f"SDC: no bench {bench} in the table"]
    s = t["sdc"][bench]
    num = r"(-?[\d.eE+-]+)"
    ports = lambda g: g.split()

    def one(rx, what, need=True):
        """The one match of rx; none is a problem only where the table needs the line."""
        m = re.findall(rx, text, re.M)
        if len(m) > 1 or (need and not m):
            p.append(f"SDC {bench}: {len(m)} {what}, want one")
        return m[0] if len(m) == 1 else None
    clk = one(rf"^create_clock -name (\S+) -period {num} \[get_ports (\S+)\]", "create_clock")
    if clk:
        if clk[0] != s["clock"] or clk[2] != s["clock"]:
            p.append(f"SDC {bench}: clock {clk[0]} on {clk[2]}, the table's {s['clock']}")
        if not _same(clk[1], s["period"]):
            p.append(f"SDC {bench}: period {clk[1]}, the table's {s['period']}")
    u = one(rf"^set_clock_uncertainty {num} \[get_clocks (\S+)\]", "set_clock_uncertainty")
    if u and not _same(u[0], s["uncertainty"]):
        p.append(f"SDC {bench}: uncertainty {u[0]}, the table's {s['uncertainty']}")
    for cmd, key, fixed, edge in (("set_input_delay", "input_delay", s["inputs"], s["input_edge"]),
                                  ("set_output_delay", "output_delay", s["outputs"], s["output_edge"])):
        # a block's ports are the caller's (None in the table): it may have no outputs to time
        m = one(rf"^{cmd} {num} -clock (\S+)( -clock_fall)? \[get_ports \{{([^}}]*)\}}\]", cmd,
                need=fixed is not None)
        if m:
            if not _same(m[0], s[key]):
                p.append(f"SDC {bench}: {key} {m[0]}, the table's {s[key]}")
            if fixed is not None and sorted(ports(m[3])) != sorted(fixed):
                p.append(f"SDC {bench}: {cmd} on {ports(m[3])}, the table's {list(fixed)}")
            if ("fall" if m[2] else "rise") != edge:
                p.append(f"SDC {bench}: {cmd} from the clock's {'fall' if m[2] else 'rise'}, the table's {edge}")
    ld = one(rf"^set_load {num} \[get_ports \{{([^}}]*)\}}\]", "set_load", need=s["outputs"] is not None)
    if ld and not _same(ld[0], s["load"]):
        p.append(f"SDC {bench}: load {ld[0]}, the table's {s['load']}")
    prop = re.findall(r"^set_propagated_clock \[get_clocks (\S+)\]", text, re.M)
    if bool(prop) != bool(s["propagated"]) or (prop and prop != [s["clock"]]):
        p.append(f"SDC {bench}: propagated clock {prop}, the table's {s['propagated']}")
    if s["derate"] is None and re.search(r"^set_timing_derate", text, re.M):
        p.append(f"SDC {bench}: set_timing_derate, the table says none")
    return p
