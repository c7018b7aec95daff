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


# ---- what a cell is: its script's declaration -----------------------------------
# Every cells/X.py states, at module level, what the cell is and what it computes:
#   KIND = "footed domino"            one of KINDS
#   FUNCTION = {"Y": "A & B"}         per output, a Python expression over the input pins
#                                     (each 0 or 1) whose truth is the output: &, |, ^, not,
#                                     parentheses, + and comparisons (A + B + C >= 2)
# What FUNCTION means depends on the kind:
#   static       the output for every input combination (a launch gate's CLK is an input);
#                a tie cell's outputs are constants ("1", "0")
#   domino       the output at the end of an evaluate phase (CLK high) with those inputs;
#                every output is 0 in precharge (CLK low)
#   dual-rail    the same, and a key may name a rail pair: {"Y": "A ^ B"} states
#                Y_h = A ^ B and Y_l = not (A ^ B), an input pair A being the level of A_h
#                (only valid codes: one rail of each pair high); a dual-rail cell also
#                states FOOTED = True or False (whether its rails have clocked footers)
#   latch        the output follows the expression while CLK is high and holds while it
#                is low
#   flop         the output takes the expression's value at each CLK rise (and holds);
#                CLEAR = "R" names an asynchronous active-high clear (Q 0 while it is high)
#   physical     no logic: FUNCTION = {}
# vukka/model.py (check_declaration) holds every declaration against the cell's Verilog
# model; nothing in Vukka guesses the kind from the netlist.
KINDS = ("footed domino", "footless domino", "dual-rail domino", "latch", "flop", "static", "physical")
DOMINO_KINDS = ("footed domino", "footless domino", "dual-rail domino")


@functools.lru_cache(maxsize=None)
def _declared(name, text):
    """(KIND, FUNCTION, FOOTED, CLEAR) of the script with this text (loaded once per text)."""
    mod = load(name)
    where = _shown(CELLS / f"{name}.py")
    k = getattr(mod, "KIND", None)
    if k is None:
        raise VukkaError(f"{where}: declares no KIND (one of: {', '.join(KINDS)})")
    if k not in KINDS:
        raise VukkaError(f"{where}: KIND {k!r} is not a kind (one of: {', '.join(KINDS)})")
    footed = getattr(mod, "FOOTED", None)
    if k == "dual-rail domino" and not isinstance(footed, bool):
        raise VukkaError(f"{where}: a dual-rail domino cell must state FOOTED = True or False")
    if k != "dual-rail domino" and footed is not None:
        raise VukkaError(f"{where}: FOOTED is stated by dual-rail cells only (KIND {k!r} says it)")
    clear = getattr(mod, "CLEAR", None)
    if clear is not None and (k != "flop" or not isinstance(clear, str)):
        raise VukkaError(f"{where}: CLEAR (a pin name) is stated by flops only")
    fn = getattr(mod, "FUNCTION", None)
    if fn is None:
        raise VukkaError(f"{where}: declares no FUNCTION (a dict: output -> expression; {{}} for a physical cell)")
    if not isinstance(fn, dict) or not all(isinstance(o, str) and isinstance(e, str) for o, e in fn.items()):
        raise VukkaError(f"{where}: FUNCTION must be a dict of output name -> expression text")
    for o, e in fn.items():
        try:
            compile(e, f"{where} FUNCTION[{o!r}]", "eval")
        except SyntaxError as x:
            raise VukkaError(f"{where}: FUNCTION[{o!r}] is not an expression: {x.msg}") from None
    return k, dict(fn), footed, clear


def declaration(name):
    """{"kind", "function", "footed", "clear"} as cells/<name>.py declares them."""
    check(name)
    k, fn, footed, clear = _declared(name, (CELLS / f"{name}.py").read_text())
    return {"kind": k, "function": dict(fn), "footed": footed, "clear": clear}


def kind(name):
    """The cell's declared KIND (one of KINDS); a one-line error naming the script if it
    declares none or one that is not a kind."""
    return declaration(name)["kind"]


def function(name):
    """The cell's declared FUNCTION: {output or rail pair: expression}."""
    return declaration(name)["function"]


def is_domino(name):
    """A dynamic (domino) cell, single- or dual-rail, as its script declares."""
    return kind(name) in DOMINO_KINDS


def is_footed(name):
    """A domino cell whose pull-downs have clocked footers, as its script declares."""
    d = declaration(name)
    return d["kind"] == "footed domino" or (d["kind"] == "dual-rail domino" and d["footed"])


def is_latch(name):
    """A latch (transparent while CLK is high), as its script declares."""
    return kind(name) == "latch"


def is_flop(name):
    """An edge-triggered flip-flop, as its script declares."""
    return kind(name) == "flop"
