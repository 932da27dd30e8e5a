# ----------------------------------------------------------------------------
# test_placement_table.py  the datasheet's placement tables of the DICE cells
# ----------------------------------------------------------------------------
import pytest

from rhbd import ROOT, RhbdError, placement


def test_committed_table_is_what_the_generator_writes():
    path = ROOT / "doc" / "placement_rhbd_dffdice_x1.rst"
    assert path.read_text() == placement.table("rhbd_dffdice_x1")


def test_cell_without_latches_is_refused():
    with pytest.raises(RhbdError, match="rhbd_inv_x1: the recipe names no sensitive latches"):
        placement.table("rhbd_inv_x1")


def test_missing_cell_fails():
    with pytest.raises(RhbdError):
        placement.table("rhbd_nocell_x1")
