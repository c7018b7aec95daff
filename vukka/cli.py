"""vukka draw|verify ... : the command line."""
import argparse
import sys

from . import library, rules, tools
from .spec import FUNCTION_CORNERS, LIB_CORNERS
from .rules import RuleError
from .tools import VukkaError, pdk, cpus


def _names(args):
    if args.all:
        names = library.names()
        if args.fn is cmd_margin:      # margins are for the dynamic cells
            names = [n for n in names if library.is_domino(n)]
        return names
    if not args.cells:
        raise VukkaError("name a cell or give --all")
    for n in args.cells:
        library.check(n)
    return args.cells


def cmd_draw(args):
    for n in _names(args):
        c, out = library.draw(n)
        print(f"{n}: {out} ({c.sites} sites)")
    return 0


def cmd_verify(args):
    from . import verify, report
    pdk()
    names = _names(args)
    jobs = args.jobs or cpus()
    results, secs = verify.verify(names, jobs=jobs)
    bad = 0
    print(f"{'cell':<12} {'magic':>6} {'klayout':>8}  lvs")
    for res in results:
        print(f"{res['cell']:<12} {res['magic']:>6} {res['klayout']:>8}  {res['lvs']}")
        for f in verify.failures(res):
            print(f"FAIL {res['cell']}: {f}", file=sys.stderr)
            bad += 1
    print(f"verified {len(results)} cell(s) in {secs:.0f} s: "
          f"{sum(verify.passed(x) for x in results)} pass, {len(results) - sum(verify.passed(x) for x in results)} fail")
    if args.report:
        report.cells_md(results, secs, jobs)
    return 1 if bad else 0


def cmd_sim(args):
    from . import sim, spice
    pdk()
    corners = spice.parse_corners(args.corners)
    names = _names(args)
    bad = 0
    for n in names:
        rep = sim.run(n, corners, mode="rc" if args.rc else "c")
        print(sim.table(rep))
        if library.is_domino(n) and not args.no_margin:
            from . import margin
            print(margin.summary_line(n))
        bad += sum(r["function"] != "pass" for r in rep["corners"].values())
    return 1 if bad else 0


def cmd_margin(args):
    from . import margin
    pdk()
    bad, reps = 0, []
    for n in _names(args):
        rep = margin.run(n, args.corners, bounds=True)
        print(margin.table(rep))
        bad += not rep["pass"]
        reps.append(rep)
    if args.report:
        from . import bounds
        from .tools import ROOT, atomic_write
        out = ROOT / "reports" / "bounds.md"
        atomic_write(out, bounds.markdown([r["bounds"] for r in reps]))
        print(f"wrote {out}")
    return 1 if bad else 0


def cmd_compare(args):
    from . import compare, spice
    pdk()
    print(compare.write(spice.parse_corners(args.corners)))
    return 0


def cmd_ts(args):
    from . import ts
    pdk()
    try:
        if args.structure == "ring":
            new = ts.ring(args.stages or 11, args.div)
        elif args.structure == "chain":
            new = ts.chain(args.stages or 8, carry=args.carry, compressor=args.compressor)
        else:
            new = ts.array(args.rows, args.cols, element=args.element, reference=args.reference)
    except ValueError as e:
        raise VukkaError(str(e)) from None
    return ts.main(args, new)


def cmd_status(args):
    from . import status
    text, opened = status.run(every=args.all, write=args.write)
    print(text)
    return 1 if (args.strict and opened) else 0


def cmd_release(args):
    from . import release
    print(release.run())
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="vukka", description="Vukka domino cell library on SKY130")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, helptext in (("draw", cmd_draw, "write build/X.gds from cells/X.py"),
                               ("verify", cmd_verify, "Magic + KLayout DRC in context, netgen LVS")):
        p = sub.add_parser(name, help=helptext)
        p.add_argument("cells", nargs="*")
        p.add_argument("--all", action="store_true", help="every cell in cells/")
        p.set_defaults(fn=fn)
        if name == "verify":
            p.add_argument("-j", "--jobs", type=int, help="parallel jobs (default: all cores)")
            p.add_argument("--report", action="store_true", help="write reports/cells.md")
    p = sub.add_parser("sim", help="ngspice on the extracted cell: function, delays, energy")
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true")
    p.add_argument("-c", "--corners", default=",".join(FUNCTION_CORNERS), help="e.g. tt,ss,ff")
    p.add_argument("--rc", action="store_true", help="extract R as well as C")
    p.add_argument("--no-margin", action="store_true", help="skip the margin summary line")
    p.set_defaults(fn=cmd_sim)
    p = sub.add_parser("margin", help="keeper, charge sharing, input noise, hold of a domino cell; "
                                         "keeper slow-down, precharge time, footed hold (vukka/bounds.py)")
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true")
    p.add_argument("-c", "--corners", default=",".join(LIB_CORNERS))
    p.add_argument("--report", action="store_true", help="also write reports/bounds.md (with --all: every domino cell)")
    p.set_defaults(fn=cmd_margin)
    p = sub.add_parser("compare", help="write reports/compare.md (against sky130_fd_sc_hd)")
    p.add_argument("-c", "--corners", default=",".join(FUNCTION_CORNERS))
    p.set_defaults(fn=cmd_compare)
    p = sub.add_parser("ts", help="test structures (ring, chain, array), composed through a pipe")
    p.add_argument("structure", choices=["ring", "chain", "array"])
    p.add_argument("--stages", type=int, help="ring: stages per ring (odd, default 11); chain: stages (default 8)")
    p.add_argument("--div", type=int, default=4, help="ring: divide-by-2 stages after each ring (default 4)")
    p.add_argument("--carry", action="store_true", help="chain: a dmaj3_2 carry chain instead of dbuf_2")
    p.add_argument("--compressor", action="store_true",
                   help="chain: a chain of 4:2 compressors (dcmp42_4), X3 -> S1 -> S in every stage")
    p.add_argument("--rows", type=int, default=2, help="array: rows (default 2)")
    p.add_argument("--cols", type=int, default=2, help="array: columns (default 2)")
    p.add_argument("--element", help="array: element, a clocked domino cell (default dcmp42_4, the 4:2 compressor)")
    p.add_argument("--reference", default="buf_4", help="array: static cell of the reference path (default buf_4)")
    p.add_argument("--run", action="store_true", help="build here even if stdout feeds a pipe")
    p.add_argument("--out", help="the run's folder (default build/ts/<structures>, a new one per run)")
    p.set_defaults(fn=cmd_ts)
    p = sub.add_parser("status", help="the open list: what the brief and the issues ask that the last test run did not prove")
    p.add_argument("--all", action="store_true", help="also list the rows that are met")
    p.add_argument("--strict", action="store_true", help="exit 1 while the list holds a row")
    p.add_argument("--write", help="also write the list to this file")
    p.set_defaults(fn=cmd_status)
    p = sub.add_parser("release", help="tag and archive lib/, docs/, cells/; refused while the open list holds a row")
    p.set_defaults(fn=cmd_release)
    from .views_cli import add_parsers
    add_parsers(sub)
    args = ap.parse_args(argv)
    try:
        rules.check()             # the rule table every command draws from
        return args.fn(args)
    except (VukkaError, RuleError) as e:
        print(f"vukka: error: {e}".replace("\n", " "), file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        # the tools were stopped (tools.interrupt) and every file is whole: written by
        # rename, or a set of views swapped all at once (tools.atomic_write_all)
        tools.interrupt()
        print("vukka: interrupted: no file was left half-written", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
