"""The brief's commands exactly as a user types them, through the installed `vukka`
console script in a shell (rows cmd.* of the open list, vukka/brief.py)."""
import os
import shutil
import subprocess
import sys

import pytest

from vukka.tools import BUILD, ROOT

# command -> what its output must show
AS_TYPED = {
    "vukka draw dfa_4": ["dfa_4: ", "dfa_4.gds (118 sites)"],
    "vukka verify dfa_4": ["dfa_4             0        0  match", "1 pass, 0 fail"],
    "vukka sim dfa_4 -c tt,ss": ["tt            pass", "ss            pass", "margin PASS"],
    "vukka margin dand4_2": ["dand4_2 margins", "\nPASS"],
}


def shell(cmd):
    """Run cmd in bash with the `vukka` that `pip install` put beside this Python first on
    PATH (a venv's bin, or the interpreter's own)."""
    bindir = os.path.dirname(sys.executable)
    env = dict(os.environ, PATH=bindir + os.pathsep + os.environ.get("PATH", ""))
    assert shutil.which("vukka", path=env["PATH"]), "the vukka command is not installed (pip install -e .)"
    return subprocess.run(["bash", "-c", cmd], cwd=ROOT, env=env, capture_output=True, text=True)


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
