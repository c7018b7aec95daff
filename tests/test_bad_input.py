"""Bad input: one-line error, non-zero exit, nothing half-written."""
import ctypes
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from vukka import lef, liberty, rules
from vukka.tools import BUILD, ROOT, VukkaError

# a hang guard for the commands run here: it stops a command that has stopped; no test
# passes or fails by how long a command takes
HANG_GUARD = 600


def vukka(*args, env=None, cwd=ROOT):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], capture_output=True, text=True, env=e,
                          cwd=cwd, timeout=HANG_GUARD)


def one_error_line(p):
    """The command's stderr is one line, `vukka: error: ...`, and no traceback."""
    lines = p.stderr.strip().splitlines()
    assert "Traceback" not in p.stderr, p.stderr
    assert len(lines) == 1 and lines[0].startswith("vukka: error: "), p.stderr
    return lines[0]


def test_unknown_cell():
    p = vukka("draw", "nand9_7")
    assert p.returncode != 0
    assert "unknown cell 'nand9_7'" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not (BUILD / "nand9_7.gds").exists()


def test_missing_pdk_root():
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "vukka.cli", "verify", "inv_1"], capture_output=True, text=True, env=e,
                       cwd=ROOT, timeout=HANG_GUARD)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr


def test_pdk_that_is_not_a_kit():
    """PDK=nokit: the kit's folder is not there; the one-line error of tools.pdk()."""
    p = vukka("verify", "inv_1", env={"PDK": "nokit"})
    assert p.returncode == 2
    line = one_error_line(p)
    assert "nokit has no libs.tech: not a sky130A kit" in line, line


def test_missing_tool():
    p = vukka("verify", "inv_1", env={"PATH": os.path.dirname(sys.executable)})
    assert p.returncode != 0 and "not on PATH" in p.stderr


def test_missing_rule():
    with pytest.raises(rules.RuleError, match="not in the rule table"):
        rules.r("poly.99")


# ---- rule values: the checker on copies of the table (rules.py itself is never edited) ----
def with_rule(name, value):
    t = dict(rules.RULES)
    t[name] = rules.Rule(value, t[name].rid, t[name].what)
    return t


def test_rule_table_as_committed_passes():
    rules.check()


@pytest.mark.parametrize("bad", [0, 0.0, -0.0, -0.21, -math.ulp(0.0), "0.21", True, False, None,
                                 math.nan, math.inf])
def test_rule_value_not_a_positive_number(bad):
    with pytest.raises(rules.RuleError) as e:
        rules.check(with_rule("poly.space", bad))
    assert str(e.value) == f"rule 'poly.space' (poly.2) = {bad!r}: not a positive number (vukka/rules.py)"


@pytest.mark.parametrize("good", [math.ulp(0.0), 0.005, 1])
def test_rule_value_smallest_positive_passes(good):
    rules.check(with_rule("poly.space", good))


@pytest.mark.parametrize("name,bad", [("track.pitch", 0), ("track.pitch", -0.34), ("track.pitch", "0.34"),
                                      ("tracks", None), ("tracks", True), ("site.name", ""), ("site.name", 0)])
def test_template_value_checked(name, bad):
    t = dict(rules.TEMPLATE, **{name: bad})
    with pytest.raises(rules.RuleError, match=rf"^template '{re.escape(name)}' = .*\(vukka/rules\.py\)$"):
        rules.check(template=t)
    rules.check(template=dict(rules.TEMPLATE, **{name: "vukka" if name == "site.name" else math.ulp(0.0)}))


def test_cli_checks_the_rule_table():
    """The command line checks the table it draws from before any command: a bad value
    (here set in the subprocess's memory) is a one-line error, exit 2, nothing drawn."""
    code = ("import sys; from vukka import rules, cli; "
            "rules.RULES['poly.space'] = rules.Rule(-0.21, 'poly.2', 'min poly spacing'); "
            "sys.exit(cli.main(['draw', 'inv_1']))")
    e = dict(os.environ, VUKKA_BUILD=str(BUILD / "bad_rule"))
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=e, cwd=ROOT,
                       timeout=HANG_GUARD)
    assert p.returncode == 2
    assert one_error_line(p) == ("vukka: error: rule 'poly.space' (poly.2) = -0.21: not a positive number "
                                 "(vukka/rules.py)")
    assert not (BUILD / "bad_rule" / "inv_1.gds").exists()


# ---- broken cell scripts, in a cells folder of their own (VUKKA_ROOT) -------------------
BROKEN = {
    "syntax_1": "from vukka.families import static_inv\n\n\ndef build(:\n    return None\n",
    "raises_1": ("from vukka.families import static_inv\n\n\ndef build():\n"
                 "    wn = 0.65 / 0\n    return static_inv('raises_1', nf=1, wn=wn, wp=1.0)\n"),
    "loadfail_1": "import vukka\nWIDTH = {}['wn']\n\n\ndef build():\n    return None\n",
}


@pytest.fixture
def broken_root(tmp_path):
    (tmp_path / "cells").mkdir()
    for n, text in BROKEN.items():
        (tmp_path / "cells" / f"{n}.py").write_text(text)
    return tmp_path


@pytest.mark.parametrize("cell,where,what", [
    ("syntax_1", "cells/syntax_1.py:4", "syntax error"),
    ("raises_1", "cells/raises_1.py:5", "ZeroDivisionError while drawing: float division by zero"),
    ("loadfail_1", "cells/loadfail_1.py:2", "KeyError while loading: 'wn'"),
])
def test_broken_cell_script(broken_root, cell, where, what):
    p = vukka("draw", cell, env={"VUKKA_ROOT": str(broken_root)})
    assert p.returncode == 2
    line = one_error_line(p)
    assert line.startswith(f"vukka: error: {where}: {what}"), line
    assert not list(broken_root.rglob("*.gds")), list(broken_root.rglob("*.gds"))


# ---- merged views: all of one generation, whatever stops the merge --------------------------
MERGE_CELLS = ["inv_1", "inv_2"]


@pytest.fixture
def merge_dirs(tmp_path):
    """A folder of per-cell results (text the merge only concatenates) and an output
    folder holding an older merged set."""
    src, out = tmp_path / "results", tmp_path / "lib"
    for c in MERGE_CELLS:
        (src / c).mkdir(parents=True)
        for cn in ("tt", "ss", "ff"):
            name = liberty.ch.corner_name(cn)
            (src / c / f"{c}__{name}.lib").write_text(f"    cell (\"{c}\") {{ /* new {name} */ }}\n")
        (src / c / f"{c}.lef").write_text(f"MACRO {c}\nEND {c}\n")
    out.mkdir()
    paths = [liberty.lib_path(cn, out) for cn in ("tt", "ss", "ff")] + [lef.lef_path(out)]
    for p in paths:
        p.write_text(f"old {p.name}\n")
    return src, out, paths


def old_set_intact(out, paths):
    assert sorted(out.iterdir()) == sorted(paths), sorted(out.iterdir())   # no temp or backup left
    for p in paths:
        assert p.read_text() == f"old {p.name}\n", p


def test_merge_writes_one_generation(merge_dirs):
    src, out, paths = merge_dirs
    wrote = liberty.merge(MERGE_CELLS, ["tt", "ss", "ff"], outdir=out, libdir=src)
    assert sorted(wrote) == sorted(paths) and sorted(out.iterdir()) == sorted(paths)
    for p in paths:
        assert not p.read_text().startswith("old") and (p.stat().st_mode & 0o777) == 0o644, p
    assert "new tt_025C_1v80" in paths[0].read_text() and "MACRO inv_2" in paths[3].read_text()


def test_merge_interrupted_in_the_renames_keeps_the_old_set(merge_dirs, monkeypatch):
    """Ctrl-C in the middle of the renames (after the three Liberty files, at the LEF):
    the three already renamed are put back, so lib/ holds the old set whole."""
    src, out, paths = merge_dirs
    real = os.replace

    def replace(a, b):
        if Path(b) == paths[-1] and Path(a).name.endswith(".tmp"):
            raise KeyboardInterrupt
        return real(a, b)
    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(KeyboardInterrupt):
        liberty.merge(MERGE_CELLS, ["tt", "ss", "ff"], outdir=out, libdir=src)
    monkeypatch.undo()
    old_set_intact(out, paths)


def test_merge_failing_rename_keeps_the_old_set(merge_dirs):
    """A real failure of the last rename (the LEF's place is a folder): one-line error,
    and the Liberty files already renamed are put back."""
    src, out, paths = merge_dirs
    paths[-1].unlink()
    paths[-1].mkdir()
    (paths[-1] / "keep").write_text("x")
    with pytest.raises(VukkaError, match=r"could not write .*vukka\.lef: .*; none of the 4 file\(s\) was changed"):
        liberty.merge(MERGE_CELLS, ["tt", "ss", "ff"], outdir=out, libdir=src)
    assert sorted(out.iterdir()) == sorted(paths)
    for p in paths[:-1]:
        assert p.read_text() == f"old {p.name}\n", p
    assert [q.name for q in paths[-1].iterdir()] == ["keep"]


# ---- Ctrl-C during a real `vukka lib` --------------------------------------------------------
def _procs_in(folder):
    """Processes whose working folder is inside folder (tools left running)."""
    out = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                cwd = os.readlink(d / "cwd")
            except OSError:
                continue
            if cwd == str(folder) or cwd.startswith(str(folder) + "/"):
                out.append(d.name)
    return out


def _sigint_to_a_worker_thread(pid):
    """SIGINT to one thread of pid other than its main thread (tgkill), as a kernel may
    deliver a Ctrl-C meant for the process: Python acts on it only in the main thread,
    which must then not sleep until the work is done."""
    libc = ctypes.CDLL(None, use_errno=True)
    tids = sorted(int(t) for t in os.listdir(f"/proc/{pid}/task") if int(t) != pid)
    assert tids, "vukka lib runs no thread beside its main one"
    assert libc.tgkill(pid, tids[-1], signal.SIGINT) == 0, os.strerror(ctypes.get_errno())


@pytest.mark.parametrize("to", ["process", "worker thread"])
def test_ctrl_c_during_lib_leaves_nothing_half_written(tmp_path, to):
    """SIGINT to a real `vukka lib dffr_1 -c tt` (about 20 s: its arcs, then its timing
    checks' searches) once ngspice has its first deck, sent to the process or to one of
    its worker threads: exit 130 with one line, the running tools stopped, no temp file
    left and none of the cell's views written."""
    cell, build = "dffr_1", tmp_path / "build"
    e = dict(os.environ, VUKKA_BUILD=str(build))
    # as from a terminal: SIGINT at its default in the child (a run started in the
    # background of a non-interactive shell inherits it ignored, and Python keeps that)
    p = subprocess.Popen([sys.executable, "-m", "vukka.cli", "lib", cell, "-c", "tt"], cwd=ROOT, env=e,
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL),
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    # the count of polls is this wait's hang guard
    for _ in range(HANG_GUARD * 20):
        if list((build / "lib" / cell).rglob("corners.cir")) or p.poll() is not None:
            break
        time.sleep(0.05)
    assert p.poll() is None, "vukka lib ended before it could be interrupted: " + p.communicate()[1]
    if to == "process":
        p.send_signal(signal.SIGINT)
    else:
        _sigint_to_a_worker_thread(p.pid)
    out, err = p.communicate(timeout=HANG_GUARD)
    assert p.returncode == 130, err
    assert "Traceback" not in err, err
    errors = [ln for ln in err.splitlines() if ln.startswith("vukka:")]
    assert errors == ["vukka: interrupted: no file was left half-written"], err
    assert err.strip().splitlines()[-1] == errors[0], err
    # no temp file or folder of ours (only ngspice's .spiceinit starts with a dot), no
    # view of the cell written, and no tool left running in the build folder
    temps = [str(q) for q in build.rglob(".*") if q.name != ".spiceinit"]
    assert temps == [], temps
    views = [q.name for q in (build / "lib" / cell).iterdir()
             if q.name in (f"{cell}.lef", f"{cell}.json") or re.fullmatch(rf"{cell}__.*\.lib", q.name)]
    assert views == [], views
    assert _procs_in(build) == []


# ---- hang guards ---------------------------------------------------------------------------
def test_hang_guard_stops_a_tool_that_hangs(tmp_path):
    """A process that does not end (it waits 10 minutes) against a hang guard of 1 s: it is
    stopped and the error says it was the hang guard; the far gap between the two times
    leaves nothing to the machine's speed."""
    from vukka import tools
    with pytest.raises(tools.HangGuard) as e:
        tools.run([sys.executable, "-c", "import time; time.sleep(600)"], cwd=tmp_path, hang_guard=1)
    assert str(e.value) == f"hang guard: {Path(sys.executable).name} stopped after 1 s (in {tmp_path})"
    assert _procs_in(tmp_path) == []
