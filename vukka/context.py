"""Cells in context: between taps as OpenROAD tapcell places them, and in an
abutment array (beside itself, its mirror and other cells, in mirrored rows that
share a rail)."""
import klayout.db as kdb

from .rules import r, layer, DBU
from . import library

TAP = "tap_1"
NEIGHBOUR = "inv_1"


def cell_width(layout, cell):
    li = layout.layer(*layer("prBoundary"))
    return kdb.Region(cell.begin_shapes_rec(li)).bbox().width()


def context_layout(name, rows=None):
    """Layout with top cell ctx_<name>: three mirrored rows sharing both rails."""
    ly = kdb.Layout()
    ly.dbu = DBU
    for n in {name, TAP, NEIGHBOUR}:
        ly.read(str(library.gds(n)))
    top = ly.create_cell(f"ctx_{name}")
    H = int(round(r("height") / DBU))
    rows = rows or [
        (-1, [TAP, name, TAP]),                                    # flipped, shares VGND
        (0, [TAP, name, name, (name, "mx"), NEIGHBOUR, TAP]),      # upright
        (1, [TAP, (name, "mx"), NEIGHBOUR, name, TAP]),            # flipped, shares VPWR
    ]
    for row, cells in rows:
        x = 0
        for item in cells:
            n, mx = (item, False) if isinstance(item, str) else (item[0], True)
            cell = ly.cell(n)
            w = cell_width(ly, cell)
            flip = row != 0
            if flip and mx:
                t = kdb.Trans(kdb.Trans.R180, x + w, 2 * H if row > 0 else 0)
            elif flip:
                t = kdb.Trans(kdb.Trans.M0, x, 2 * H if row > 0 else 0)
            elif mx:
                t = kdb.Trans(kdb.Trans.M90, x + w, 0)
            else:
                t = kdb.Trans(kdb.Trans.R0, x, 0)
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
            x += w
    return ly, top
