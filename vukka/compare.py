"""reports/compare.md: Vukka's domino buffers against the kit's sky130_fd_sc_hd buffers
and Vukka's own static buffers, all extracted with Magic (parasitic C) and simulated on
the same bench (vukka/spec.py SIM). The kit cells are extracted from the kit's own Magic
views at run time; nothing of them is copied. Seed claims are recomputed, never used as
pass marks."""
import datetime
import re

from . import library, lvs, model, sim, spice, margin
from .families import static_inv
from .rules import r
from .spec import SIM
from .tools import ROOT, pdk, tool, run as run_tool, tech, workdir, atomic_write, VukkaError

KIT = "sky130_fd_sc_hd"
PAIRS = [("dbuf_2", "buf_1"), ("dbuf_4", "buf_2"), ("dbuf_8", "buf_4")]
# domino gates against the kit's static gates: (ours, kit, kit inputs, level of the
# other inputs that lets one input through: 1 for AND, 0 for OR, per input for MAJ)
MAJ = {"A": {"B": 1, "C": 0}, "B": {"C": 1, "A": 0}, "C": {"A": 1, "B": 0}}
GATES = [("dand2_2", "and2_1", "AB", 1), ("dand4_2", "and4_1", "ABCD", 1),
         ("dor2_2", "or2_1", "AB", 0), ("dor4_2", "or4_1", "ABCD", 0), ("dmaj3_2", "maj3_1", "ABC", MAJ),
         ("drand2_2", "and2_1", "AB", 1), ("drxor2_2", "xor2_1", "AB", 0), ("drha_2", "ha_1", "AB", 0, "SUM")]
STATIC = ["buf_4", "buf_8", "buf_16"]


def kit_netlist(cell):
    """Magic extraction (with C) of a kit cell from its own .mag, into build/compare/."""
    name = f"{KIT}__{cell}"
    mag = pdk() / "libs.ref" / KIT / "mag" / f"{name}.mag"
    if not mag.exists():
        raise VukkaError(f"kit cell {name} has no Magic view at {mag}")
    wd = workdir("compare", "kit")
    out = wd / f"{name}.c.spice"
    script = wd / f"extract_{name}.tcl"
    script.write_text(f"load {mag}\nselect top cell\nextract path {wd}\nextract all\n"
                      f"ext2spice lvs\next2spice cthresh 0\next2spice -o {out}\nquit -noprompt\n")
    run_tool([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(tech("magic", "sky130A.magicrc")),
              str(script)], cwd=wd)
    if not out.exists():
        raise VukkaError(f"Magic did not extract {name}")
    return out, name


def kit_area(cell):
    lef = (pdk() / "libs.ref" / KIT / "lef" / f"{KIT}.lef").read_text()
    m = re.search(rf"MACRO {KIT}__{cell}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)", lef)
    return float(m.group(1)) * float(m.group(2))


def kit_sim(cell, corners, inputs="A", other=1, out="X"):
    """A kit cell on the static bench of vukka sim (10 fF, 50 ps): each input in turn
    rises and falls with the others at `other` (a level, or {input: {other: level}});
    the worst arc over the inputs, at output `out`."""
    sp, name = kit_netlist(cell)
    ports, _ = lvs._subckt(sp, name)
    wave = sim.Wave(list(inputs))
    ph, t = SIM["phase"], SIM["phase"]
    ctl = [None]
    for i, a in enumerate(inputs):
        for n in inputs:
            wave.set(n, t, 0 if n == a else other[a][n] if isinstance(other, dict) else other)
        t += ph
        ta = wave.set(a, t, 1)
        tf = wave.set(a, t + ph, 0)
        ctl += [f"meas tran r{i} trig v({a}) val={{hl}} rise=1 td={ta:.4e} targ v({out}) val={{hl}} cross=1 td={ta:.4e}",
                f"meas tran f{i} trig v({a}) val={{hl}} fall=1 td={tf:.4e} targ v({out}) val={{hl}} cross=1 td={tf:.4e}",
                f"meas tran c{i} integ i(V{a}) from={ta - SIM['slew']:.4e} to={ta + ph / 4:.4e}"]
        if i == 0:
            ctl.append(f"meas tran q_vdd integ i(VsVPWR) from={t - ph / 2:.4e} to={t + 2 * ph:.4e}")
        t += 2 * ph
    ctl[0] = f"tran {SIM['slew'] / 10:.3e} {t:.4e}"
    ctl = "\n".join(ctl)
    lines = [f"Vs{n} {n} 0 {v}" for n, v in sim.SUPPLY_V.items()] + wave.sources()
    lines += [f"X1 {' '.join(ports)} {name}", f"CLX {out} 0 {SIM['load']:.3e}"]
    res = spice.run_corners("\n".join(lines), corners,
                            lambda c, vdd, tt: ctl.replace("{hl}", f"{vdd * SIM['delay_at']:g}"),
                            workdir("compare", cell), includes=[sp])
    out = {}
    for c in corners:
        vdd, m = spice.corner(c)[1], res[c]
        n = range(len(inputs))
        out[c] = {"a_y_r_ps": max(m[f"r{i}"] for i in n) * 1e12, "a_y_f_ps": max(m[f"f{i}"] for i in n) * 1e12,
                  "cin_fF": max(-m[f"c{i}"] for i in n) / vdd * 1e15, "energy_fJ": -m["q_vdd"] * vdd * 1e15}
    return out


def drive_claim(corner="tt"):
    """Seed claim: at equal input capacitance a footed domino buffer's pull-down drives
    50% more than a static buffer's 2:1 input stage. Recomputed on extracted netlists:
    dbuf_8's DYN pull-down (lvt evaluate + footer, W each) against the nmos of a static
    2:1 input inverter drawn now (not a library cell), each pulling its node from VDD with
    the input at VDD. The static stage is drawn at n 0.5 / p 1.0 um (its n at W/3 would fall
    under the 0.42 um model limit) and its current scaled to W of total gate width."""
    d = "dbuf_8"
    w = max(dw for kind, dw, _ in library.build(d).devices if kind == "nfet_lvt")   # its evaluate width
    wn, wp = 0.5, 1.0
    c = static_inv("cmp_inv", 1, wn, wp)
    gds = workdir("compare") / "cmp_inv.gds"
    c.save(gds)
    sp_s = lvs.extract(gds, "cmp_inv", workdir("compare"), mode="c")
    ps, _ = lvs._subckt(sp_s, "cmp_inv")
    sp_d, pd = margin.netlist(d)
    lines = [f"Vs{n} {n} 0 {v}" for n, v in sim.SUPPLY_V.items()] + ["Vhi hi 0 {vdd}"]
    conn = {p: p for p in pd}
    conn.update({"A": "hi", "CLK": "hi", "Y": "hi", "DYN": "dynd"})
    lines += ["X1 " + " ".join(conn[p] for p in pd) + f" {d}", "Vdd1 dynd 0 {vdd}"]
    conn = {p: p for p in ps}
    conn.update({"A": "hi", "Y": "ys"})
    lines += ["X2 " + " ".join(conn[p] for p in ps) + " cmp_inv", "Vys ys 0 {vdd}"]
    res = spice.run_corners("\n".join(lines), [corner], "op\nlet idom = i(Vdd1)\nlet istat = i(Vys)",
                            workdir("compare", "drive"), includes=[sp_d, sp_s], names=["idom", "istat"])[corner]
    idom, istat = abs(res["idom"]), abs(res["istat"]) * w / (wn + wp)
    return {"w": w, "idom_uA": idom * 1e6, "istat_uA": istat * 1e6, "gain": idom / istat - 1,
            "static": (wn, wp)}


def path_bench(tag, insts, includes, drive, held, out, corners, clk=None):
    """One transient on extracted netlists: instances [(subckt, ports, {port: net})]
    (other ports on their own nets: a supply name, or an unloaded node), `held` nets at a
    level, `drive` rising and falling, the bench load on `out`. With clk (a domino path):
    precharge, CLK rises, drive rises half a phase later (drive -> out), CLK falls
    (CLK-fall -> out, the precharge). Returns {corner: {rise_ps, fall_ps, energy_fJ}}:
    energy per cycle from VPWR and, for a domino path, the clock source; cin_fF: the
    charge the driven input takes on its rise, over VDD."""
    ph = SIM["phase"]
    names = [drive] + sorted(held) + ([clk] if clk else [])
    wave = sim.Wave(names)
    t = 2 * ph                       # the held levels settle first (slow static chains at ss)
    for n, v in held.items():
        wave.set(n, ph / 2, v)
    if clk:
        t0 = t
        wave.set(clk, t, 1)
        ta = wave.set(drive, t + ph / 2, 1)
        tf = wave.set(clk, t + ph, 0)
        wave.set(drive, t + ph, 0)
        fall = f"trig v({clk}) val={{hl}} fall=1 td={tf:.6e} targ v({out}) val={{hl}} fall=1 td={tf:.6e}"
        end = t + 2 * ph
    else:
        t0 = t - ph / 2
        ta = wave.set(drive, t, 1)
        tf = wave.set(drive, t + ph, 0)
        fall = f"trig v({drive}) val={{hl}} fall=1 td={tf:.6e} targ v({out}) val={{hl}} cross=1 td={tf:.6e}"
        end = t + 3 * ph             # a chain of slow static cells may take more than a phase
    ctl = [f"tran {SIM['slew'] / 10:.3e} {end:.6e}",
           f"meas tran rise trig v({drive}) val={{hl}} rise=1 td={ta:.6e} targ v({out}) val={{hl}} cross=1 td={ta:.6e}",
           f"meas tran fall {fall}",
           f"meas tran q_in integ i(V{drive}) from={ta - SIM['slew']:.6e} to={ta + ph / 4:.6e}",
           f"meas tran q_vdd integ i(VsVPWR) from={t0:.6e} to={end:.6e}"]
    if clk:
        ctl.append(f"meas tran q_clk integ i(V{clk}) from={t0:.6e} to={end:.6e}")
    lines = [f"Vs{n} {n} 0 {v}" for n, v in sim.SUPPLY_V.items()] + wave.sources()
    for k, (sub, ports, conn) in enumerate(insts):
        # a Vukka cell's inputs not named are low (never left floating)
        low = set(model.pins(sub)[0]) if sub in library.names() else set()
        lines.append(f"X{k} " + " ".join(conn.get(p, p if p in sim.SUPPLY_V else "0" if p in low
                                                   else f"{p.lower()}_{k}") for p in ports) + f" {sub}")
    lines.append(f"CLout {out} 0 {SIM['load']:.3e}")
    ctl = "\n".join(ctl)
    res = spice.run_corners("\n".join(lines), corners,
                            lambda c, vdd, tt: ctl.replace("{hl}", f"{vdd * SIM['delay_at']:g}"),
                            workdir("compare", tag), includes=includes)
    out_ = {}
    for c in corners:
        vdd, m = spice.corner(c)[1], res[c]
        e = -m["q_vdd"] * vdd - (m["q_clk"] * vdd if clk else 0)
        out_[c] = {"rise_ps": m["rise"] * 1e12, "fall_ps": m["fall"] * 1e12, "energy_fJ": e * 1e15,
                   "cin_fF": -m["q_in"] / vdd * 1e15}
    return out_


def _ours(cell):
    sp, ports = sim.netlist(cell)
    return sp, ports


def _kit(cell):
    sp, name = kit_netlist(cell)
    return sp, lvs._subckt(sp, name)[0], name


# arithmetic paths, each (title, Vukka instances, kit instances): the late input of an
# adder is its carry-in, so the paths run from it
ADDER_PATHS = [
    ("full adder, carry-in -> sum", "dfa_4", "CI_h", "S_l", {"A_h": 1, "B_l": 1}, "fa_1", "CIN", "SUM",
     {"A": 1, "B": 0}),
    ("full adder, carry-in -> carry", "dfa_4", "CI_h", "CO_h", {"A_h": 1, "B_l": 1}, "fa_1", "CIN", "COUT",
     {"A": 1, "B": 0}),
    ("full adder, A -> sum", "dfa_4", "A_h", "S_h", {"B_l": 1, "CI_l": 1}, "fa_1", "A", "SUM",
     {"B": 0, "CIN": 0}),
    ("half adder, A -> carry", "drha_2", "A_h", "C_h", {"B_h": 1}, "ha_1", "A", "COUT", {"B": 1}),
    ("sum (3-input XOR), C -> S", "drxor3_2", "C_h", "S_l", {"A_h": 1, "B_l": 1}, "fa_1", "CIN", "SUM",
     {"A": 1, "B": 0}),
]


def adder_rows(corners):
    """Single-cell arcs of the dual-rail adders against the kit's adders."""
    rows = []
    for title, d, a, y, held, k, ka, ky, kheld in ADDER_PATHS:
        sp, ports = _ours(d)
        ours = path_bench(f"{d}_{a}_{y}", [(d, ports, {a: a, y: y, "CLK": "clk", **{n: n for n in held}})],
                          [sp], a, held, y, corners, clk="clk")
        ksp, kports, kname = _kit(k)
        kit = path_bench(f"{k}_{ka}_{ky}", [(kname, kports, {ka: ka, ky: ky, **{n: n for n in kheld}})],
                         [ksp], ka, kheld, ky, corners)
        rows.append((title, d, library.build(d).W * r("height"), ours, k, kit_area(k), kit))
    return rows


def chain_rows(corners):
    """The Manchester chain's carry-in -> C4 against four fa_1 carries in series, and the
    4:2 compressor's X3 -> S (through both of its adders: X3 -> S1 -> S) against two fa_1
    in series (CIN -> SUM -> CIN -> SUM)."""
    rows = []
    sp, ports = _ours("dmcc4_2")
    held = {"P0": 1, "P1": 1, "P2": 1, "P3": 1}
    ours = path_bench("dmcc4_2_chain", [("dmcc4_2", ports, {"CI": "ci", "C4": "c4", "CLK": "clk",
                                                             **{n: n.lower() for n in held}})],
                      [sp], "ci", {n.lower(): v for n, v in held.items()}, "c4", corners, clk="clk")
    ksp, kports, kname = _kit("fa_1")
    insts = [(kname, kports, {"A": "hi", "B": "lo", "CIN": "ci" if k == 0 else f"c{k}", "COUT": f"c{k + 1}"})
             for k in range(4)]
    kit = path_bench("fa_1_chain4", insts, [ksp], "ci", {"hi": 1, "lo": 0}, "c4", corners)
    rows.append(("4-bit carry chain, carry-in -> C4", "dmcc4_2", library.build("dmcc4_2").W * r("height"), ours,
                 "4 x fa_1 (CIN -> COUT)", 4 * kit_area("fa_1"), kit))
    sp, ports = _ours("dcmp42_4")
    held = {"X1_h": 1, "X2_l": 1, "X4_h": 1, "CI_l": 1}
    # X3 rises into 1 + 0: S1 = 0 (S1_l rises), then S1 + X4 + CI = 0 + 1 + 0: S = 1 (S_h rises)
    ours = path_bench("dcmp42_4_x3_s", [("dcmp42_4", ports, {"X3_h": "x3_h", "S_h": "s_h", "CLK": "clk",
                                                              **{n: n.lower() for n in held}})],
                      [sp], "x3_h", {n.lower(): v for n, v in held.items()}, "s_h", corners, clk="clk")
    insts = [(kname, kports, {"A": "hi", "B": "lo", "CIN": "x3", "SUM": "s1"}),
             (kname, kports, {"A": "hi", "B": "lo", "CIN": "s1", "SUM": "s"})]
    kit = path_bench("fa_1_x2", insts, [ksp], "x3", {"hi": 1, "lo": 0}, "s", corners)
    rows.append(("4:2 compressor, X3 -> S (through both adders)", "dcmp42_4",
                 library.build("dcmp42_4").W * r("height"), ours, "2 x fa_1 (CIN -> SUM)", 2 * kit_area("fa_1"), kit))
    return rows


def path_table(rows, corners):
    L = []
    for c in corners:
        L += [f"### {c}", "", "| path | Vukka | area um^2 | Cin fF | domino ps (data / precharge) | energy fJ/op | "
              "kit | area um^2 | Cin fF | kit ps (rise / fall) | energy fJ/op | vs kit: delay | vs kit: area |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for title, d, ad, o, k, ak, kk in rows:
            oc, kc = o[c], kk[c]
            kd = max(kc["rise_ps"], kc["fall_ps"])
            L.append(f"| {title} | {d} | {ad:.1f} | {oc['cin_fF']:.2f} | {oc['rise_ps']:.1f} / {oc['fall_ps']:.1f} | "
                     f"{oc['energy_fJ']:.1f} | {k} | {ak:.1f} | {kc['cin_fF']:.2f} | {kc['rise_ps']:.1f} / "
                     f"{kc['fall_ps']:.1f} | {kc['energy_fJ']:.1f} | {kd / oc['rise_ps']:.2f}x faster | {ad / ak:.1f}x |")
        L.append("")
    return L


def write(corners=("tt", "ss")):
    corners = list(corners)
    ours = {n: sim.run(n, corners) for n, _ in PAIRS}
    stat = {n: sim.run(n, corners) for n in STATIC}
    kit = {k: kit_sim(k, corners) for _, k in PAIRS}
    H = r("height")
    L = ["# Vukka against the kit", "",
         f"Generated by `vukka compare` ({datetime.date.today()}). Every netlist is a Magic extraction "
         "with parasitic C (kit cells from the kit's own Magic views, read at run time); one bench: "
         f"input slew {SIM['slew'] * 1e12:.0f} ps (0-100 %), load {SIM['load'] * 1e15:.0f} fF, delays "
         "between 50 % points, energy per cycle from the VPWR supply (domino: plus the clock pin's "
         "share, listed apart). Models: the kit's combined/continuous library. Nothing here is a pass mark.",
         "", "## Footed domino buffers against sky130_fd_sc_hd buffers", ""]
    for c in corners:
        L += [f"### {c} ({spice.corner(c)[1]} V, {spice.corner(c)[2]} C)", "",
              "| cell | area um^2 | Cin A fF | CLK-rise->Y ps | A-rise->Y ps | precharge CLK-fall->Y ps | "
              "kit A->X rise ps | kit A->X fall ps | energy fJ/cycle (+clock) | speed-up (kit rise / A->Y) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for d, k in PAIRS:
            o, kk = ours[d]["corners"][c], kit[k][c]
            ad = library.build(d).W * H
            L.append(f"| {d} | {ad:.1f} | {o['cin_fF']} | {o['clk_y_ps']} | {o['a_y_ps']} | {o['pre_y_ps']} | | | "
                     f"{o['energy_fJ']} (+{o['clk_energy_fJ']}) | {kk['a_y_r_ps'] / o['a_y_ps']:.2f}x |")
            L.append(f"| {KIT}__{k} | {kit_area(k):.1f} | {kk['cin_fF']:.2f} | | | | {kk['a_y_r_ps']:.1f} | "
                     f"{kk['a_y_f_ps']:.1f} | {kk['energy_fJ']:.2f} | |")
        L.append("")
        L += ["Vukka's own static buffers on the same bench:", "",
              "| cell | area um^2 | Cin fF | A->Y rise ps | A->Y fall ps | energy fJ/cycle |", "|---|---|---|---|---|---|"]
        for n in STATIC:
            o = stat[n]["corners"][c]
            L.append(f"| {n} | {library.build(n).W * H:.1f} | {o['cin_fF']} | {o['a_y_r_ps']} | {o['a_y_f_ps']} | "
                     f"{o['energy_fJ']} |")
        L.append("")
    L += ["## Domino gates against sky130_fd_sc_hd gates", "",
          "Static kit cells: the worst arc over their inputs (the others at the level that lets "
          "the input through). Domino: CLK rise to Y with the inputs already high, and input A's "
          "rise to Y in evaluate; energy per cycle with the clock pin's share added.", ""]
    gates = {d: sim.run(d, corners) for d, *_ in GATES}
    kitg = {g[1]: kit_sim(g[1], corners, *g[2:]) for g in GATES}
    for c in corners:
        L += [f"### {c}", "", "| cell | area um^2 | Cin fF | delay ps | energy fJ/op | vs kit: delay | vs kit: area |",
              "|---|---|---|---|---|---|---|"]
        for d, k, *_ in GATES:
            o, kk = gates[d]["corners"][c], kitg[k][c]
            ad, ak = library.build(d).W * H, kit_area(k)
            kd = max(kk["a_y_r_ps"], kk["a_y_f_ps"])
            L.append(f"| {d} | {ad:.1f} | {o['cin_fF']} | CLK {o['clk_y_ps']} / A {o['a_y_ps']} | "
                     f"{o['energy_fJ'] + o['clk_energy_fJ']:.1f} | {kd / max(o['clk_y_ps'], o['a_y_ps']):.2f}x faster | "
                     f"{ad / ak:.1f}x |")
            L.append(f"| {KIT}__{k} | {ak:.1f} | {kk['cin_fF']:.2f} | rise {kk['a_y_r_ps']:.1f} / fall "
                     f"{kk['a_y_f_ps']:.1f} | {kk['energy_fJ']:.1f} | | |")
        L.append("")
    L += ["## Dual-rail adders and carry chains against sky130_fd_sc_hd adders", "",
          "One path per row on one bench: the other inputs held at a valid code that lets the "
          "driven input decide the output (the kit's at the levels that do the same). Domino: "
          "the input rises half a phase after CLK, so the delay is the data arc, and CLK fall -> "
          "output fall is the precharge; energy per cycle from VPWR and the clock source. Kit: "
          "the worse of the output's rise and fall. Paths through several cells chain the "
          "extracted cells themselves.", ""]
    L += path_table(adder_rows(corners) + chain_rows(corners), corners)
    lat = {n: sim.run(n, corners) for n in library.names() if library.is_latch(n)}
    if lat:
        L += ["## Boundary latch: setup and hold", "",
              "Setup: the least time D (a domino output) may rise before CLK falls and still be held; "
              "hold: the earliest D may fall after CLK falls (negative: before) with the 1 still held. "
              "Found by vukka sim on a 10 ps grid at the bench slew and load. A domino D falls only "
              "after its own precharge delay (dbuf_2's CLK-fall -> Y-fall, same bench), so the hold "
              "margin is that delay minus the hold.", "",
              "| cell | corner | D->Q ps | CLK->Q ps | setup ps | hold ps | dbuf_2 precharge ps | hold margin ps |",
              "|---|---|---|---|---|---|---|---|"]
        for n, rep in lat.items():
            for c in corners:
                o, pre = rep["corners"][c], ours["dbuf_2"]["corners"][c]["pre_y_ps"]
                L.append(f"| {n} | {c} | {o['dq_ps']} | {o['clkq_ps']} | {o['setup_ps']} | {o['hold_ps']} | "
                         f"{pre} | {pre - o['hold_ps']:.1f} |")
        L.append("")
    dc = drive_claim("tt")
    sp = [kit[k]["tt"]["a_y_r_ps"] / ours[d]["corners"]["tt"]["a_y_ps"] for d, k in PAIRS]
    trips = sim.trip_points(["dbuf_8", "buf_8"])
    L += ["## Seed claims, recomputed", "",
          f"- Domino 1.5x to 2.5x faster than static: the data arc (A rise to Y) of dbuf_2/4/8 against the "
          f"rising delay of buf_1/2/4 at tt gives {', '.join(f'{s:.2f}x' for s in sp)} "
          f"(at equal load; the kit cells are smaller, so this is not at equal area or input capacitance).",
          f"- Drive at equal input capacitance: dbuf_8's pull-down (lvt evaluate + lvt footer, {dc['w']} um "
          f"each) sinks {dc['idom_uA']:.0f} uA from DYN at VDD; the nmos of a static 2:1 input stage "
          f"(drawn {dc['static'][0]} n / {dc['static'][1]} p, current scaled to the same {dc['w']} um of gate) "
          f"sinks {dc['istat_uA']:.0f} uA: "
          f"{dc['gain'] * 100:+.0f} % (the seed says +50 % for equal device types; here the evaluate stack is lvt).",
          f"- Switching point: dbuf_8 switches at A = {trips['dbuf_8']:.3f} V, Vukka's static buf_8 at "
          f"{trips['buf_8']:.3f} V (tt, DC, extracted).", ""]
    atomic_write(ROOT / "reports" / "compare.md", "\n".join(L))
    return "\n".join(L)
