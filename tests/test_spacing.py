# ----------------------------------------------------------------------------
# test_spacing.py  drain spacing measured on the GDS
# ----------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, rules, spacing
from rhbd.layout import generate

RULE  = 2.5
CELL  = "case_dice_metal2"
FLIPFLOPS = 'flipflop_cells  = ["rhbd_dffdice_x1", "rhbd_dffdicecom_x1"]'


def box(x0, x1):
    """A drain 0.74 um high in the NMOS zone, from x0 to x1 in um."""
    return (round(x0 * 1000), 720, round(x1 * 1000), 1460)


# ----------------------------------------------------------------------------
# Distances of drawn rectangles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, meets", [(2.49, False), (2.51, True), (2.5, True)])
def test_pair_just_inside_and_just_outside_the_rule(gap, meets):
    drains = {"a": {"nmos": [box(0, 0.5)]}, "b": {"nmos": [box(0.5 + gap, 1.0 + gap)]}}
    (record,) = spacing.rows("case", drains, [("a", "b")], [], RULE)
    assert record["um"] == pytest.approx(gap)
    assert record["meets"] is meets


def test_corner_to_corner_distance_is_euclidean():
    first = [(0, 0, 1000, 1000)]
    second = [(4000, 5000, 4500, 5500)]
    assert spacing.least(first, second) == pytest.approx(5000)
    assert spacing.least(second, first) == pytest.approx(5000)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_pair_is_picked_in_either_order(order):
    drains = {"a": {"nmos": [box(0, 0.5)]}, "b": {"nmos": [box(3.5, 4.0)]},
              "c": {"nmos": [box(10, 10.5)]}, "d": {"nmos": [box(12.8, 13.3)]}}
    pairs = [[("a", "b"), ("c", "d")][index] for index in order]
    records = spacing.rows("case", drains, pairs, [], RULE)
    assert spacing.least_pair(records) == pytest.approx(2.3)


def test_least_of_several_drains_is_taken_in_either_order():
    near, far = box(3.0, 3.5), box(8.0, 8.5)
    for boxes in ([near, far], [far, near]):
        drains = {"a": {"nmos": [box(0, 0.5)]}, "b": {"nmos": boxes}}
        (record,) = spacing.rows("case", drains, [("a", "b")], [], RULE)
        assert record["um"] == pytest.approx(2.5)


def test_pmos_pair_counts_and_a_cell_not_held_has_no_verdict():
    drains = {"a": {"nmos": [box(0, 0.5)], "pmos": [box(0, 0.5)]},
              "b": {"nmos": [box(5, 5.5)], "pmos": [box(1.0, 1.5)]}}
    records = spacing.rows("case", drains, [("a", "b")], [], None)
    assert [(record["first_type"], record["um"], record["meets"]) for record in records] == \
        [("nmos", 4.5, ""), ("pmos", 0.5, "")]
    assert spacing.least_pair(records) == pytest.approx(0.5)


def test_neighbours_take_the_nmos_drain_of_node_i_and_the_pmos_drain_of_node_before():
    drains = {name: {"nmos": [box(index * 10, index * 10 + 0.5)], "pmos": [box(index * 10 + 1, index * 10 + 1.5)]}
              for index, name in enumerate(["w", "x", "y", "z"])}
    records = spacing.rows("case", drains, [], [["w", "x", "y", "z"]], RULE)
    assert [(record["first"], record["second"]) for record in records] == [("w", "z"), ("x", "w"), ("y", "x"),
                                                                          ("z", "y")]
    assert records[1]["um"] == pytest.approx(8.5)


def test_pair_without_drains_of_one_type_on_both_nodes_fails():
    drains = {"a": {"nmos": [box(0, 0.5)]}, "b": {"pmos": [box(3, 3.5)]}}
    with pytest.raises(RhbdError, match="pair a/b has no drain Activ of one type on both nodes"):
        spacing.rows("case", drains, [("a", "b")], [], RULE)


def test_no_pair_measured_fails():
    with pytest.raises(RhbdError, match="no sensitive pair was measured"):
        spacing.least_pair([])


# ----------------------------------------------------------------------------
# A generated cell, its layout and its schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """The generated DICE storage cell with its pairs and latch named in its recipe."""
    root = tmp_path_factory.mktemp("spacing")
    folder = root / "cells" / CELL
    shutil.copytree(Path(__file__).resolve().parent / "cases" / CELL, folder)
    recipe = folder / "cell.toml"
    recipe.write_text(recipe.read_text() + '\n[sensitive]\npairs   = [["n1", "n3"], ["n2", "n4"]]\n'
                      'latches = [["n1", "n2", "n3", "n4"]]\n')
    table = root / "rhbd.toml"
    text = (ROOT / "rules" / "rhbd.toml").read_text()
    assert FLIPFLOPS in text, "test set-up: the rule table's flip-flop list has changed"
    table.write_text(text.replace(FLIPFLOPS, f'flipflop_cells  = ["rhbd_dffdice_x1", "rhbd_dffdicecom_x1", "{CELL}"]'))
    paths = generate(CELL, root=root, build=root / "build", rules=rules.load(table))
    return root, paths


def measured(root, gds=None, schematic=None):
    folder = root / "cells" / CELL
    return spacing.measure(CELL, gds or root / "build" / "gds" / f"{CELL}.gds",
                           schematic or folder / f"{CELL}.spice", folder / "cell.toml", RULE)


def test_generated_cell_agrees_with_its_device_record(cell):
    root, paths = cell
    records = measured(root)
    listed = json.loads(paths["record"].read_text())["spacing"]
    for entry in listed["pairs"]:
        for kind in ("nmos", "pmos"):
            (found,) = [record["um"] for record in records if record["kind"] == "pair"
                        and (record["first"], record["second"]) == tuple(entry["pair"]) and record["first_type"] == kind]
            assert abs(found - entry[f"{kind}_um"]) <= 0.02
    for entry in listed["neighbours"]:
        (found,) = [record["um"] for record in records if record["kind"] == "neighbour"
                    and (record["first"], record["second"]) == (entry["nmos"], entry["pmos"])]
        assert abs(found - entry["um"]) <= 0.02


def test_schematic_the_layout_does_not_match_fails(cell, tmp_path):
    root, _ = cell
    source = root / "cells" / CELL / f"{CELL}.spice"
    edited = tmp_path / f"{CELL}.spice"
    edited.write_text(source.read_text().replace("XN4 n4 n1 VSS", "XN4 n4 n2 VSS"))
    with pytest.raises(RhbdError, match="does not match its schematic"):
        measured(root, schematic=edited)


def test_node_the_comparer_cannot_map_fails(cell, tmp_path):
    root, _ = cell
    recipe = root / "cells" / CELL / "cell.toml"
    text = recipe.read_text()
    try:
        recipe.write_text(text.replace('["n2", "n4"]]\nlatches', '["n2", "n5"]]\nlatches'))
        with pytest.raises(RhbdError, match=r"no layout net for n5"):
            measured(root)
    finally:
        recipe.write_text(text)


def test_missing_layout_fails(cell, tmp_path):
    root, _ = cell
    with pytest.raises(RhbdError, match="layout .* not found"):
        measured(root, gds=tmp_path / "none.gds")


def test_garbled_layout_fails(cell, tmp_path):
    root, _ = cell
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    with pytest.raises(RhbdError, match="cannot be read"):
        measured(root, gds=path)


def test_layout_without_the_cell_fails(cell, tmp_path):
    root, paths = cell
    with pytest.raises(RhbdError, match="has no cell nocell"):
        spacing.measure("nocell", paths["gds"], root / "cells" / CELL / f"{CELL}.spice",
                        root / "cells" / CELL / "cell.toml", RULE)
