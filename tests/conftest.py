import os

import pytest

from vukka import library, verify


@pytest.fixture(scope="session")
def verified():
    """Every cell drawn from source and verified once (Magic full DRC and KLayout in
    context, netgen LVS), in parallel."""
    results, secs = verify.verify(library.names(), jobs=os.cpu_count() or 2)
    return {r["cell"]: r for r in results}


_times = {}


def pytest_runtest_logreport(report):
    """Per test file: how many checks ran, passed, and how long they took (for reports/ci.md)."""
    f = report.nodeid.split("::")[0]
    t = _times.setdefault(f, {"tests": 0, "passed": 0, "seconds": 0.0})
    t["seconds"] += report.duration
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        t["tests"] += 1
        t["passed"] += report.outcome == "passed"


def pytest_sessionfinish(session, exitstatus):
    import json
    from vukka.tools import BUILD
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "ci_times.json").write_text(json.dumps(_times, indent=1, sort_keys=True))
