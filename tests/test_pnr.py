"""OpenROAD places and routes a block that uses every row cell, in the Vukka template;
its merged GDS passes Magic full DRC and the kit's KLayout deck, and netgen LVS against
the netlist (with the cells' hand-written CDLs)."""
import pytest

from vukka import library, pnr
from vukka.tools import VukkaError


def test_every_cell_block_routes_clean():
    v = pnr.every_cell_block()
    used = set(pnr.masters(v))
    row_cells = {c for c in library.names() if c not in pnr.PHYSICAL}
    assert row_cells <= used, row_cells - used
    r = pnr.run_block("every_cell", v)
    assert r["router_violations"] == 0
    assert r["magic"] == 0, r["magic_rules"]
    assert r["klayout"] == 0, r["klayout_rules"]
    assert r["lvs_ok"], r["lvs"]


def test_failed_run_is_not_read_from_an_earlier_one():
    """A run that OpenROAD cannot place (a core far too small) is an error, even where an
    earlier run of the same block left its DEF and netlists."""
    v = "module stale (a, y);\n  input a;\n  output y;\n  wire n;\n" \
        "  inv_1 u0 (.A(a), .Y(n));\n  inv_1 u1 (.A(n), .Y(y));\nendmodule\n"
    assert pnr.run_block("stale", v)["lvs_ok"]
    big = v.replace("endmodule", "".join(f"  buf_16 b{k} (.A(a), .Y(n{k}));\n" for k in range(60)) + "endmodule")
    big = big.replace("  wire n;", "  wire n, " + ", ".join(f"n{k}" for k in range(60)) + ";")
    with pytest.raises(VukkaError, match="OpenROAD failed on stale"):
        pnr.run_block("stale", big, name="stale", utilisation=4.0)
