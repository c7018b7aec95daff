"""Anti-copy check: no Vukka cell may be geometrically equal to a kit cell.

Each Vukka cell is XORed (klayout Region `^`) against every sky130_fd_sc_hd cell
on diff, poly, li1 and met1, after moving both to their prBoundary lower-left
corner. The kit GDS is only read at run time; nothing of it is stored.
"""
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from .tools import VukkaError, pdk

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]  # diff, poly, li1, met1
# Cell outline: prBoundary 235/4 as Vukka draws it; the kit's GDS carries its
# outline on 236/0 instead, so try that before the bbox (which includes the
# nwell overhang and would misalign every kit cell by 0.19/0.24 um).
BOUNDARY = [(235, 4), (236, 0)]
TOL_UM = 0.001
KIT = ("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
# Orientations tried for the kit cell: as drawn, mirrored in x (x -> -x), and in y.
MIRRORS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M90, "MY": kdb.Trans.M0}


def kit_gds():
    p = pdk().joinpath(*KIT)  # pdk() raises if PDK_ROOT is unset or not a kit
    if not p.is_file():
        raise VukkaError(f"kit standard-cell GDS not found: {p}")
    return p


@lru_cache(maxsize=None)
def _kit_layout(path):
    # Loaded once per process: reading it is the slowest step.
    ly = kdb.Layout()
    ly.read(path)
    return ly


def _boundary(ly, cell):
    for ln, dt in BOUNDARY:
        li = ly.find_layer(kdb.LayerInfo(ln, dt))
        if li is not None and not cell.bbox_per_layer(li).empty():
            return cell.bbox_per_layer(li)
    return cell.bbox()


def _regions(ly, cell, mirror=kdb.Trans.R0, dbu=None):
    """Flat, merged layers of `cell`, mirrored, then moved so prBoundary LL is (0,0)."""
    box = _boundary(ly, cell).transformed(kdb.Trans(mirror, 0, 0))
    t = kdb.ICplxTrans(kdb.Trans(-box.left, -box.bottom)) * kdb.ICplxTrans(kdb.Trans(mirror, 0, 0))
    if dbu is not None and abs(ly.dbu - dbu) > 1e-12:
        t = kdb.ICplxTrans(ly.dbu / dbu) * t  # bring to the kit's grid
    out = []
    for ln, dt in LAYERS:
        li = ly.find_layer(kdb.LayerInfo(ln, dt))
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out.append(r.merged().transformed(t))
    return out


@lru_cache(maxsize=None)
def _kit_cell(path, name, mirror):
    # Lazy per kit cell and orientation: most cells are skipped by width.
    ly = _kit_layout(path)
    return _regions(ly, ly.cell(name), MIRRORS[mirror])


def _kit_cells(path):
    ly = _kit_layout(path)
    return [(c.name, _boundary(ly, c).width() * ly.dbu) for c in ly.each_cell()]


def _compare(a, b):
    """(xor area, union area) summed over the layers, in dbu^2."""
    xor = sum((ra ^ rb).area() for ra, rb in zip(a, b))
    # Merged regions: |A u B| = (|A| + |B| + |A ^ B|) / 2, saves a boolean per layer.
    return xor, (sum(r.area() for r in a) + sum(r.area() for r in b) + xor) / 2


def _top(ly, stem):
    c = ly.cell(stem)
    if c is None:
        tops = list(ly.each_top_cell())
        if len(tops) != 1:
            raise VukkaError(f"{stem}: no cell named '{stem}' and not exactly one top cell")
        c = ly.cell(tops[0])
    return c


def compare_all(gds_paths):
    """One dict per Vukka GDS: cell, equal_to (kit names), nearest, nearest_ratio."""
    path = str(kit_gds())
    kit_dbu = _kit_layout(path).dbu
    kits = _kit_cells(path)
    results = []
    for g in map(Path, gds_paths):
        if not g.is_file():
            raise VukkaError(f"no such GDS: {g}")
        ly = kdb.Layout()
        ly.read(str(g))
        cell = _top(ly, g.stem)
        mine = _regions(ly, cell, dbu=kit_dbu)
        width = _boundary(ly, cell).width() * ly.dbu
        # A different outline cannot be equal: XOR only same-width kit cells
        # (all of them if none has this width, so "nearest" is still defined).
        cands = [n for n, w in kits if abs(w - width) <= TOL_UM] or [n for n, _ in kits]
        equal, best = [], (None, float("inf"))
        for name in cands:
            for m in MIRRORS:
                xor, union = _compare(mine, _kit_cell(path, name, m))
                if xor == 0 and name not in equal:
                    equal.append(name)
                ratio = xor / union if union else (0.0 if xor == 0 else 1.0)
                if ratio < best[1]:
                    best = (name, ratio)
        results.append({"cell": cell.name, "equal_to": equal,
                        "nearest": best[0], "nearest_ratio": best[1]})
    return results
