"""Timing of a test-structure block (vukka/ts.py) with OpenSTA: the routed netlist, the
clock through its tree and the wires from the SPEF of each corner's RC (vukka/spec.py
CORNERS; a netlist not yet routed is timed with an ideal clock and no wires), and from it
the clock of each structure's bench.

A tester sweeps one clock: period T, 50 % duty. The checks that bound it, per structure:
- chain: "evaluate", CLK's rise through the launch gate and every stage into the capture
  latch, which closes as CLK falls (T/2); "checker", the captured value through the
  comparison into the fail flop at the next rise (T); "precharge", the last stage's fall
  into the latch (a hold check at CLK's fall: reported, it does not depend on T);
- array: "readout", CLK's rise to the shared outputs, read before CLK falls (T/2);
  "readout precharge", CLK's fall at the elements and the reference's launch gate to the
  outputs (all low before CLK rises: T/2); "address", from the address and reference
  select (set as CLK falls) to the outputs read at the next fall (T);
- every clocked structure: "launch", the launch flops' Q (taken at CLK's fall) settled at
  the launch gates before CLK rises (T/2); "pulse width", the min_pulse_width of its
  clocked cells (T/2; the Liberty's bound, which the cell models do not act on).
One STA run at the SDC's period T0 gives each check's slack s: a check at CLK's fall
needs T/2 >= T0/2 - s, one at the next rise T >= T0 - s (a latch's slack counts the time
it may still borrow). The largest need is the structure's limit, the largest of its
paths' its path limit; its bench passes at limit x (1 + TS margin) and must fail at path limit x
TS fast_fraction (vukka/spec.py TS)."""
import math
import re
from pathlib import Path

from . import liberty, sdc, ts
from .spec import CORNERS, SDC, TS
from .tools import VukkaError, atomic_write, run, tool

BENCH = "ts_block"
HALF, FULL = "half", "period"          # a check's need bounds T/2 or T


def queries(structs):
    """[(structure, check, scale, Tcl report command)] of the block's structures."""
    q = []
    for s in structs:
        n = s["name"]
        if s["kind"] == "chain":
            q += [(n, "evaluate", HALF, f"report_checks -path_delay max -rise_from [get_clocks clk] "
                                        f"-to [get_pins {n}_cap/D] -format full_clock_expanded -fields {{input_pins}}"),
                  (n, "checker", FULL, f"report_checks -path_delay max -to [get_pins {n}_ff/D]"),
                  (n, "precharge", None, f"report_checks -path_delay min -fall_from [get_pins {ts.last_stage(s)}/CLK] "
                                         f"-to [get_pins {n}_cap/D]")]
        elif s["kind"] == "array":
            q += [(n, "readout", HALF, f"report_checks -path_delay max -rise_from [get_clocks clk] "
                                       f"-to [get_ports {n}_out*]"),
                  (n, "readout precharge", HALF, f"report_checks -path_delay max -fall_from "
                                                 f"[get_pins {{{n}_e*/CLK {n}_launch_ref/CLK}}] -to [get_ports {n}_out*]"),
                  (n, "address", FULL, f"report_checks -path_delay max -from [get_ports {{{n}_ra* {n}_ca* {n}_ref}}] "
                                       f"-to [get_ports {n}_out*]")]
        if s["kind"] in ("chain", "array"):
            q.append((n, "launch", HALF, f"report_checks -path_delay max "
                                         f"-through [get_pins {n}_launch*/Q] -fields {{input_pins}}"))
    return q


def script(netlist, lib, sdc_file, spef, qs, sdf=None, limits=""):
    """limits: Tcl that tightens the design's limits (a test of the gate)."""
    L = [f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {BENCH}", f"read_sdc {sdc_file}"]
    if spef:
        L.append(f"read_spef {spef}")
    if limits:
        L.append(limits)
    for n, check, _, cmd in qs:
        L += [f'puts "== {n} | {check}"', f"{cmd} -digits 4"]
    L += ['puts "== | pulse width"', "report_check_types -min_pulse_width -max_count 1000000 -digits 4",
          # -violators leaves out a load less than 1 fF past its max_capacitance (OpenSTA
          # compares capacitance in farads, fuzzily to 1e-15): the loads are listed worst
          # first instead and every VIOLATED one counted
          'puts "== | limits"', "report_check_types -max_slew -violators -digits 4",
          f"report_check_types -max_capacitance -max_count {TS['cap_rows']} -digits 4",
          'puts "== | worst"', "report_check_types -max_slew -max_capacitance -digits 4", 'puts "== | end"']
    if sdf:
        L.append(f"write_sdf -include_typ -no_timestamp -digits 4 {sdf}")
    return "\n".join(L) + "\n"


def _num(rx, text):
    m = re.search(rx, text)
    return float(m.group(1)) if m else None


def parse_path(text):
    """A report_checks path: start, end, arrival, slack (a latch's slack with the time
    it may still borrow added), or None where no path was found."""
    if "No paths found" in text or "Startpoint" not in text:
        return None
    start = re.search(r"Startpoint: (\S+)", text).group(1)
    end = re.search(r"Endpoint: (\S+)", text).group(1)
    arrival = _num(r"(-?[\d.]+)\s+data arrival time", text)
    slack = _num(r"(-?[\d.]+)\s+slack \(", text)
    mx, act = _num(r"max time borrow\s+(-?[\d.]+)", text), _num(r"actual time borrow\s+(-?[\d.]+)", text)
    if mx is not None and act is not None and slack is not None and slack >= 0:
        slack = round(slack + mx - act, 4)
    return {"start": start, "end": end, "arrival": arrival, "slack": slack}


def _launch_at_q(text):
    """The time the launch path reaches a launch gate's Q (the last such point)."""
    t = [float(m) for m in re.findall(r"^\s+-?[\d.]+\s+(-?[\d.]+) [\^v] \S+/Q \(dlaunch_\d+\)", text, re.M)]
    return t[-1] if t else None


def parse(out, qs, period):
    """The STA output -> {structure: {check: {...}}} and the block's limit checks."""
    secs = dict(re.findall(r"(?ms)^== (.*?)\n(.*?)(?=^== )", out + "\n== end\n"))
    half = period / 2
    res = {}
    for n, check, scale, _ in qs:
        p = parse_path(secs.get(f"{n} | {check}", ""))
        if p is None:
            raise VukkaError(f"OpenSTA found no {check} path in {n}")
        if check == "launch":
            t = _launch_at_q(secs[f"{n} | {check}"])
            if t is None:
                raise VukkaError(f"OpenSTA's launch path of {n} does not reach a launch gate's Q")
            p.update(arrival=round(t - half, 4), slack=round(half - (t - half), 4), end="launch gate Q")
        elif check in ("precharge", "address"):
            p["arrival"] = round(p["arrival"] - half, 4)       # launched as CLK falls
        elif check == "readout precharge":
            # launched at CLK's fall: all low before the next rise, half a period later
            p.update(arrival=round(p["arrival"] - half, 4), slack=round(half - (p["arrival"] - half), 4))
        if scale == HALF:
            p["need"] = round(half - p["slack"], 4)
        elif scale == FULL:
            p["need"] = round(period - p["slack"], 4)
        p["scale"] = scale
        res.setdefault(n, {})[check] = p
    # min_pulse_width: per structure its clocked cells' pin with the least slack
    pw = re.findall(r"^(\S+) \((low|high)\)\s+([\d.]+)\s+([\d.]+)\s+(-?[\d.]+)", secs.get("| pulse width", ""), re.M)
    for n in {q[0] for q in qs}:
        mine = [w for w in pw if w[0].startswith(f"{n}_")]
        if mine:
            pin, phase, req, _, slack = min(mine, key=lambda w: float(w[4]))
            res[n]["pulse width"] = {"start": pin, "end": f"{phase} phase", "arrival": float(req),
                                     "slack": float(slack), "need": round(half - float(slack), 4),
                                     "scale": HALF, "pulse": True}
    viol = "\n".join(ln for ln in secs.get("| limits", "").splitlines() if "(VIOLATED)" in ln)
    return res, {"violations": len(re.findall(r"\(VIOLATED\)", viol)), "violators": viol.strip(),
                 "worst": secs.get("| worst", "").strip()}


def sta(netlist, structs, wd, corner, spef=None, period=None, sdf=False, limits="", lib=None):
    """OpenSTA on the block at a corner (and the bench clock `period`, default the SDC's;
    lib: another Liberty than the corner's, limits: Tcl that tightens the design's limits,
    for tests of the gates); returns {"checks": {structure: {check: path}}, "block": ..., "sdc", "sdf", "text"}."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    ins, outs = ts.ports(structs)
    arrays = [s["name"] for s in structs if s["kind"] == "array"]
    readouts = [p for p in outs if any(p.startswith(f"{n}_out") for n in arrays)]
    tag = f"{corner}" + (f"_{period}" if period else "")
    T = period or SDC[BENCH]["period"]
    sdc_file = sdc.write(BENCH, wd / f"{BENCH}.{tag}.sdc", inputs=ins, outputs=readouts, period=period)
    qs = queries(structs)
    sdf_file = wd / f"{BENCH}.{corner}.sdf" if sdf else None
    text = script(netlist, lib or liberty.lib_path(corner), sdc_file, spef, qs, sdf_file, limits)
    atomic_write(wd / f"{BENCH}.{tag}.sta.tcl", text)
    p = run([tool("sta"), "-no_init", "-no_splash", "-exit"], cwd=wd, stdin=text, split_stderr=True)
    out = p.stdout + p.stderr
    atomic_write(wd / f"{BENCH}.{tag}.sta.txt", out)
    if re.search(r"(?m)^Error", out) or (sdf and not sdf_file.exists()):
        raise VukkaError(f"OpenSTA failed on {BENCH} at {corner}:\n{out[-2000:]}")
    if spef and re.search(r"(?m)^Warning: .*spef", out, re.I):
        raise VukkaError(f"OpenSTA did not read {spef} cleanly:\n" + "\n".join(
            l for l in out.splitlines() if "spef" in l.lower())[:2000])
    if sdf:
        # Icarus has no use for the header's voltage/process triples (no typ): drop them
        atomic_write(sdf_file, re.sub(r"(?m)^ \((VOLTAGE|PROCESS|TEMPERATURE) .*\n", "", sdf_file.read_text()))
    checks, block = parse(out, qs, T)
    return {"checks": checks, "block": block, "sdc": sdc_file, "sdf": sdf_file, "text": out, "period": T}


def limit(checks, structure, paths_only=False):
    """(the shortest period, ns, at which every check of the structure has slack >= 0, the
    check that sets it). paths_only: its paths alone, without min_pulse_width (a Liberty
    bound that the cell models do not act on: the gate-level run cannot fail on it)."""
    needs = [(2 * p["need"] if p["scale"] == HALF else p["need"], c) for c, p in checks[structure].items()
             if p["scale"] and not (paths_only and p.get("pulse"))]
    return max(needs)


def clocks(T_lim, table=TS):
    """(the safe period, the fast one) of a bench, ns, on a 1 ps grid: the safe one rounded
    up, the fast one down."""
    return (math.ceil(T_lim * (1 + table["margin"]) * 1000) / 1000,
            math.floor(T_lim * table["fast_fraction"] * 1000) / 1000)


def corner_spef(spefs, corner):
    """The SPEF of the RC a corner pairs with (vukka/spec.py CORNERS)."""
    rc = CORNERS[corner]["rc"]
    if rc not in spefs:
        raise VukkaError(f"no SPEF for corner {corner}'s RC '{rc}' (have {', '.join(sorted(spefs))})")
    return spefs[rc]
