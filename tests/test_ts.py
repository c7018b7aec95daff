"""vukka ts: structures composed through a pipe, placed and routed clean."""
import json
import subprocess
import sys


def vukka(*args, stdin=None):
    return subprocess.run([sys.executable, "-m", "vukka.cli", *args], input=stdin, capture_output=True, text=True)


def test_ring_passes_structures_on():
    p = vukka("ts", "ring", "--stages", "5", stdin="")
    assert p.returncode == 0, p.stderr
    assert [s["name"] for s in json.loads(p.stdout)] == ["ring_inv_1", "ring_buf_4", "ring_buf_8", "ring_buf_16"]


def test_ring_then_chain_routes_clean():
    ring = vukka("ts", "ring", "--stages", "5", stdin="")
    p = vukka("ts", "chain", "--stages", "4", "--run", stdin=ring.stdout)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "Magic DRC 0, KLayout DRC 0, LVS match" in p.stdout


def test_even_ring_is_refused():
    p = vukka("ts", "ring", "--stages", "4", stdin="")
    assert p.returncode != 0 and "odd number of stages" in p.stderr
