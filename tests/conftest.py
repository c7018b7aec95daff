import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from vukka import library, verify
from vukka.characterize import LIB_CORNERS
from vukka.tools import BUILD, ROOT, cpus

# The background characterisation's own build folder (its VUKKA_BUILD: its GDS, extractions,
# decks and build/lib/<cell>/ results). Emptied when it starts; the tests read its results
# only through the `characterised` fixture's path and write nothing into it.
CHAR_BUILD = BUILD / "characterised"


@pytest.fixture(scope="session")
def verified():
    """Every cell drawn from source and verified once (Magic full DRC and KLayout in
    context, netgen LVS), in parallel."""
    results, secs = verify.verify(library.names(), jobs=cpus())
    return {r["cell"]: r for r in results}


_lib = {}


def pytest_collection_finish(session):
    """The whole library's characterisation is the longest check. When a test asks for it
    (the `characterised` fixture), it starts now, in a process of its own (its tools and
    environment untouched by tests that patch them), and runs beside the other tests,
    most of which keep one core busy."""
    _lib["t0"] = time.time()
    if not session.config.option.collectonly and \
            any("characterised" in getattr(i, "fixturenames", ()) for i in session.items):
        _lib["proc"] = _start_characterisation(["-j", "1"])


def _start_characterisation(extra=()):
    """`vukka lib` of every cell at the Liberty corners in a process of its own, with
    VUKKA_BUILD = CHAR_BUILD (emptied first: what the tests read is this run's); its
    output goes to build/characterise.log."""
    shutil.rmtree(CHAR_BUILD, ignore_errors=True)
    CHAR_BUILD.mkdir(parents=True)
    log = open(BUILD / "characterise.log", "w")
    env = dict(os.environ, VUKKA_BUILD=str(CHAR_BUILD))
    return subprocess.Popen([sys.executable, "-m", "vukka.cli", "lib", "-c", ",".join(LIB_CORNERS), *extra],
                            cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)


@pytest.fixture(scope="session")
def characterised():
    """The folder of every cell's characterisation at the Liberty corners (CHAR_BUILD/lib,
    one folder per cell), made by the process started at collection (or here, if none
    was). Tests read the results by this path (liberty.merged(..., libdir=...),
    lef.merged, datasheet.text); none writes into it."""
    p = _lib.get("proc") or _lib.setdefault("proc", _start_characterisation())
    if p.wait():
        log = (BUILD / "characterise.log")
        pytest.fail("characterisation failed:\n" + (log.read_text()[-3000:] if log.exists() else ""))
    return CHAR_BUILD / "lib"


@pytest.fixture(scope="session")
def simulated():
    """vukka sim of a cell at tt and ss (and ff for the latches and dbuf_2, which the
    latch-hold test reads at every corner), run once per session for every test that
    reads it: the function tests and the re-simulation of the Liberty's arcs."""
    from vukka import sim
    runs = {}

    def get(cell):
        if cell not in runs:
            runs[cell] = sim.run(cell, "tt,ss,ff" if library.is_latch(cell) or cell == "dbuf_2" else "tt,ss")
        return runs[cell]
    return get


@pytest.fixture(scope="session")
def bounded():
    """vukka/bounds.py's report of a domino cell (one ngspice session: keeper slow-down,
    precharge time, footed hold), run once per session for the three tests that read it."""
    from vukka import bounds
    runs = {}

    def get(cell):
        if cell not in runs:
            runs[cell] = bounds.run(cell)
        return runs[cell]
    return get


def vukka_shell(cmd, cwd=None):
    """Run cmd in bash with the `vukka` that `pip install` put beside this Python first on
    PATH (a venv's bin, or the interpreter's own), as a user types it."""
    bindir = os.path.dirname(sys.executable)
    env = dict(os.environ, PATH=bindir + os.pathsep + os.environ.get("PATH", ""))
    assert shutil.which("vukka", path=env["PATH"]), "the vukka command is not installed (pip install -e .)"
    return subprocess.run(["bash", "-c", cmd], cwd=cwd or ROOT, env=env, capture_output=True, text=True)


def _ts_run(cmd, log):
    """A `vukka ts` pipe whose last step writes to the file log (so it builds); returns
    (exit code, its output, result.json, the run folder)."""
    import json
    import re
    p = vukka_shell(f"{cmd} > {log}")
    text = log.read_text() + p.stderr
    m = re.search(r"results in (\S+)", text)
    run = Path(m.group(1)) if m else None
    res = json.loads((run / "result.json").read_text()) if run and (run / "result.json").exists() else None
    return p.returncode, text, res, run


@pytest.fixture(scope="session")
def full_ts(tmp_path_factory):
    """The brief's full-size pipe exactly as typed, its output redirected to a file: one
    run per session (place, route, DRC, LVS, SPEF, STA at three corners, benches)."""
    from vukka.tsreport import CMD
    return _ts_run(CMD, tmp_path_factory.mktemp("ts") / "log")


@pytest.fixture(scope="session")
def chains_ts(tmp_path_factory):
    """A carry chain and a compressor chain in one routed block."""
    return _ts_run("vukka ts chain --carry --stages 4 | vukka ts chain --compressor --stages 3",
                   tmp_path_factory.mktemp("ts") / "log")


_times = {}
_figures = {}


@pytest.fixture
def figure(request):
    """figure(name, value, unit): a measured figure of this run, which `vukka status` holds
    against the brief's targets (vukka/brief.py); the test that records it is its source."""
    def record(name, value, unit=""):
        _figures[name] = {"value": value, "unit": unit, "where": request.node.nodeid}
    return record


def pytest_runtest_logreport(report):
    """Per test: whether it passed and how long it took, setup included (reports/ci.md
    sums them by the release gate's checks)."""
    t = _times.setdefault(report.nodeid, {"seconds": 0.0, "outcome": None})
    t["seconds"] += report.duration
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        t["outcome"] = report.outcome


def pytest_sessionfinish(session, exitstatus):
    p = _lib.get("proc")
    if p is not None and p.poll() is None:       # a run stopped early leaves none behind
        p.terminate()
        p.wait()
    import json
    from vukka.tools import BUILD
    BUILD.mkdir(parents=True, exist_ok=True)
    meta = {"wall_s": time.time() - _lib.get("t0", time.time()), "cpus": cpus()}
    if session.config.option.collectonly:      # a listing is not a run: keep the last run's results
        return
    tests = {k: v for k, v in _times.items() if v["outcome"] is not None}
    (BUILD / "ci_times.json").write_text(json.dumps({"tests": tests, "figures": _figures, "session": meta}, indent=1, sort_keys=True))
