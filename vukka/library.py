"""The cell registry: every cells/X.py is a cell; `build()` draws it."""
import functools
import importlib.util
import os
import tempfile
import traceback

from . import rules
from .tools import CELLS, BUILD, ROOT, VukkaError


def names():
    return sorted(p.stem for p in CELLS.glob("*.py") if not p.stem.startswith("_"))


def check(name):
    if name not in names():
        raise VukkaError(f"unknown cell '{name}' (no cells/{name}.py)")


def _shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _script_error(path, e, doing):
    """A one-line VukkaError for an exception a cell script raised: the script's file and
    its deepest line in the traceback, what it was doing, and the error."""
    line = next((f.lineno for f in reversed(traceback.extract_tb(e.__traceback__))
                 if f.filename == str(path)), None)
    where = f"{_shown(path)}:{line}" if line else _shown(path)
    text = str(e).replace("\n", " ").strip()
    return VukkaError(f"{where}: {type(e).__name__} while {doing}" + (f": {text}" if text else ""))


def load(name):
    """The cell script cells/<name>.py as a module. A script that is not valid Python,
    or that raises while it is read, is a one-line error naming its file and line."""
    check(name)
    path = CELLS / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"vukka_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except SyntaxError as e:
        raise VukkaError(f"{_shown(path)}:{e.lineno}: syntax error: {e.msg}") from None
    except (VukkaError, rules.RuleError):
        raise
    except Exception as e:
        raise _script_error(path, e, "loading") from None
    if not callable(getattr(mod, "build", None)):
        raise VukkaError(f"{_shown(path)}: has no build() function")
    return mod


def build(name):
    """The cell drawn by its script. A script that raises while it draws is a one-line
    error naming its file and line (Vukka's own errors, such as a rule the table lacks,
    are passed on as they are)."""
    rules.check()
    mod = load(name)
    try:
        c = mod.build()
    except (VukkaError, rules.RuleError):
        raise
    except Exception as e:
        raise _script_error(CELLS / f"{name}.py", e, "drawing") from None
    if getattr(c, "name", None) != name:
        raise VukkaError(f"cells/{name}.py draws a cell named '{getattr(c, 'name', c)}'")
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
