# ----------------------------------------------------------------------------
# test_gate_order.py  series stacks placed in the order of their pins
# ----------------------------------------------------------------------------
import tomllib

import pytest

from rhbd import ROOT, RhbdError, netlist, recipe as recipes, rules as rule_table

CASES = ROOT / "tests" / "cases"


def read(folder, cell):
    subckt = netlist.read(folder / f"{cell}.spice", cell)
    return subckt, recipes.read(folder / "cell.toml", cell, subckt)


def crossings(subckt, recipe):
    """Neighbouring fingers of a series stack whose gate pins stand right to left."""
    devices = {device.name: device for device in subckt.devices}
    found = []
    for kind, islands in recipe.rows.items():
        for island in islands:
            chain = [devices[entry.lstrip("!")] for entry in island]
            for left, right in zip(chain, chain[1:]):
                inner = set(left.diffusion) & set(right.diffusion) - set(subckt.ports)
                if not inner or left.gate not in recipe.pins or right.gate not in recipe.pins:
                    continue
                if left.gate == right.gate:
                    continue
                if recipe.pins[left.gate] >= recipe.pins[right.gate]:
                    found.append((left.name, right.name))
    return found


def library():
    with open(ROOT / "signoff" / "rhbd.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def two_layer():
    metal = rule_table.load()["metal"]
    return set(metal["flipflop_cells"]) | set(metal["two_layer_cells"])


# Cells routed in Metal1 and Metal2 may cross their pins over the gate order,
# because Metal2 takes the crossing.
@pytest.mark.parametrize("cell", [cell for cell in library() if cell not in two_layer()])
def test_library_stacks_follow_their_pins(cell):
    assert crossings(*read(ROOT / "cells" / cell, cell)) == []


def test_two_layer_xor_crosses_its_pins():
    assert "rhbd_xor2_x1" in two_layer()
    assert crossings(*read(ROOT / "cells" / "rhbd_xor2_x1", "rhbd_xor2_x1")) != []


def test_fingers_of_one_gate_do_not_cross():
    assert crossings(*read(ROOT / "cells" / "rhbd_buf_x4", "rhbd_buf_x4")) == []


def test_crossed_case_is_found():
    assert crossings(*read(CASES / "case_nand2", "case_nand2")) == [("XN1", "XN0")]


def copy(tmp_path, old=None, new=None):
    """case_nand2 in tmp_path, with one replacement in its recipe or with no recipe at all."""
    folder = tmp_path / "case_nand2"
    folder.mkdir()
    (folder / "case_nand2.spice").write_text((CASES / "case_nand2" / "case_nand2.spice").read_text())
    if old is not None:
        text = (CASES / "case_nand2" / "cell.toml").read_text()
        (folder / "cell.toml").write_text(text.replace(old, new))
    return folder


def test_case_in_pin_order_passes(tmp_path):
    assert crossings(*read(copy(tmp_path, "A = 1\nB = 3", "A = 3\nB = 1"), "case_nand2")) == []


def test_equal_tracks_count_as_crossed(tmp_path):
    assert crossings(*read(copy(tmp_path, "A = 1\nB = 3", "A = 2\nB = 2"), "case_nand2")) == [("XN1", "XN0")]


def test_missing_recipe_fails(tmp_path):
    with pytest.raises(RhbdError, match="recipe .* not found"):
        read(copy(tmp_path), "case_nand2")
