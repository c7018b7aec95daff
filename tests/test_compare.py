"""The comparison bench reaches the kit's own cells (extracted at run time)."""
from vukka import compare


def test_kit_buffer_on_the_bench():
    r = compare.kit_sim("buf_1", ["tt"])["tt"]
    assert 20 < r["a_y_r_ps"] < 1000 and r["cin_fF"] > 0.5


def test_drive_claim_recomputed():
    d = compare.drive_claim("tt")
    assert d["idom_uA"] > 0 and d["istat_uA"] > 0
