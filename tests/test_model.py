"""Verilog models (cells/X.v) run in Icarus through vukka.model."""
import functools
import subprocess

import pytest

from vukka import library, model
from vukka.tools import CELLS, VukkaError, tool


def test_every_cell_has_a_model_and_all_compile_together(tmp_path):
    assert all((CELLS / f"{c}.v").exists() for c in library.names())
    r = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-Wall", "-o",
                        str(tmp_path / "all.vvp"), *sorted(map(str, CELLS.glob("*.v")))],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr


@pytest.mark.parametrize("cell", library.names())
def test_ports_match_cdl(cell):
    """Same names, same order as the hand-written subckt, supplies included."""
    sub = next(l for l in library.cdl(cell).read_text().splitlines() if l.startswith(".subckt"))
    assert [n for _, n in model.ports(cell)] == sub.split()[2:]


def test_pins():
    assert model.pins("inv_1") == (["A"], ["Y"], None)
    assert model.pins("tie_1") == ([], ["HI", "LO"], None)
    assert model.pins("dbuf_2") == (["A"], ["Y"], "CLK")


def test_truth_static():
    assert model.truth("inv_1") == [{"A": 0, "Y": 1}, {"A": 1, "Y": 0}]
    assert model.truth("buf_4") == [{"A": 0, "Y": 0}, {"A": 1, "Y": 1}]
    assert model.truth("tie_1") == [{"HI": 1, "LO": 0}]


@pytest.mark.parametrize("cell", ["dbuf_2", "dbufnf_2"])
def test_truth_domino(cell):
    assert model.truth(cell) == [
        {"A": 0, "CLK": 0, "phase": "pre", "Y": 0}, {"A": 0, "CLK": 1, "phase": "eval", "Y": 0},
        {"A": 0, "CLK": 0, "phase": "pre", "Y": 0}, {"A": 1, "CLK": 1, "phase": "eval", "Y": 1}]


def test_domino_monotonic():
    """A pulses high then low in evaluate: Y rises once and holds until CLK falls."""
    steps = [{"CLK": 0, "A": 0}, {"CLK": 1}, {"A": 1}, {"A": 0}, {"CLK": 0}, {"CLK": 1}]
    assert [r["Y"] for r in model.evaluate("dbuf_2", steps)] == [0, 0, 1, 1, 0, 0]


def test_footed_ignores_a_in_precharge():
    assert model.evaluate("dbuf_2", [{"CLK": 0, "A": 1}]) == [{"Y": 0}]


def test_footless_a_high_in_precharge_is_x():
    steps = [{"CLK": 0, "A": 1}, {"A": 0}, [{"CLK": 1}, {"A": 1}]]
    assert [r["Y"] for r in model.evaluate("dbufnf_2", steps)] == ["x", 0, 1]


def test_errors(monkeypatch):
    with pytest.raises(VukkaError, match="unknown cell"):
        model.truth("nand_9")
    with pytest.raises(VukkaError, match="not an input"):
        model.evaluate("inv_1", [{"Y": 1}])
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(VukkaError, match="iverilog"):
        model.truth("inv_1")


@pytest.mark.parametrize("cell", [c for c in library.names() if library.is_domino(c)])
def test_schematic_rails_agree_with_model(cell):
    """The hand-written schematic and the Verilog model say the same logic: every output
    rail's pull-down paths (inner nets of a cascade expanded) are the model's minimal
    input sets, and the schematic's levels give the model's outputs at every code."""
    from vukka import schematic
    ins, outs, _ = model.pins(cell)
    rails = dict((y, d) for d, y in schematic.rails(cell))
    assert set(outs) <= set(rails), (outs, rails)
    for y in outs:
        assert sorted(map(sorted, schematic.port_paths(cell, rails[y]))) == sorted(map(sorted, model.paths(cell, y))), y
    for row in model.truth(cell):
        if row["phase"] == "eval":
            lv = schematic.levels(cell, {n for n in ins if row[n]})
            assert {y: lv[y] for y in outs} == {y: row[y] for y in outs}, row


def specify_paths(text):
    """(source, destination) of every path of a model's specify block, or None if it has none."""
    import re
    m = re.search(r"^\s*specify\b(.*?)^\s*endspecify", text, re.S | re.M)
    if not m:
        return None
    return set(re.findall(r"^\s*\((?:posedge |negedge )?(\w+)\s*[-+]?[*=]>\s*\(?(\w+)", m.group(1), re.M))


@pytest.mark.parametrize("cell", library.names())
def test_model_has_specify(cell):
    """Every model has a specify block; in it every input (the clock too; not a flop's D)
    drives an output through a path and every output is driven by one."""
    paths = specify_paths((CELLS / f"{cell}.v").read_text())
    assert paths is not None, f"cells/{cell}.v has no specify block"
    ins, outs, clk = model.pins(cell)
    if not outs or not (ins or clk):
        return
    srcs, dsts = {s for s, _ in paths}, {d for _, d in paths}
    # a flip-flop's D reaches Q only through the clock edge (its check is setup/hold)
    need = [p for p in ins if not (library.is_flop(cell) and p == "D")] + ([clk] if clk else [])
    assert set(need) <= srcs, (cell, paths)
    assert set(outs) <= dsts, (cell, paths)


@pytest.mark.parametrize("cell", library.names())
def test_liberty_arcs_are_specify_paths(cell):
    """Every delay arc of the committed tt Liberty is a path of the model's specify block
    (an SDF from OpenSTA annotates an arc only where the model has its path)."""
    arcs = _liberty_arcs()
    paths = specify_paths((CELLS / f"{cell}.v").read_text()) or set()
    assert arcs.get(cell, set()) <= paths, (cell, sorted(arcs.get(cell, set()) - paths))


@functools.lru_cache(maxsize=None)
def _liberty_arcs():
    """{cell: {(related pin, pin)}} of the delay arcs (not the checks) of the tt Liberty."""
    from vukka import liberty
    out = {}
    for g in liberty.parse(liberty.lib_path("tt").read_text()).groups:
        if g.kind != "cell":
            continue
        for p in g.groups:
            if p.kind != "pin":
                continue
            for t in p.groups:
                if t.kind == "timing" and t.attrs.get("timing_type", "combinational") in DELAY_TYPES:
                    out.setdefault(g.arg, set()).add((t.attrs["related_pin"], p.arg))
    return out


DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "preset", "clear")


def test_specify_check_catches_a_missing_path():
    text = (CELLS / "xor2_1.v").read_text()
    assert specify_paths(text) == {("A", "Y"), ("B", "Y")}
    assert specify_paths(text.replace("(B => Y) = tb_y;", "")) == {("A", "Y")}
    assert specify_paths(text.replace("specify", "")) is None
    assert specify_paths((CELLS / "nand2_1.v").read_text()) == {("A", "Y"), ("B", "Y")}     # (A -=> Y)


# ---- the cell scripts' declarations (KIND, FUNCTION) --------------------------------
@pytest.mark.parametrize("cell", library.names())
def test_declared_kind_and_function_agree_with_model(cell):
    """cells/X.py's KIND and FUNCTION against cells/X.v over the full truth table: the
    kind's pins (clock, rail pairs, D/Q), every output's declared expression, footed or
    not (every input high in precharge), a latch's transparency, a flop's edge."""
    assert library.kind(cell) in library.KINDS
    assert model.check_declaration(cell) == []


def _decl(cell, **kw):
    d = library.declaration(cell)
    d.update(kw)
    return d


@pytest.mark.parametrize("cell, wrong", [
    ("dand2_2", {"function": {"Y": "A | B"}}),
    ("dbuf_2", {"kind": "footless domino"}),
    ("dbufnf_2", {"kind": "footed domino"}),
    ("dbuf_2", {"kind": "static"}),
    ("dlatch_2", {"kind": "flop"}),
    ("dffr_1", {"kind": "latch", "clear": None}),
    ("dffr_1", {"clear": None}),
    # the textbook carry: differs from the network as built where G and P are both high
    ("dmcc4_2", {"function": {"C1": "G0 | P0 & CI", "C2": "G1 | P1 & (G0 | P0 & CI)",
                              "C3": "G2 | P2 & (G1 | P1 & (G0 | P0 & CI))",
                              "C4": "G3 | P3 & (G2 | P2 & (G1 | P1 & (G0 | P0 & CI)))"}}),
    ("dcmp42_4", {"function": {"S": "X1 ^ X2 ^ X3 ^ X4 ^ CI", "C": "X4 & CI", "CO": "X1 & X2 | X1 & X3 | X2 & X3"}}),
    ("drxor2_2", {"function": {"Y": "not (A ^ B)"}}),
    ("drxor2_2", {"kind": "footed domino"}),
    ("dand2_2", {"kind": "dual-rail domino", "footed": True}),
    ("tie_1", {"function": {"HI": "1", "LO": "1"}}),
    ("fill_1", {"kind": "static"}),
    ("inv_1", {"function": {"Y": "not B"}}),
    ("inv_1", {"function": {}}),
    ("dlaunch_2", {"function": {"Y": "Q"}}),
])
def test_declaration_check_catches_a_wrong_declaration(cell, wrong):
    assert model.check_declaration(cell, _decl(cell, **wrong)) != []


@pytest.mark.parametrize("text, msg", [
    ('FUNCTION = {"Y": "A"}\n', "declares no KIND"),
    ('KIND = "domino"\nFUNCTION = {"Y": "A"}\n', "KIND 'domino' is not a kind"),
    ('KIND = "static"\n', "declares no FUNCTION"),
    ('KIND = "static"\nFUNCTION = {"Y": "A &"}\n', "is not an expression"),
    ('KIND = "dual-rail domino"\nFUNCTION = {"Y": "A"}\n', "must state FOOTED"),
    ('KIND = "footed domino"\nFOOTED = False\nFUNCTION = {"Y": "A"}\n', "FOOTED is stated by dual-rail cells only"),
])
def test_missing_or_unknown_kind_is_a_one_line_error(tmp_path, monkeypatch, text, msg):
    src = (CELLS / "inv_1.py").read_text()
    body = src[src.index("\ndef build"):]
    (tmp_path / "inv_1.py").write_text('"""A copy."""\nfrom vukka.families import static_inv\n' + text + body)
    monkeypatch.setattr(library, "CELLS", tmp_path)
    with pytest.raises(VukkaError) as e:
        library.is_domino("inv_1")
    assert msg in str(e.value) and "inv_1.py" in str(e.value) and "\n" not in str(e.value)


@pytest.mark.parametrize("cell", [c for c in library.names() if library.is_domino(c)])
def test_declared_footer_is_in_the_schematic(cell):
    """A cell declared footed has clocked footers in its hand-written schematic (an nfet
    gated by CLK) and a footless one has none."""
    from vukka import schematic
    clocked_n = [n for n, d, g, s, b, m, p in schematic.devices(cell) if "nfet" in m and g == "CLK"]
    assert bool(clocked_n) == library.is_footed(cell), clocked_n
