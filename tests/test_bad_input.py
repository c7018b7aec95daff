"""Bad input: one-line error, non-zero exit, nothing half-written."""
import os
import subprocess
import sys

import pytest

from vukka import rules
from vukka.tools import BUILD


def vukka(*args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], capture_output=True, text=True, env=e)


def test_unknown_cell():
    p = vukka("draw", "nand9_7")
    assert p.returncode != 0
    assert "unknown cell 'nand9_7'" in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not (BUILD / "nand9_7.gds").exists()


def test_missing_pdk_root():
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "vukka.cli", "verify", "inv_1"], capture_output=True, text=True, env=e)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr


def test_missing_tool():
    p = vukka("verify", "inv_1", env={"PATH": os.path.dirname(sys.executable)})
    assert p.returncode != 0 and "not on PATH" in p.stderr


def test_missing_rule():
    with pytest.raises(rules.RuleError, match="not in the rule table"):
        rules.r("poly.99")
