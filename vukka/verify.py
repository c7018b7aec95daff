"""`vukka verify`: Magic full DRC and the kit's KLayout deck on each cell in context
(between taps, beside itself, its mirror and another cell, in mirrored rows), and
netgen LVS of the Magic-extracted cell against its hand-written CDL."""
import time
import xml.etree.ElementTree as ET

import klayout.db as kdb

from . import library, context, drc, lvs
from .rules import r, DBU
from .tools import workdir, progress, cpus, pmap

ARRAY = "vukka_array"


def context_gds(name):
    ly, top = context.context_layout(name)
    out = workdir("verify", name) / f"ctx_{name}.gds"
    ly.write(str(out))
    return out, top.name


def lvs_cell(name):
    wd = workdir("verify", name)
    sp = lvs.extract(library.gds(name), name, wd, cdl=library.cdl(name))
    ok, msg, _ = lvs.netgen_lvs(sp, name, library.cdl(name), wd)
    ndev = lvs._subckt(sp, name)[1]
    return ok, msg, ndev


def check_cell(name, with_klayout=True, ctx=None):
    """All checks of one cell; the cell and its context neighbours must be drawn (ctx:
    its context, if already written)."""
    t0 = time.time()
    gds, top = ctx or context_gds(name)
    wd = workdir("verify", name)
    res = {"cell": name}
    res["magic"], errs = drc.magic_drc(gds, top, wd)
    res["magic_rules"] = sorted({w for w, _ in errs})
    if with_klayout:
        res["klayout"], by = drc.klayout_drc(gds, top, wd)
        res["klayout_rules"] = sorted(by)
    res["lvs_ok"], res["lvs"], res["devices"] = lvs_cell(name)
    res["seconds"] = round(time.time() - t0, 1)
    return res


def _array(names):
    """One layout holding every cell's context, each in its own band, for one KLayout run."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(ARRAY)
    band = int(round(4 * r("height") / DBU))
    for i, n in enumerate(names):
        gds = workdir("verify", n) / f"ctx_{n}.gds"
        ly.read(str(gds))
        c = ly.cell(f"ctx_{n}")
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, i * band)))
    out = workdir("verify") / f"{ARRAY}.gds"
    ly.write(str(out))
    return out


def klayout_array(names, threads):
    """Run the KLayout deck once over all contexts; errors are given to the cell whose
    band they fall in."""
    gds = _array(names)
    total, _ = drc.klayout_drc(gds, ARRAY, workdir("verify"), threads=threads)
    per = {n: [] for n in names}
    root = ET.parse(workdir("verify") / f"klayout_{ARRAY}.lyrdb").getroot()
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip("'")
        cell = (it.findtext("cell") or "").split(":")[0]
        # an error outside any context (between bands) is charged to every cell
        for n in ([cell[4:]] if cell.startswith("ctx_") and cell[4:] in per else names):
            per[n].append(cat)
    return total, per


def verify(names, jobs=None, with_klayout=True):
    """Draw and check cells; returns (results, seconds)."""
    t0 = time.time()
    need = sorted(set(names) | {context.TAP, context.NEIGHBOUR})
    for n in need:
        library.draw(n)
    jobs = jobs or cpus()
    results = {}
    # every context before any check: the KLayout run reads them all while the checks go on
    ctx = {n: context_gds(n) for n in names}

    def one(n):
        res = check_cell(n, with_klayout=False, ctx=ctx[n])
        progress(f"  {n}: magic {res['magic']}, lvs {res['lvs']} ({res['seconds']} s)")
        return res

    progress(f"verify: {len(names)} cell(s), {jobs} job(s)")
    # the cells' checks, then the one KLayout run of all contexts, on the same threads
    tasks = [(one, n) for n in names] + ([(lambda _: klayout_array(names, max(1, jobs // 2)), None)]
                                         if with_klayout else [])
    got = pmap(lambda t: t[0](t[1]), tasks, jobs)
    for res in got[:len(names)]:
        results[res["cell"]] = res
    if with_klayout:
        _, per = got[-1]
        for n in names:
            results[n]["klayout"] = len(per[n])
            results[n]["klayout_rules"] = sorted(set(per[n]))
    return [results[n] for n in names], time.time() - t0


def passed(res):
    return res["magic"] == 0 and res.get("klayout", 0) == 0 and res["lvs_ok"]


def failures(res):
    out = []
    if res["magic"]:
        out.append(f"Magic DRC {res['magic']} ({', '.join(res['magic_rules'][:3])})")
    if res.get("klayout"):
        out.append(f"KLayout DRC {res['klayout']} ({', '.join(res['klayout_rules'][:3])})")
    if not res["lvs_ok"]:
        out.append(f"LVS: {res['lvs']}")
    return out
