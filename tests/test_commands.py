"""The brief's commands exactly as a user types them, through the installed `vukka`
console script in a shell (rows cmd.* of the open list, vukka/brief.py)."""
import os
import shutil
import subprocess
import sys

import pytest

from vukka.tools import BUILD, ROOT
from conftest import vukka_shell

# command -> what its output must show
AS_TYPED = {
    "vukka draw dfa_4": ["dfa_4: ", "dfa_4.gds (118 sites)"],
    "vukka verify dfa_4": ["dfa_4             0        0  match", "1 pass, 0 fail"],
    "vukka sim dfa_4 -c tt,ss": ["tt            pass", "ss            pass", "margin PASS"],
    "vukka margin dand4_2": ["dand4_2 margins", "\nPASS"],
}


def shell(cmd):
    return vukka_shell(cmd)


@pytest.mark.parametrize("cmd", list(AS_TYPED))
def test_as_typed(cmd):
    if cmd.startswith("vukka draw"):
        (BUILD / "dfa_4.gds").unlink(missing_ok=True)
    p = shell(cmd)
    assert p.returncode == 0, p.stdout + p.stderr
    for want in AS_TYPED[cmd]:
        assert want in p.stdout, (want, p.stdout)
    if cmd.startswith("vukka draw"):
        assert (BUILD / "dfa_4.gds").stat().st_size > 0


def test_a_failing_command_exits_non_zero():
    """The other side: the same commands with a cell that does not exist fail with one line."""
    for cmd in ("vukka draw nand9_7", "vukka verify nand9_7", "vukka margin nand9_7", "vukka sim nand9_7 -c tt,ss"):
        p = shell(cmd)
        assert p.returncode == 2 and p.stderr.strip() == "vukka: error: unknown cell 'nand9_7' (no cells/nand9_7.py)", \
            (cmd, p.stderr)


def test_full_size_pipe(full_ts):
    """The brief's full-size pipe as typed, its output redirected to a file (no flag):
    exits 0, builds in a folder of its own, every structure passes at its safe clock and
    fails at its fast one, and the report it writes is reports/ts.md but for the line
    that holds the run's time and memory."""
    from vukka.tsreport import RUN_LINE
    rc, log, res, run = full_ts
    assert rc == 0, log[-3000:]
    assert res and res["ok"], (res or {}).get("problems")
    assert "ts: PASS" in log and run.is_dir() and run.parent.name == "ts"
    assert {s["name"] for s in res["structures"]} == {"chain32", "arr8x8", "ring_inv_1", "ring_buf_4",
                                                       "ring_buf_8", "ring_buf_16"}
    assert set(res["benches"]) == {"chain32", "arr8x8"}
    assert all(b["pass_safe"] and b["fail_fast"] for b in res["benches"].values())
    keep = lambda t: [l for l in t.splitlines() if not l.startswith(RUN_LINE)]
    assert keep((run / "ts.md").read_text()) == keep((ROOT / "reports" / "ts.md").read_text()), \
        "reports/ts.md is not the report of this run (make ts-report)"
