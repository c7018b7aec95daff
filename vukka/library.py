"""The cell registry: every cells/X.py is a cell; `build()` draws it."""
import functools
import importlib.util
import os
import tempfile

from .tools import CELLS, BUILD, VukkaError


def names():
    return sorted(p.stem for p in CELLS.glob("*.py") if not p.stem.startswith("_"))


def check(name):
    if name not in names():
        raise VukkaError(f"unknown cell '{name}' (no cells/{name}.py)")


def load(name):
    check(name)
    spec = importlib.util.spec_from_file_location(f"vukka_cell_{name}", CELLS / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(name):
    c = load(name).build()
    if c.name != name:
        raise VukkaError(f"cells/{name}.py draws a cell named '{c.name}'")
    return c


def gds(name):
    return BUILD / f"{name}.gds"


def draw(name):
    """Write build/<name>.gds (whole or not at all)."""
    c = build(name)
    out = gds(name)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{name}.", suffix=".gds")
    os.close(fd)
    try:
        c.save(tmp)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return c, out


def cdl(name):
    p = CELLS / f"{name}.cdl"
    if not p.exists():
        raise VukkaError(f"cell '{name}' has no hand-written schematic cells/{name}.cdl")
    return p


def _cdl_devices(name):
    """(model, gate net) of every device of the cell's CDL."""
    from . import schematic
    return [(m, g) for _, d, g, s, b, m, p in schematic.devices(name)]


def is_domino(name):
    """A dynamic cell: its schematic has a keeper (the long-channel hvt pmos)."""
    return any(m.endswith("pfet_01v8_hvt") for m, _ in _cdl_devices(name))


def is_footed(name):
    """A domino cell whose pull-down has a clocked footer (an nmos gated by CLK)."""
    return any("nfet" in m and g == "CLK" for m, g in _cdl_devices(name))


def _stores(name):
    from . import model
    ins, outs, clk = model.pins(name)
    return bool(clk) and "Q" in outs and "D" in ins and not is_domino(name)


def is_latch(name):
    """A static cell that stores, transparent while its clock is high: a clock pin, D and
    an output named Q, and Q follows D while CLK stays high (the model says how)."""
    return _stores(name) and not is_flop(name)


@functools.lru_cache(maxsize=None)
def is_flop(name):
    """An edge-triggered static cell: a clock pin, D and Q, and (run in its model) Q keeps
    the value D had at the CLK rise when D changes with CLK still high."""
    if not _stores(name):
        return False
    from . import model
    return model.evaluate(name, [{"CLK": 1}, {"D": 1}])[-1]["Q"] == 0
