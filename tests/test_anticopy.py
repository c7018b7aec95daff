"""No Vukka cell may be a copy of a kit cell; and the check must be able to fail."""
import klayout.db as kdb
import pytest

from vukka import anticopy, library


@pytest.fixture(scope="module")
def kit():
    """The kit's sky130_fd_sc_hd GDS. A kit that cannot be read is an error (VukkaError:
    the test fails), never a skip."""
    return anticopy.kit_gds()


def test_no_vukka_cell_equals_a_kit_cell(kit):
    paths = [library.draw(n)[1] for n in library.names()]
    res = anticopy.compare_all(paths)
    assert len(res) == len(paths)
    copies = {r["cell"]: r["equal_to"] for r in res if r["equal_to"]}
    assert not copies, f"Vukka cells equal to kit cells: {copies}"
    for r in res:
        assert r["nearest"] and r["nearest_ratio"] > 0


def _kit_copy(kit, tmp_path, kit_name, new_name, trans=kdb.Trans.R0, as_vukka=False):
    # Kit geometry read at run time and written only under tmp_path, never the repo.
    ly = kdb.Layout()
    ly.read(str(kit))
    src = ly.cell(kit_name)
    out = kdb.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(new_name)
    if as_vukka:
        # Copy as a Vukka cell would hold it: the four layers plus a 235/4 outline
        # taken from the kit's own 236/0 outline.
        for l in anticopy.LAYERS:
            top.shapes(out.layer(*l)).insert(kdb.Region(src.begin_shapes_rec(ly.layer(*l))))
        top.shapes(out.layer(235, 4)).insert(src.bbox_per_layer(ly.layer(236, 0)))
    else:
        top.copy_tree(src)
    top.transform(kdb.Trans(trans, 5000, -7000))  # an offset the alignment must undo
    p = tmp_path / f"{new_name}.gds"
    out.write(str(p))
    return p


def test_must_catch_a_copied_kit_cell(kit, tmp_path):
    p = _kit_copy(kit, tmp_path, "sky130_fd_sc_hd__inv_1", "stolen_inv")
    (r,) = anticopy.compare_all([p])
    assert r["cell"] == "stolen_inv"
    assert "sky130_fd_sc_hd__inv_1" in r["equal_to"]
    assert r["nearest_ratio"] == 0.0


def test_must_catch_a_kit_cell_redrawn_with_prboundary(kit, tmp_path):
    p = _kit_copy(kit, tmp_path, "sky130_fd_sc_hd__inv_1", "inv_like", as_vukka=True)
    (r,) = anticopy.compare_all([p])
    assert "sky130_fd_sc_hd__inv_1" in r["equal_to"]


def test_must_catch_a_mirrored_kit_cell(kit, tmp_path):
    p = _kit_copy(kit, tmp_path, "sky130_fd_sc_hd__nand2_1", "flipped_nand", kdb.Trans.M90)
    (r,) = anticopy.compare_all([p])
    assert "sky130_fd_sc_hd__nand2_1" in r["equal_to"]
