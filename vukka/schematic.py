"""What a cell's hand-written schematic (cells/X.cdl) says: its devices, its dynamic
rails and their pull-down paths, and the level of every rail output for given inputs.

A domino rail is a dynamic node (a net named DYN, or DYN_<y>) and the net y its output
inverter drives. A rail output that other rails take as a gate input is an inner net of
a cascade (the 4:2 compressor's inner sum): not a pin, but a rail like the others.
"""
import functools
import itertools

from . import library
from .tools import VukkaError


@functools.lru_cache(maxsize=None)
def devices(cell):
    """[(name, d, g, s, b, model, {w, l, m})] of the cell's CDL (kit devices only)."""
    out = []
    for ln in library.cdl(cell).read_text().replace("\n+", " ").splitlines():
        t = ln.split()
        if t and t[0][0] in "Xx" and len(t) >= 6 and "sky130_fd_pr__" in t[5]:
            p = {k: float(v) for k, v in (x.split("=") for x in t[6:] if "=" in x)}
            p.setdefault("m", 1.0)
            out.append((t[0], *t[1:6], p))
    return tuple(out)


@functools.lru_cache(maxsize=None)
def rails(cell):
    """((dyn, y), ...) in schematic order: each dynamic node and the net its output
    inverter (the nfet gated by it) drives."""
    out = []
    for _, d, g, s, b, m, p in devices(cell):
        if (g == "DYN" or g.startswith("DYN_")) and "nfet" in m and s == "VGND" and (g, d) not in out:
            out.append((g, d))
    return tuple(out)


def inner(cell):
    """Rail outputs that are not pins of the cell (inner nets of a cascade)."""
    ports = set(library.cdl(cell).read_text().split(".subckt", 1)[1].split("\n", 1)[0].split()[1:])
    return [y for _, y in rails(cell) if y not in ports]


@functools.lru_cache(maxsize=None)
def paths(cell, dyn):
    """Pull-down paths of a dynamic node: the gate nets (CLK left out) of each chain of
    nfet channels from it to VGND, through the dynamic nodes of a multiple-output chain
    too; minimal sets, sorted. Paths needing both rails of a dual-rail input are left out."""
    nf = [(d, g, s) for _, d, g, s, b, m, p in devices(cell) if "nfet" in m]
    found = set()

    def walk(node, seen, gates):
        if node == "VGND":
            found.add(frozenset(gates - {"CLK"}))
            return
        for k, (d, g, s) in enumerate(nf):
            if k not in seen and node in (d, s):
                walk(s if node == d else d, seen | {k}, gates | {g})
    walk(dyn, frozenset(), frozenset())
    # a path through another rail of a shared (DCVS) tree that needs both rails of one
    # input pair high never conducts under a valid code
    found = {p for p in found if not any(g.endswith("_h") and g[:-2] + "_l" in p for g in p)}
    return tuple(sorted((p for p in found if not any(q < p for q in found)), key=lambda p: (len(p), sorted(p))))


def gates(cell, dyn):
    """Every gate net of the rail's pull-down (CLK left out)."""
    return sorted(set().union(*paths(cell, dyn)))


def levels(cell, high):
    """{rail output: 0/1} in evaluate with the nets in `high` high and every other input
    low (a rail output rises when one of its paths is all high; cascades resolved)."""
    val = set(high)
    for _ in range(len(rails(cell)) + 1):   # each pass that grows raises a rail at least
        grew = False
        for dyn, y in rails(cell):
            if y not in val and any(p <= val for p in paths(cell, dyn)):
                val.add(y)
                grew = True
        if not grew:
            break
    else:
        raise VukkaError(f"{cell}: rail levels did not settle")
    return {y: int(y in val) for _, y in rails(cell)}


def port_paths(cell, dyn):
    """Pull-down paths of a rail in the cell's inputs: each inner net of a path replaced
    by each of its own rail's input paths; minimal sets."""
    drive = {y: d for d, y in rails(cell)}
    out = set()
    for p in paths(cell, dyn):
        options = [port_paths(cell, drive[g]) if g in drive else [frozenset([g])] for g in sorted(p)]
        for combo in itertools.product(*options):
            out.add(frozenset().union(*combo))
    return sorted((p for p in out if not any(q < p for q in out)), key=lambda p: (len(p), sorted(p)))
