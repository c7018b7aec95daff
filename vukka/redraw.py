"""A redrawn cell against its figures before the redraw, by issue 17's criteria (the
dual-rail cells on shared DCVS trees; limits in vukka/spec.py REDRAWN_DCVS):

- every delay arc of the tt Liberty (each timing group's cell_rise and cell_fall: the data
  arcs and the clock's evaluate and precharge arcs) read at the vukka sim bench's input
  slew and load, no more than arc_ratio_max times its value before; an arc of the before
  set that the cell no longer has fails;
- the energy per cycle with the clock input counted (vukka sim at tt: the supply's
  energy_fJ plus clk_energy_fJ, the clock source's charge times VDD, C*V^2 of CLK) no
  more than energy_ratio_max times its value before.

The before figures are tests/cases/issue17_before.json (before_figures() of each cell on
the commit it names); tests/test_dcvs.py holds the committed cells against them.
"""
from collections import Counter

from . import characterize, liberty, schematic, spec

# the Liberty's units as the spec's header writes them, in s and F
_TIME = {"1ns": 1e-9, "1ps": 1e-12}
_CAP = {"pf": 1e-12, "ff": 1e-15}
DELAY_TABLES = ("cell_rise", "cell_fall")


def bench_point(lib=spec.LIBERTY, sim=spec.SIM):
    """(input transition, load) of the vukka sim bench in the Liberty's units (ns, pF):
    the bench's input edge is a 0-100 % ramp of sim['slew'], of which the Liberty's
    transition is the part between its slew thresholds (20-80 %: 0.6 of it)."""
    frac = (lib["slew_upper_pct"] - lib["slew_lower_pct"]) / 100
    k, unit = lib["capacitive_load_unit"]
    return sim["slew"] * frac / _TIME[lib["units"]["time_unit"]], sim["load"] / (k * _CAP[unit])


def arc_key(related, pin, timing_type, sense, table):
    """How an arc is named in the figures: `A_h->Y_h combinational_rise positive_unate
    cell_rise`, `CLK->Y_h rising_edge cell_rise` (an edge arc has no sense)."""
    return " ".join(x for x in (f"{related}->{pin}", timing_type, sense, table) if x)


def liberty_arcs(lib, cell, point=None):
    """Every delay arc of cell in a parsed Liberty (liberty.parse) at the bench point:
    {key: {related_pin, pin, timing_type, timing_sense, table, kind ("clock" when the
    related pin is a clock pin of the cell, else "data"), ps}}, each table interpolated
    bilinearly (characterize.interp) at bench_point(). Constraint groups (setup, hold:
    rise_/fall_constraint) are not delay arcs and are left out."""
    slew, load = point or bench_point()
    found = lib.find("cell", cell)
    if not found:
        raise KeyError(f"cell {cell} is not in the Liberty")
    g = found[0]
    clocks = {p.arg for p in g.find("pin") if p.attrs.get("clock") == "true"}
    scale = _TIME[spec.LIBERTY["units"]["time_unit"]] / 1e-12
    out = {}
    for p in g.find("pin"):
        for t in p.find("timing"):
            for name in DELAY_TABLES:
                for tab in t.find(name):
                    rel, tt, sense = t.attrs.get("related_pin"), t.attrs.get("timing_type"), \
                        t.attrs.get("timing_sense")
                    key = arc_key(rel, p.arg, tt, sense, name)
                    if key in out:
                        raise ValueError(f"{cell}: two timing groups are {key}")
                    i1, i2, rows = liberty.table(tab)
                    out[key] = {"related_pin": rel, "pin": p.arg, "timing_type": tt, "timing_sense": sense,
                                "table": name, "kind": "clock" if rel in clocks else "data",
                                "ps": round(characterize.interp(rows, i1, i2, slew, load) * scale, 2)}
    return out


def energy_total(r):
    """Energy per cycle with the clock input counted (fJ) of a vukka sim corner result:
    the supply's energy_fJ plus the clock source's clk_energy_fJ; None if either is missing."""
    if r.get("energy_fJ") is None or r.get("clk_energy_fJ") is None:
        return None
    return round(r["energy_fJ"] + r["clk_energy_fJ"], 2)


def before_figures(cell, lib, sim_tt):
    """The figures a cell is recorded with before its redraw (tests/cases/issue17_before.json):
    width in sites and area (the Liberty's area, um^2), the hand-written schematic's device
    count by model, CLK's pin capacitance (pF), every delay arc at the bench point, and the
    vukka sim figures at tt (energy, clock energy, their sum)."""
    from .rules import r
    g = lib.find("cell", cell)[0]
    area = float(g.attrs["area"])
    sites = area / r("height") / r("site.width")
    clk = [p for p in g.find("pin") if p.attrs.get("clock") == "true"]
    return {"sites": round(sites), "area_um2": area,
            "devices": dict(sorted(Counter(d[5] for d in schematic.devices(cell)).items())),
            "clk_pin_cap_pF": float(clk[0].attrs["capacitance"]) if clk else None,
            "arcs": liberty_arcs(lib, cell),
            "sim_tt": {k: sim_tt.get(k) for k in ("clk_y_ps", "a_y_ps", "pre_y_ps", "cin_fF", "cclk_fF")},
            "energy_fJ": sim_tt.get("energy_fJ"), "clk_energy_fJ": sim_tt.get("clk_energy_fJ"),
            "energy_total_fJ": energy_total(sim_tt)}


def arcs_against_before(before, arcs, limits=None):
    """A redrawn cell's delay arcs (as liberty_arcs() reads them now) against its before
    figures (a cell's record in issue17_before.json). Returns (ratios {"arcs": {key:
    after / before}, "clock", "data": the largest ratio among the clock (data) arcs, None
    if none was compared}, what fails: an arc past arc_ratio_max, an arc of the before set
    absent now). An arc the cell has now and had not before is not held by the criterion."""
    lim = limits or spec.REDRAWN_DCVS
    bad, per = [], {}
    for key, b in before["arcs"].items():
        if b["ps"] is None or b["ps"] <= 0:
            bad.append(f"{key}: no delay before ({b['ps']}) to compare with")
            continue
        a = arcs.get(key)
        if a is None or a.get("ps") is None:
            bad.append(f"{b['kind']} arc {key}: in the before set, absent after")
            continue
        per[key] = round(a["ps"] / b["ps"], 4)
        if a["ps"] / b["ps"] > lim["arc_ratio_max"] + 1e-12:
            bad.append(f"{b['kind']} arc {key}: {a['ps']:.1f} ps, {a['ps'] / b['ps']:.3f}x before "
                       f"({b['ps']:.1f} ps; limit {lim['arc_ratio_max']}x)")
    ratios = {"arcs": per}
    for kind in ("clock", "data"):
        got = [v for k, v in per.items() if before["arcs"][k]["kind"] == kind]
        ratios[kind] = max(got) if got else None
    return ratios, bad


def energy_against_before(before, energy, limits=None):
    """The energy per cycle with the clock counted (energy_total() of vukka sim at tt, fJ)
    against the before record's energy_total_fJ. Returns (after / before or None, what
    fails: past energy_ratio_max, or not measured)."""
    lim = limits or spec.REDRAWN_DCVS
    e0 = before["energy_total_fJ"]
    if energy is None:
        return None, ["energy per cycle (clock included) not measured"]
    r = energy / e0
    bad = [] if r <= lim["energy_ratio_max"] + 1e-12 else \
        [f"energy per cycle with the clock {energy:.2f} fJ, {r:.3f}x before ({e0:.2f} fJ; "
         f"limit {lim['energy_ratio_max']}x)"]
    return round(r, 4), bad


def against_before(before, arcs, energy, limits=None):
    """Both criteria: (ratios {"arcs", "clock", "data", "energy"}, what fails)."""
    ratios, bad = arcs_against_before(before, arcs, limits)
    ratios["energy"], more = energy_against_before(before, energy, limits)
    return ratios, bad + more
