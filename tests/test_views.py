"""Views (issue 6): Liberty and LEF regenerated equal the committed ones; OpenSTA and Yosys
read every Liberty and OpenSTA times a domino chain (evaluate and precharge); one arc per
cell re-simulated by the independent `vukka sim` bench lands within 10 % of its table;
damaged copies (a LEF pin moved, a Liberty delay halved) are caught; bad input gives a
clear error and leaves the merged files alone."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vukka import characterize as ch, datasheet, lef, liberty, library, sim, sdc
from vukka.spec import SIM
from vukka.tools import VukkaError, ROOT, pdk, run, tool

CASES = ROOT / "tests" / "cases"
CELLS = library.names()
ARC_CELLS = [c for c in CELLS if ch.pins(c)[0]]
CORNERS = list(ch.LIB_CORNERS)
TOL = 0.10
HANG_GUARD = 600     # s: stops a tool that hangs; no test passes or fails by time


def committed(corner):
    return liberty.lib_path(corner)


@pytest.fixture(scope="session")
def regenerated(characterised):
    """The whole library characterised now (by the background run, in its own build
    folder: the `characterised` path, see conftest.py) and merged in memory."""
    out = {liberty.lib_path(c).name: liberty.merged(CELLS, c, libdir=characterised) for c in CORNERS}
    out[lef.lef_path().name] = lef.merged(CELLS, libdir=characterised)
    return out


@pytest.mark.parametrize("name", [liberty.lib_path(c).name for c in CORNERS] + [lef.lef_path().name])
def test_committed_equals_regenerated(regenerated, name):
    path = ROOT / "lib" / name
    assert path.exists(), f"{path} is not committed (make lib)"
    assert path.read_text() == regenerated[name], f"{path} differs from the regenerated one (make lib)"


# ---- the Liberty as other tools read it ----------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_domino_chain(corner, tmp_path):
    sdc_file = sdc.write("domino_chain", tmp_path / "domino_chain.sdc")
    tcl = f"set LIB {committed(corner)}\nset SDC {sdc_file}\nsource {CASES / 'domino_chain.tcl'}\n"
    p = run([tool("sta"), "-no_init", "-no_splash", "-exit"], stdin=tcl, split_stderr=True, hang_guard=HANG_GUARD)
    out = p.stdout + p.stderr
    assert not re.search(r"(?m)^(Error|Warning)", out), out
    # evaluate arc: CLK rise -> Y rise of the first stage, then the data arcs
    assert re.search(r"\^ u1/CLK \(dbuf_2\)\n.*\^ u1/Y \(dbuf_2\)\n.*\^ u2/Y \(dbuf_4\)", out), out
    # precharge arc: CLK fall -> Y fall, checked at the next stage's input
    assert re.search(r"v u1/CLK \(dbuf_2\)\n.*v u1/Y \(dbuf_2\)\n.*v u2/A \(dbuf_4\)", out), out
    assert "library setup time" in out and "library hold time" in out
    assert "(VIOLATED)" not in out.split("Required")[0], out          # timing met at 250 MHz
    # pulse widths are checked (2 ns phases at 250 MHz)
    assert not re.search(r"CLK \((high|low)\).*VIOLATED", out), out


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(corner):
    for args in (["-lib"], []):
        p = run([tool("yosys"), "-q", "-p", f"read_liberty {' '.join(args)} {committed(corner)}"],
                split_stderr=True, hang_guard=HANG_GUARD)
        assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr


def test_liberty_header_and_pins():
    lib = liberty.parse(committed("tt").read_text())
    a = lib.attrs
    assert (a["time_unit"], a["capacitive_load_unit"], a["leakage_power_unit"]) == ("1ns", ['1, "pf"'], "1nW")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall"):
        assert float(a[k]) == 50
    assert float(a["slew_lower_threshold_pct_rise"]) == 20 and float(a["slew_upper_threshold_pct_fall"]) == 80
    assert sorted(c.arg for c in lib.find("cell")) == CELLS
    funcs = {}
    for c in lib.find("cell"):
        pg = {g.arg: g.attrs["pg_type"] for g in c.find("pg_pin")}
        assert pg.get("VPWR") == "primary_power" and pg.get("VGND") == "primary_ground", c.arg
        assert {k: pg[k] for k in ("VPB", "VNB") if k in pg} == {k: v for k, v in
                                                                 (("VPB", "nwell"), ("VNB", "pwell")) if k in pg}
        for p in c.find("pin"):
            assert p.attrs.get("related_power_pin") == "VPWR" and p.attrs.get("related_ground_pin") == "VGND", \
                (c.arg, p.arg)
            if "function" in p.attrs:
                funcs[(c.arg, p.arg)] = p.attrs["function"]
    assert funcs[("inv_1", "Y")] == "!A" and funcs[("buf_4", "Y")] == "A"
    assert funcs[("tie_1", "HI")] == "1" and funcs[("tie_1", "LO")] == "0"
    assert funcs[("dbuf_2", "Y")] == "(A)&CLK"
    # domino: three kinds of arc; footless: no evaluate arc, low-in-precharge checks
    for cell in CELLS:
        if not library.is_domino(cell):
            continue
        c = lib.find("cell", cell)[0]
        ins, outs, _ = ch.pins(cell)
        want = {"combinational_rise", "falling_edge"} | ({"rising_edge"} if library.is_footed(cell) else set())
        for o in outs:       # every output of a dual-rail cell too
            kinds = {t.attrs["timing_type"] for t in c.find("pin", o)[0].find("timing")}
            assert kinds == want, (cell, o, kinds)
        checks = {t.attrs["timing_type"] for t in c.find("pin", ins[0])[0].find("timing")}
        assert checks == {"setup_falling", "hold_falling"} | (set() if library.is_footed(cell) else {"hold_rising"})
        clk = c.find("pin", "CLK")[0].attrs
        assert clk["clock"] == "true" and float(clk["min_pulse_width_high"]) > 0 and float(clk["min_pulse_width_low"]) > 0
    # the boundary latch: a latch group, D -> Q while open, CLK rise -> Q, checks on CLK fall
    for cell in [n for n in CELLS if library.is_latch(n)]:
        c = lib.find("cell", cell)[0]
        assert c.find("latch")[0].attrs == {"enable": "CLK", "data_in": "D"}, cell
        q = c.find("pin", "Q")[0]
        assert q.attrs["function"] == "IQ"
        assert {t.attrs["related_pin"]: t.attrs["timing_type"] for t in q.find("timing")} == \
            {"D": "combinational", "CLK": "rising_edge"}
        assert {t.attrs["timing_type"] for t in c.find("pin", "D")[0].find("timing")} == {"setup_falling", "hold_falling"}
    # flip-flops: an ff group with a clear, CLK rise -> Q, R -> Q (clear), checks on the CLK rise
    flops = [n for n in CELLS if library.is_flop(n)]
    assert flops
    for cell in flops:
        c = lib.find("cell", cell)[0]
        assert c.find("ff")[0].attrs == {"next_state": "D", "clocked_on": "CLK", "clear": "R"}, cell
        q = c.find("pin", "Q")[0]
        assert q.attrs["function"] == "IQ"
        assert {t.attrs["related_pin"]: t.attrs["timing_type"] for t in q.find("timing")} == \
            {"CLK": "rising_edge", "R": "clear"}
        assert {t.attrs["timing_type"] for t in c.find("pin", "D")[0].find("timing")} == {"setup_rising", "hold_rising"}
        assert {t.attrs["timing_type"] for t in c.find("pin", "R")[0].find("timing")} == \
            {"recovery_rising", "removal_rising"}
    # a binate input (XOR): a positive- and a negative-unate group, the positive one first
    x = lib.find("cell", "xor2_1")[0].find("pin", "Y")[0].find("timing", related_pin="A")
    assert [t.attrs["timing_sense"] for t in x] == ["positive_unate", "negative_unate"]


# ---- an independent bench against the tables -----------------------------------------
def table_arc(lib_text, cell):
    """The table value (ps) of the arc `vukka sim` measures: the first input rising, at
    the sim bench's slew (0-100 % ramp, so x 0.6 for 20-80 %) and load, interpolated."""
    lib = liberty.parse(lib_text)
    first = sim.model.pins(cell)[0][0]
    out = ch.pins(cell)[1][0]
    if library.is_flop(cell):     # vukka sim measures a flop's CLK rise -> Q rise
        first = "CLK"
    t = lib.find("cell", cell)[0].find("pin", out)[0].find("timing", related_pin=first)[0]
    name = "cell_rise" if t.attrs.get("timing_sense", "positive_unate") == "positive_unate" else "cell_fall"
    i1, i2, rows = liberty.table(t.find(name)[0])
    return ch.interp(rows, i1, i2, SIM["slew"] * 0.6 * 1e9, SIM["load"] * 1e12) * 1e3


@pytest.fixture(scope="session")
def resim(simulated):
    """The arc each cell's vukka sim run measures, at tt (the session's shared run)."""
    out = {}
    for cell in ARC_CELLS:
        r = simulated(cell)["corners"]["tt"]
        out[cell] = r.get("a_y_ps") or r.get("a_y_r_ps") or r.get("dq_ps") or r.get("clkq_r_ps")
    return out


def resim_problems(lib_text, resim, cells):
    bad = []
    for cell in cells:
        tab, got = table_arc(lib_text, cell), resim[cell]
        if abs(tab - got) > TOL * abs(got):
            bad.append(f"{cell}: table {tab:.1f} ps, re-simulated {got:.1f} ps")
    return bad


def test_resimulated_arc_within_10pct(resim):
    assert resim_problems(committed("tt").read_text(), resim, ARC_CELLS) == []


def test_halved_delay_is_caught(resim):
    text = committed("tt").read_text()
    start = text.index('cell ("dbuf_2")')
    m = re.compile(r'related_pin : "A";.*?cell_rise \("del_7_7"\) \{.*?values \((.*?)\);', re.S).search(text, start)
    halved = re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group(0)) / 2:.4f}", m.group(1))
    damaged = text[:m.start(1)] + halved + text[m.end(1):]
    assert resim_problems(damaged, resim, ["dbuf_2"]) and not resim_problems(text, resim, ["dbuf_2"])


# ---- LEF against the layout ---------------------------------------------------------
def test_lef_pins_are_layout_pin_shapes():
    text = lef.lef_path().read_text()
    w, h = ch.library.build("inv_1").W, ch.library.build("inv_1").H
    assert text.split("MACRO")[0].count("SITE vukka") == 1
    assert re.search(r"SITE vukka\n  CLASS CORE ;\n  SIZE 0.460 BY 5.440 ;\n  SYMMETRY X Y ;", text)
    assert f"MACRO inv_1\n  CLASS CORE ;\n  FOREIGN inv_1 ;\n  ORIGIN 0.000 0.000 ;\n  SIZE {w:.3f} BY {h:.3f} ;" in text
    assert "MACRO tap_1\n  CLASS CORE WELLTAP" in text and "MACRO fill_1\n  CLASS CORE SPACER" in text
    assert lef.check(text, CELLS) == []


def test_moved_lef_pin_is_caught():
    text = lef.lef_path().read_text()
    m = re.search(r"(PIN A\n(?:.*\n)*?\s+RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text[text.index("MACRO dbuf_4"):])
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    s = text.index("MACRO dbuf_4") + m.start(2)
    damaged = text[:s] + f"{x0:.3f} {y0 + 0.34:.3f} {x1:.3f} {y1 + 0.34:.3f}" + text[s + len(" ".join(m.groups()[1:])):]
    bad = lef.check(damaged, ["dbuf_4"])
    assert bad and bad[0].startswith("dbuf_4/A"), bad


# ---- bad input ----------------------------------------------------------------------
def test_unknown_corner():
    with pytest.raises(VukkaError, match="unknown corner 'nokit'"):
        ch.run(["inv_1"], "tt,nokit")
    with pytest.raises(VukkaError, match="not a Liberty corner"):
        ch.run(["inv_1"], "ff_hot")


def vukka_lib(*args, env):
    """`vukka lib` in a process of its own (its own build folder: env's VUKKA_BUILD)."""
    return subprocess.run([sys.executable, "-m", "vukka.cli", "lib", *args], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, **env), timeout=HANG_GUARD)


def error_line(p):
    """The one error line of a failed command (progress lines come before it), no traceback."""
    assert "Traceback" not in p.stderr, p.stderr
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("vukka:")]
    assert len(errors) == 1 and p.stderr.strip().splitlines()[-1] == errors[0], p.stderr
    return errors[0]


def no_views(build, cell):
    d = build / "lib" / cell
    return not d.exists() or not [q for q in d.iterdir() if q.name in (f"{cell}.json", f"{cell}.lef")
                                  or re.fullmatch(rf"{cell}__.*\.lib", q.name)]


def kit_with_broken_ss(dst):
    """A kit (PDK_ROOT dst, sky130A) that is the real one but for its ss fet parameters,
    where the nfet_01v8 threshold shift is not a number (inf * inf): ngspice cannot load
    the models at ss; tt is untouched. Every other file is a link to the real kit."""
    real, top = pdk(), Path(dst) / "sky130A"
    own = [Path("."), Path("libs.tech"), Path("libs.tech/combined"), Path("libs.tech/combined/continuous")]
    damaged = Path("libs.tech/combined/continuous/parameters_fet_ss.spice")
    for rel in own:
        (top / rel).mkdir(parents=True, exist_ok=True)
        for e in (real / rel).iterdir():
            if rel / e.name not in own and rel / e.name != damaged:
                os.symlink(e, top / rel / e.name)
    text, n = re.subn(r"(?m)^\.param sw_vth0_sky130_fd_pr__nfet_01v8 = .*$",
                      ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {1e300*1e300}", (real / damaged).read_text())
    assert n == 1
    (top / damaged).write_text(text)
    return Path(dst)


def test_failing_simulation_names_cell_and_corner(tmp_path):
    """A real simulation failure: inv_2 at tt and ss on a kit whose ss models ngspice
    cannot load; the error names the cell and the corner, and nothing is written."""
    kit = kit_with_broken_ss(tmp_path / "kit")
    build = tmp_path / "build"
    p = vukka_lib("inv_2", "-c", "tt,ss", env={"PDK_ROOT": str(kit), "VUKKA_BUILD": str(build)})
    assert p.returncode == 2, p.stderr
    line = error_line(p)
    assert re.match(r"vukka: error: cell inv_2: corner ss: simulation failed \(circuit not parsed", line), line
    assert no_views(build, "inv_2")


def test_lvs_failure_is_reported(tmp_path):
    """A real LVS failure: a copy of inv_1 (its own cells folder, VUKKA_ROOT) whose
    hand-written schematic has the nmos's gate and drain swapped."""
    root, build = tmp_path / "root", tmp_path / "build"
    (root / "cells").mkdir(parents=True)
    for ext in ("py", "v", "cdl"):
        shutil.copy(ROOT / "cells" / f"inv_1.{ext}", root / "cells")
    cdl = root / "cells" / "inv_1.cdl"
    good = cdl.read_text()
    bad = good.replace("XMN Y A VGND VNB", "XMN A Y VGND VNB")
    assert bad != good
    cdl.write_text(bad)
    p = vukka_lib("inv_1", "-c", "tt", env={"VUKKA_ROOT": str(root), "VUKKA_BUILD": str(build)})
    assert p.returncode == 2, p.stderr
    line = error_line(p)
    assert line.startswith("vukka: error: cell inv_1: LVS fails (") and line.endswith("; not characterised"), line
    assert no_views(build, "inv_1")


def test_merge_is_all_or_nothing(tmp_path, characterised):
    (tmp_path / "vukka__tt_025C_1v80.lib").write_text("old\n")
    # ff_hot was never characterised: the tt library must not be written either
    with pytest.raises(VukkaError, match="corner ff_hot"):
        liberty.merge(CELLS, ["tt", "ff_hot"], outdir=tmp_path, libdir=characterised)
    assert (tmp_path / "vukka__tt_025C_1v80.lib").read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["vukka__tt_025C_1v80.lib"]


# ---- datasheet ------------------------------------------------------------------------
def test_datasheet(characterised):
    md = datasheet.text("dbuf_2", margins=False, libdir=characterised)
    for part in ("# dbuf_2", "## Pins", "## Devices", "XMFT", "nfet_01v8_lvt", "(evaluate)", "(precharge)",
                 "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        assert part in md
    png = datasheet.picture("dbuf_2")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
