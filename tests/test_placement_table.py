# ----------------------------------------------------------------------------
# test_placement_table.py  the datasheet's placement tables of the DICE cells
# ----------------------------------------------------------------------------
import shutil

import pytest

from rhbd import ROOT, RhbdError, placement


@pytest.mark.parametrize("cell", ["rhbd_dffdice_x1", "rhbd_dffdicecom_x1"])
def test_committed_table_is_what_the_generator_writes(cell):
    path = ROOT / "doc" / f"placement_{cell}.rst"
    assert path.read_text() == placement.table(cell)


def test_only_the_separation_cell_is_held_to_the_pair_rule():
    assert "at least 2.50 um by the specification" in placement.table("rhbd_dffdice_x1")
    assert "not held to the 2.50 um rule" in placement.table("rhbd_dffdicecom_x1")


def test_cell_without_latches_is_refused():
    with pytest.raises(RhbdError, match="rhbd_inv_x1: the recipe names no sensitive latches"):
        placement.table("rhbd_inv_x1")


def test_missing_cell_fails():
    with pytest.raises(RhbdError):
        placement.table("rhbd_nocell_x1")


def test_committed_comparison_is_what_the_generator_writes():
    path = ROOT / "doc" / placement.COMPARISON
    assert path.read_text() == placement.comparison(["rhbd_dffdice_x1", "rhbd_dffdicecom_x1"])


def test_comparison_of_cells_with_other_pairs_fails(tmp_path):
    for cell in ("rhbd_dffdice_x1", "rhbd_dffdicecom_x1"):
        shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    recipe = tmp_path / "cells" / "rhbd_dffdicecom_x1" / "cell.toml"
    recipe.write_text(recipe.read_text().replace('["sn2", "sn4"]]', '["sn4", "sn2"]]'))
    with pytest.raises(RhbdError, match="rhbd_dffdicecom_x1: its sensitive pairs or latches differ"):
        placement.comparison(["rhbd_dffdice_x1", "rhbd_dffdicecom_x1"], root=tmp_path)
