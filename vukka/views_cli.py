"""`vukka lib` and `vukka datasheet`: subcommands the main parser (cli.py) adds with
add_parsers(sub). Each fn(args) returns an exit code; errors are VukkaError, which the
main parser reports."""

from . import library
from .spec import LIB_CORNERS
from .tools import VukkaError, pdk


def cmd_lib(args):
    from . import characterize as ch, liberty, spice
    corners = spice.parse_corners(args.corners)
    cells = args.cells or library.names()
    for c in cells:
        library.check(c)
    if not args.merge_only:
        pdk()
        ch.run(cells, corners, jobs=args.jobs)
    if args.merge or args.merge_only:
        if args.cells:
            raise VukkaError("--merge writes the whole library: name no cells")
        for p in liberty.merge(library.names(), corners):
            print(f"wrote {p}")
    else:
        for c in cells:
            print(f"{c}: {ch.cell_dir(c)}")
    return 0


def cmd_datasheet(args):
    from . import datasheet
    pdk()
    cells = library.names() if args.all else args.cells
    if not cells:
        raise VukkaError("name a cell or give --all")
    for c in cells:
        library.check(c)
    for c in cells:
        md, png = datasheet.write(c, margins=not args.no_margin)
        print(f"{c}: {md} ({png})")
    return 0


def add_parsers(sub):
    p = sub.add_parser("lib", help="characterise cells: per-cell Liberty and LEF under build/lib/")
    p.add_argument("cells", nargs="*", help="default: every cell")
    p.add_argument("-c", "--corners", default=",".join(LIB_CORNERS), help="e.g. tt,ss,ff")
    p.add_argument("-j", "--jobs", type=int, help="parallel cells (default: the CPUs this process may use)")
    p.add_argument("--merge", action="store_true", help="then merge every cell into lib/ (whole library)")
    p.add_argument("--merge-only", action="store_true", help="only merge build/lib/ into lib/")
    p.set_defaults(fn=cmd_lib)
    p = sub.add_parser("datasheet", help="docs/X.md and build/datasheet/X.png")
    p.add_argument("cells", nargs="*")
    p.add_argument("--all", action="store_true", help="every cell in cells/")
    p.add_argument("--no-margin", action="store_true", help="skip the margin summary of domino cells")
    p.set_defaults(fn=cmd_datasheet)

