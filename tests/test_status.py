"""The open list (vukka status) and the release gate: a row is met only by results of the
run; figures at their target pass and just past it fail; `make release` refuses while the
list holds a row."""
import json
import os
import subprocess
import sys
import time

import pytest

from vukka import brief, library, release, status
from vukka.brief import Figure, Item
from vukka.tools import ROOT, VukkaError


def test_rows_name_their_proof():
    rows = brief.rows()
    for it in rows:
        assert it.tests or it.figures or it.cells, it.id
        for p in it.tests:
            assert p.startswith("tests/test_") and "::" in p, (it.id, p)
        for f in it.figures:
            assert f.op in status.OPS and isinstance(f.target, (int, float)), (it.id, f)
    kinds = {it.kind for it in rows}
    assert {"cell", "phase2", "structure", "check", "damage", "fault", "command", "figure"} <= kinds
    # the brief's nine CI checks, its four planted faults, its three phase-2 items
    assert sum(it.id.startswith("ci.") for it in rows) == 9
    assert sum(it.kind == "fault" for it in rows) == 4
    assert sum(it.kind == "phase2" for it in rows) == 3
    assert any("--stages 32" in it.what and "--rows 8 --cols 8" in it.what for it in rows)


def test_duplicate_row_ids_are_refused(monkeypatch):
    monkeypatch.setattr(brief, "ROWS", brief.ROWS + [brief.ROWS[0]])
    with pytest.raises(ValueError, match="used twice"):
        brief.rows()


# ---- a row against results ----------------------------------------------------------------
ROW = Item("x", "check", "x", tests=("tests/test_a.py::test_b[*]", "tests/test_a.py::test_c"))


def test_met_only_when_every_named_test_passed():
    both = {"tests/test_a.py::test_b[p]": "passed", "tests/test_a.py::test_b[q]": "passed",
            "tests/test_a.py::test_c": "passed"}
    assert status.evaluate(ROW, both, {}, cells=[]) == []
    failed = dict(both, **{"tests/test_a.py::test_b[q]": "failed"})
    assert "test_b[q] failed" in status.evaluate(ROW, failed, {}, cells=[])[0]
    missing = {k: v for k, v in both.items() if k != "tests/test_a.py::test_c"}
    assert "did not run" in status.evaluate(ROW, missing, {}, cells=[])[0]
    # brackets in a node id are text, not a character class
    assert status.evaluate(Item("y", "check", "y", tests=("tests/test_a.py::test_b[p]",)),
                           {"tests/test_a.py::test_b[pp]": "passed"}, {}, cells=[])


@pytest.mark.parametrize("op,target,value,met", [
    ("<=", 8, 8, True), ("<=", 8, 8.001, False), ("<=", 8, 7.999, True),
    ("<", 11, 10, True), ("<", 11, 11, False), ("<", 11, 11.5, False),
    (">=", 2.0, 2.0, True), (">=", 2.0, 1.999, False), (">=", 2.0, 2.001, True),
    (">", 1.0, 1.0, False), (">", 1.0, 1.001, True)])
def test_figure_gate_on_each_side(op, target, value, met):
    it = Item("f", "figure", "f", figures=(Figure("w.x", op, target, "sites", "t"),))
    why = status.evaluate(it, {}, {"w.x": {"value": value}}, cells=[])
    assert (why == []) is met, why


def test_unmeasured_figure_is_open():
    it = Item("f", "figure", "f", figures=(Figure("w.x", "<=", 8, "sites", "tests/test_z.py::t"),))
    assert "not measured" in status.evaluate(it, {}, {}, cells=[])[0]


def test_missing_cell_is_open():
    it = Item("c", "cell", "c", cells=("nand9_7",))
    assert status.evaluate(it, {}, {}, cells=library.names()) == ["cell nand9_7 is not in the library (no cells/nand9_7.py)"]


def test_cell_row_needs_its_cell_tests():
    it = Item("c", "cell", "c", cells=("inv_4",))
    tests = {p.format(c="inv_4"): "passed" for p in brief.CELL_TESTS}
    assert status.evaluate(it, tests, {}) == []
    tests[brief.CELL_TESTS[3].format(c="inv_4")] = "failed"
    assert status.evaluate(it, tests, {})
    # a domino cell needs its domino tests too
    dom = Item("d", "cell", "d", cells=("dbuf_2",))
    assert status.evaluate(dom, {p.format(c="dbuf_2"): "passed" for p in brief.CELL_TESTS}, {})


# ---- results of this run only -----------------------------------------------------------
def _results(tmp_path, tests, figures=None, start=None):
    (tmp_path / "ci_times.json").write_text(json.dumps({"tests": {k: {"outcome": v, "seconds": 1}
                                                                   for k, v in tests.items()},
                                                         "figures": figures or {}, "session": {}}))
    if start is not None:
        (tmp_path / "ci_start").write_text(f"{start}\n")


def test_results_older_than_the_run_prove_nothing(tmp_path):
    _results(tmp_path, {"tests/test_a.py::test_c": "passed"})
    os.utime(tmp_path / "ci_times.json", (time.time() - 100, time.time() - 100))
    (tmp_path / "ci_start").write_text(f"{int(time.time() - 50)}\n")
    tests, figures, about = status.load(tmp_path)
    assert tests == {} and "older" in about
    (tmp_path / "ci_start").write_text(f"{int(time.time() - 200)}\n")
    tests, figures, about = status.load(tmp_path)
    assert tests == {"tests/test_a.py::test_c": "passed"}
    assert 3.2 < figures["ci.wall_min"]["value"] < 3.5        # 200 s


def vukka(*args, build):
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, VUKKA_BUILD=str(build)))


def test_status_command_prints_the_list(tmp_path):
    _results(tmp_path, {"tests/test_damaged.py::test_spacing_cut_below_rule_is_caught": "passed"})
    t0 = time.time()
    p = vukka("status", build=tmp_path)
    assert p.returncode == 0 and time.time() - t0 < 30, p.stderr
    assert "== The open list:" in p.stdout
    assert "[phase2] phase2.completion" in p.stdout and "cmd.ts_full" in p.stdout
    assert "damage.spacing" not in p.stdout          # proven by the run
    p = vukka("status", "--all", "--strict", build=tmp_path)
    assert p.returncode == 1 and "[damage] damage.spacing" in p.stdout.split("== Met in this run:")[1]


# ---- the release gate ---------------------------------------------------------------------
def test_make_release_refuses_while_rows_are_open(tmp_path):
    p = subprocess.run(["make", "-s", "release", f"PY={sys.executable}"], cwd=ROOT, capture_output=True,
                       text=True, env=dict(os.environ, VUKKA_BUILD=str(tmp_path)))
    assert p.returncode != 0 and "release refused: the open list holds" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "release").exists()
    tags = subprocess.run(["git", "-C", str(ROOT), "tag", "-l", "v*"], capture_output=True, text=True).stdout
    assert f"v{release.version()}" not in tags.split()


def test_release_with_an_empty_list_tags_and_archives(tmp_path):
    """The other side of the gate, in a repository of its own: one open row refuses, none
    releases."""
    repo = tmp_path / "repo"
    for d in ("lib", "docs", "cells"):
        (repo / d).mkdir(parents=True)
        (repo / d / "x.txt").write_text(d)
    (repo / "pyproject.toml").write_text('[project]\nname = "vukka"\nversion = "9.9.9"\n')
    git = ["git", "-C", str(repo), "-c", "user.name=ci", "-c", "user.email=ci@localhost"]
    subprocess.run(["git", "init", "-q", str(repo)], check=True)
    subprocess.run(git + ["add", "-A"], check=True)
    subprocess.run(git + ["commit", "-qm", "x"], check=True)
    with pytest.raises(VukkaError, match="holds 1 row"):
        release.make([(ROW, ["open"])], root=repo, out=tmp_path / "out")
    assert not (tmp_path / "out").exists()
    path = release.make([], root=repo, out=tmp_path / "out")
    assert path.name == "vukka-9.9.9.tar.gz" and path.stat().st_size > 0
    assert "v9.9.9" in subprocess.run(git + ["tag"], capture_output=True, text=True).stdout
