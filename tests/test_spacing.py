# ----------------------------------------------------------------------------
# test_spacing.py  drain spacing measured on the GDS
# ----------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, rules, spacing
from rhbd.layout import generate

RULE  = 2.5
CELL  = "case_dice_metal2"
PULL  = "case_dice_pull"
CASES = Path(__file__).resolve().parent / "cases"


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


@pytest.mark.parametrize("gap, meets", [(2.49, False), (2.51, True)])
def test_pull_device_drain_on_a_node_counts_as_its_drain(gap, meets):
    storage, pull = box(0, 0.5), box(10.0, 10.5)
    drains = {"mn1": {"nmos": [storage, pull]}, "mn3": {"nmos": [box(10.5 + gap, 11.0 + gap)]}}
    (record,) = spacing.rows("case", drains, [("mn1", "mn3")], [], RULE)
    assert record["um"] == pytest.approx(gap) and record["meets"] is meets
    assert spacing.least_held({"case": [record]}, ["case"])["um"] == pytest.approx(gap)


def pair_records(cell, nmos, pmos):
    drains = {"a": {"nmos": [box(0, 0.5)], "pmos": [box(0, 0.5)]},
              "b": {"nmos": [box(0.5 + nmos, 1.0 + nmos)], "pmos": [box(0.5 + pmos, 1.0 + pmos)]}}
    return spacing.rows(cell, drains, [("a", "b")], [], RULE)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_over_the_separation_cells_is_picked_in_either_order(order):
    found = [("first", 3.9, 3.94), ("second", 4.1, 2.8), ("reference", 1.07, 1.07)]
    tables = {found[index][0]: pair_records(*found[index]) for index in order}
    least = spacing.least_held(tables, ["first", "second"])
    assert (least["cell"], least["first_type"]) == ("second", "pmos") and least["um"] == pytest.approx(2.8)


def test_least_without_a_separation_cell_fails():
    with pytest.raises(RhbdError, match="none of reference is a separation-topology cell"):
        spacing.least_held({"reference": pair_records("reference", 1.07, 1.07)}, ["first"])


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
    shutil.copytree(CASES / "reset_screen" / PULL, root / "cells" / PULL)
    table = root / "rhbd.toml"
    table.write_text(listed((ROOT / "rules" / "rhbd.toml").read_text(), "flipflop_cells", [CELL, PULL]))
    paths = generate(CELL, root=root, build=root / "build", rules=rules.load(table))
    return root, paths


def listed(text, key, cells):
    """The rule table's text with cells put in front of the list named key."""
    pattern = re.compile(rf"^({key}\s*=\s*\[)", re.MULTILINE)
    assert len(pattern.findall(text)) == 1, f"test set-up: the rule table has no single list {key}"
    return pattern.sub(lambda match: match[1] + "".join(f'"{cell}", ' for cell in cells), text)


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


# ----------------------------------------------------------------------------
# The bench over several cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pull_cell(cell):
    """A second generated cell whose reset pull drain on n1 stands beside the NMOS drain of n3."""
    root, _ = cell
    generate(PULL, root=root, build=root / "build", rules=rules.load(root / "rhbd.toml"))
    return root


def bench(root, cells, separation, capsys, build=None):
    table = root / f"rules_{'_'.join(separation)}.toml"
    table.write_text(listed((root / "rhbd.toml").read_text(), "separation_cells", separation))
    code = spacing.main([*cells, "--build", str(build or root / "build")], root=root, rules=rules.load(table))
    out, err = capsys.readouterr()
    return code, out, err


def test_drawn_pull_drain_sets_the_pair_spacing(pull_cell):
    folder = pull_cell / "cells" / PULL
    records = spacing.measure(PULL, pull_cell / "build" / "gds" / f"{PULL}.gds", folder / f"{PULL}.spice",
                              folder / "cell.toml", RULE)
    plain = measured(pull_cell)
    (near,) = [record for record in records if record["kind"] == "pair" and record["first"] == "n1"
               and record["first_type"] == "nmos"]
    (far,) = [record for record in plain if record["kind"] == "pair" and record["first"] == "n1"
              and record["first_type"] == "nmos"]
    assert near["um"] < 1.0 < 2.0 < far["um"] and near["meets"] is False
    assert spacing.least_pair(records) == near["um"]
    listed_pairs = json.loads((pull_cell / "build" / "cells" / f"{PULL}.json").read_text())["spacing"]["pairs"]
    (entry,) = [entry for entry in listed_pairs if entry["pair"] == ["n1", "n3"]]
    assert abs(entry["nmos_um"] - near["um"]) <= 0.02


@pytest.mark.parametrize("cells", [[CELL, PULL], [PULL, CELL]])
def test_bench_prints_the_least_over_the_separation_cells(pull_cell, capsys, cells):
    code, out, _ = bench(pull_cell, cells, [CELL, PULL], capsys)
    near = spacing.least_pair(spacing.measure(PULL, pull_cell / "build" / "gds" / f"{PULL}.gds",
                                              pull_cell / "cells" / PULL / f"{PULL}.spice",
                                              pull_cell / "cells" / PULL / "cell.toml", RULE))
    assert code == 0
    assert f"# least pair spacing of the separation-topology cells: {PULL} n1/n3, NMOS drains" in out
    assert out.splitlines()[-1] == f"min_pair_um = {near:.3f}"


def test_bench_leaves_out_a_cell_the_rule_does_not_hold(pull_cell, capsys):
    code, out, _ = bench(pull_cell, [PULL, CELL], [CELL], capsys)
    assert code == 0
    assert out.splitlines()[-1] == f"min_pair_um = {spacing.least_pair(measured(pull_cell)):.3f}"
    assert f"least pair spacing of the separation-topology cells: {CELL} " in out


def test_bench_names_the_separation_cells_it_was_not_given(pull_cell, capsys):
    code, out, _ = bench(pull_cell, [CELL], [CELL, PULL], capsys)
    assert code == 0 and f"not in the figure: {PULL}" in out


def test_bench_with_a_cell_missing_from_the_gds_folder_fails(pull_cell, tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    shutil.copy(pull_cell / "build" / "gds" / f"{CELL}.gds", tmp_path / "gds")
    code, out, err = bench(pull_cell, [CELL, PULL], [CELL, PULL], capsys, build=tmp_path)
    assert code == 1 and "min_pair_um" not in out
    assert f"{PULL}: layout {tmp_path / 'gds' / f'{PULL}.gds'} not found" in err


def test_bench_without_a_separation_cell_fails(pull_cell, capsys):
    code, out, err = bench(pull_cell, [CELL], [PULL], capsys)
    assert code == 1 and "min_pair_um" not in out and "is a separation-topology cell" in err
