"""The one table (vukka/spec.py) against the brief and the real artefacts: the committed
Liberty and LEF, OpenROAD's DEF of a routed block, the SDC that OpenSTA reads (checks in
vukka/speccheck.py). The gates: one value of the table changed in memory just past its
value on either side must fail, and at its value pass."""
import copy
import re

import pytest

from vukka import brief, liberty, pnr, sdc, spec, speccheck as sc
from vukka.lef import lef_path
from vukka.tools import BUILD, ROOT


@pytest.fixture(scope="module")
def libs():
    return {c: liberty.parse(liberty.lib_path(c).read_text()) for c in spec.LIB_CORNERS}


@pytest.fixture(scope="module")
def routed():
    """A tiny block (two inv_1) through the real flow; its DEF text."""
    v = "module spec_tiny (a, y);\n  input a;\n  output y;\n  wire n;\n" \
        "  inv_1 u0 (.A(a), .Y(n));\n  inv_1 u1 (.A(n), .Y(y));\nendmodule\n"
    r = pnr.run_block("spec_tiny", v)
    assert r["router_violations"] == 0 and r["lvs_ok"], r
    return (BUILD / "pnr" / "spec_tiny" / "spec_tiny.def").read_text()


def table(path=None, value=None):
    """A deep copy of the table, with the value at path (a tuple of keys) replaced."""
    t = copy.deepcopy(spec.TABLE)
    if path:
        d = t
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = value
    return t


def test_table_is_consistent():
    assert sc.check_table(spec.TABLE) == []


def test_table_against_brief():
    assert sc.against_brief(spec.TABLE, brief.STATED) == []
    # the template is the rule table's, not a copy
    from vukka.rules import TEMPLATE
    assert spec.TABLE["template"] is TEMPLATE


def test_table_against_committed_liberty(libs):
    assert sc.against_liberty(spec.TABLE, libs) == []


def test_table_against_committed_lef():
    assert sc.against_lef(spec.TABLE, lef_path().read_text()) == []


def test_table_against_openroad(routed):
    assert sc.against_def(spec.TABLE, routed) == []


def test_table_against_sdc_of_domino_chain():
    """The text tests/cases/domino_chain.tcl reads (tests/test_views.py writes it)."""
    assert sc.against_sdc(spec.TABLE, "domino_chain", sdc.text("domino_chain")) == []


def test_table_against_sdc_of_ts_block(full_ts):
    """The file OpenROAD and OpenSTA read for the brief's test-structure block."""
    text = (full_ts[3] / "ts_block.sdc").read_text()
    assert sc.against_sdc(spec.TABLE, "ts_block", text) == []
    assert "arr8x8_out0" in text.split("set_output_delay")[1]
    assert (full_ts[3] / "sta" / "ts_block.tt.sdc").read_text() == text


@pytest.mark.parametrize("bench", ["domino_chain", "ts_block"])
def test_gate_sdc_edges_and_clock(bench):
    """The SDC's input and output edges and its propagated clock against the table: the
    table's other value for each fails, its own passes."""
    text = sdc.text(bench, inputs=["clk", "a"], outputs=["y"])
    assert sc.against_sdc(spec.TABLE, bench, text) == []
    other = {"rise": "fall", "fall": "rise"}
    for key in ("input_edge", "output_edge"):
        assert sc.against_sdc(table(("sdc", bench, key), other[spec.SDC[bench][key]]), bench, text), key
    assert sc.against_sdc(table(("sdc", bench, "propagated"), not spec.SDC[bench]["propagated"]), bench, text)


def test_tools_start_without_init():
    """Every sta and openroad run in the project and its tests skips the user's init file."""
    runs = []
    for f in list((ROOT / "vukka").rglob("*.py")) + list((ROOT / "tests").rglob("*.py")):
        for ln in f.read_text().splitlines():
            if re.search(r"""(tool\("(sta|openroad)"\)|\[\s*"(sta|openroad)")\s*,""", ln):
                runs.append((f.name, ln.strip()))
    assert len(runs) >= 3, runs
    assert [r for r in runs if '"-no_init"' not in r[1]] == []


# ---- gates: just past a value fails, at the value passes ------------------------------
def _gate(check, path, value, step):
    out = {d: check(table(path, value + d)) for d in (-step, 0, step)}
    assert out[0] == [], out[0]
    assert out[-step] and out[step], out


def test_gate_corner_temperature(libs):
    _gate(lambda t: sc.against_liberty(t, libs), ("corners", "tt", "temp"), spec.CORNERS["tt"]["temp"], 1)
    _gate(lambda t: sc.against_liberty(t, libs), ("corners", "ff", "temp"), spec.CORNERS["ff"]["temp"], 1)


def test_gate_site_width():
    lef_text = lef_path().read_text()
    w = spec.TABLE["template"]["site.width"]
    _gate(lambda t: sc.against_brief(t, brief.STATED), ("template", "site.width"), w, 0.005)
    _gate(lambda t: sc.against_lef(t, lef_text), ("template", "site.width"), w, 0.005)


def test_gate_max_transition(libs):
    _gate(lambda t: sc.against_liberty(t, libs), ("liberty", "max_transition"), spec.LIBERTY["max_transition"], 0.01)
    _gate(sc.check_table, ("liberty", "max_transition"), spec.LIBERTY["max_transition"], 0.01)


def test_gate_corner_voltage(libs):
    _gate(lambda t: sc.against_liberty(t, libs), ("corners", "ss", "vdd"), spec.CORNERS["ss"]["vdd"], 0.01)


def test_gate_load_rule(libs):
    _gate(lambda t: sc.against_liberty(t, libs), ("liberty", "c_per_um"), spec.LIBERTY["c_per_um"], 0.001)


def test_gate_clock_period():
    text = sdc.text("domino_chain")
    _gate(lambda t: sc.against_sdc(t, "domino_chain", text), ("sdc", "domino_chain", "period"),
          spec.SDC["domino_chain"]["period"], 0.01)
    _gate(lambda t: sc.against_sdc(t, "domino_chain", text), ("sdc", "domino_chain", "load"),
          spec.SDC["domino_chain"]["load"], 0.0001)


def test_gate_pdn_and_tracks(routed):
    p = spec.PNR
    _gate(lambda t: sc.against_def(t, routed), ("pnr", "pdn", "rail_width"), p["pdn"]["rail_width"], 0.005)
    _gate(lambda t: sc.against_def(t, routed), ("pnr", "pdn", "strap_width"), p["pdn"]["strap_width"], 0.005)
    _gate(lambda t: sc.against_def(t, routed), ("pnr", "pdn", "strap_offset"), p["pdn"]["strap_offset"], 0.005)
    xo, xp, yo, yp = p["tracks"]["met2"]
    for d, ok in ((-0.005, False), (0, True), (0.005, False)):
        t = table(("pnr", "tracks", "met2"), (xo, xp, yo, yp + d))
        assert (sc.against_def(t, routed) == []) == ok, d


def test_domino_max_capacitance_only_below_the_rule():
    """A domino output's max_capacitance may be below the table's rule (what its
    precharge allows) with its loads geometric up to it; a static output's may not, and a
    domino output's may not exceed the rule."""
    def lib_with(cell, factor):
        text = liberty.lib_path("tt").read_text()
        lib = liberty.parse(text)
        pin = [q for q in lib.find("cell", cell)[0].find("pin") if q.attrs.get("direction") == "output"][0]
        pin.attrs["max_capacitance"] = f"{float(pin.attrs['max_capacitance']) * factor:.7f}"
        return {"tt": lib}
    t = table(("lib_corners",), ["tt"])
    assert sc.against_liberty(t, lib_with("inv_1", 1.0)) == []
    assert any("inv_1/Y: max_capacitance" in x for x in sc.against_liberty(t, lib_with("inv_1", 0.9)))
    # dbuf_2's (below the rule already): its loads no longer end at it
    assert any("dbuf_2/Y" in x for x in sc.against_liberty(t, lib_with("dbuf_2", 0.9)))
    rule = spec.load_grid(sc.characterize.drive_width("dbuf_2"))[-1]
    big = rule * 1.01 / float([q for q in liberty.parse(liberty.lib_path("tt").read_text()).find("cell", "dbuf_2")[0]
                               .find("pin") if q.attrs.get("direction") == "output"][0].attrs["max_capacitance"])
    assert any("dbuf_2/Y: max_capacitance" in x for x in sc.against_liberty(t, lib_with("dbuf_2", big)))
