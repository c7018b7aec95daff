"""`vukka status`: the one list of what is not yet met.

Every row of the brief's table (vukka/brief.py) is held against the results of the last
test run (build/ci_times.json, written by tests/conftest.py: each test's outcome and the
figures the tests measured). A row is met only when every test it names ran and passed
in that run and every figure it names was measured there and reaches its target; nothing
else marks a row met. It reads files only: it runs in well under a second.

In CI (`.ci/run`) build/ci_start holds the run's start: results older than it are not
this run's and prove nothing, and the run's wall time so far is the figure ci.wall_min.
"""
import json
import operator
import re
import time

from . import brief, library
from .tools import BUILD, atomic_write

OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt}


def _pattern(p):
    """A node-id pattern: `*` matches any text, everything else itself (brackets too)."""
    return re.compile("^" + ".*".join(re.escape(x) for x in p.split("*")) + "$")


def load(build=None):
    """(tests {nodeid: outcome}, figures {name: {value, unit, where}}, what the results are)."""
    build = build or BUILD
    res = build / "ci_times.json"
    start = build / "ci_start"
    if not res.exists():
        return {}, {}, "no test results (build/ci_times.json): run the tests"
    data = json.loads(res.read_text())
    tests = {k: v["outcome"] for k, v in data.get("tests", {}).items()}
    figures = dict(data.get("figures", {}))
    when = time.strftime("%Y-%m-%d %H:%M", time.localtime(res.stat().st_mtime))
    about = f"results of the test run of {when} ({len(tests)} tests)"
    if start.exists():
        t0 = float(start.read_text().split()[0])
        if res.stat().st_mtime < t0:
            return {}, {}, "the test results are older than this CI run's start: none of them counts"
        figures["ci.wall_min"] = {"value": round((time.time() - t0) / 60, 1), "unit": "min",
                                  "where": ".ci/run (build/ci_start to now)"}
    return tests, figures, about


def _fmt(v):
    return f"{v:g}" if isinstance(v, (int, float)) else str(v)


def evaluate(item, tests, figures, cells=None):
    """Why `item` is not met in these results ([] when it is)."""
    cells = library.names() if cells is None else cells
    why = []
    pats = list(item.tests)
    for c in item.cells:
        if c not in cells:
            why.append(f"cell {c} is not in the library (no cells/{c}.py)")
            continue
        pats += [p.format(c=c) for p in brief.CELL_TESTS]
        if library.is_domino(c):
            pats += [p.format(c=c) for p in brief.DOMINO_TESTS]
    missing = []
    for p in pats:
        rx = _pattern(p)
        hit = [n for n in tests if rx.match(n)]
        if not hit:
            missing.append(p)
            continue
        bad = [n for n in hit if tests[n] != "passed"]
        if bad:
            why.append(f"{bad[0]} {tests[bad[0]]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else ""))
    if missing:
        why.insert(0, f"{missing[0]} did not run" if len(missing) == 1 else
                   f"{len(missing)} named tests did not run ({missing[0]}, ...)")
    for f in item.figures:
        got = figures.get(f.name)
        if got is None or got.get("value") is None:
            why.append(f"{f.name} not measured in this run (by {f.source})")
        elif not OPS[f.op](got["value"], f.target):
            why.append(f"{f.name} = {_fmt(got['value'])} {f.unit}, target {f.op} {_fmt(f.target)}")
    return why


def measured(item, figures):
    return ", ".join(f"{f.name} {_fmt(figures[f.name]['value'])}" for f in item.figures
                     if figures.get(f.name, {}).get("value") is not None)


def open_rows(tests, figures, rows=None, cells=None):
    """[(item, reasons)] for every row not met."""
    out = []
    for it in (brief.rows() if rows is None else rows):
        why = evaluate(it, tests, figures, cells)
        if why:
            out.append((it, why))
    return out


def table(opened, total, about):
    """The list as text: one line a row (kind, id, what; target and measured value for a
    figure; the first reasons it is open)."""
    L = [f"== The open list: {len(opened)} of {total} rows of the brief and the issues not yet met",
         f"   ({about}; rows in vukka/brief.py)"]
    for it, why in opened:
        figs = "; ".join(f"target {f.name} {f.op} {_fmt(f.target)} {f.unit}".rstrip() for f in it.figures)
        L.append(f"[{it.kind}] {it.id}: {it.what}" + (f" ({it.source})" if it.source != "brief" else ""))
        if figs:
            L.append(f"    {figs}")
        L.append("    open: " + "; ".join(why[:3]) + (f"; and {len(why) - 3} more" if len(why) > 3 else ""))
    if not opened:
        L.append("   (empty: every row is met in this run)")
    return "\n".join(L)


def run(every=False, strict=False, write=None):
    tests, figures, about = load()
    rows = brief.rows()
    opened = open_rows(tests, figures, rows)
    text = table(opened, len(rows), about)
    if every:
        met = [it for it in rows if it not in {o for o, _ in opened}]
        text += "\n== Met in this run:\n" + "\n".join(
            f"[{it.kind}] {it.id}: {it.what}" + (f" ({measured(it, figures)})" if it.figures else "") for it in met)
    if write:
        atomic_write(write, text + "\n")
    return text, opened


