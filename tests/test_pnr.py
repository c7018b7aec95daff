"""OpenROAD places and routes a block that uses every row cell, in the Vukka template;
its merged GDS passes Magic full DRC and the kit's KLayout deck, and netgen LVS against
the netlist (with the cells' hand-written CDLs)."""
from vukka import library, pnr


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
