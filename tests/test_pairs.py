# ----------------------------------------------------------------------------
# test_pairs.py  drain spacing of sensitive and neighbouring nodes
# ----------------------------------------------------------------------------
import pytest

from rhbd import RhbdError
from rhbd.layout.pairs import spacing
from rhbd.layout.place import Finger, Island, Placement, Region
from rhbd.recipe import Recipe

RULE = 2.5
NMOS_Y, PMOS_Y = (720, 1460), (4040, 5160)


def island(kind, x0, left, right):
    """One finger, 0.60 um of Activ: a 0.235 um region, the 0.13 um gate, a 0.235 um region."""
    y0, y1 = NMOS_Y if kind == "nmos" else PMOS_Y
    gate = x0 + 235
    finger = Finger("X", kind, "g", left, right, gate, gate + 130, gate + 65, y1 - y0, 130)
    return Island(kind, x0, x0 + 600, y0, y1, [finger], [Region(left, x0 + 120, True),
                                                        Region(right, x0 + 480, True)])


def recipe(pairs=(), latches=()):
    return Recipe(cell="case_dice", function="", drive=1, kit_match="", cell_class="core", sites=0,
                  pins={}, rows={}, anchor="outer", sensitive_pairs=[list(p) for p in pairs],
                  sensitive_latches=[list(latch) for latch in latches])


def placement(*islands):
    return Placement("case_dice", 20000, list(islands))


def two_nodes(gap_nm):
    """mn1 and mn3 NMOS drains facing each other across a gap."""
    return placement(island("nmos", 0, "VSS", "mn1"), island("nmos", 600 + gap_nm, "mn3", "VSS"))


def test_pair_just_outside_the_rule_meets_it():
    found = spacing(two_nodes(2510), recipe([("mn1", "mn3")]), RULE)
    assert found["least_pair_um"] == pytest.approx(2.51)
    assert found["meets_rule"]


def test_pair_just_inside_the_rule_breaks_it():
    found = spacing(two_nodes(2490), recipe([("mn1", "mn3")]), RULE)
    assert found["least_pair_um"] == pytest.approx(2.49)
    assert not found["meets_rule"]


@pytest.mark.parametrize("gaps", [(3000, 2600), (2600, 3000)])
def test_least_of_two_unequal_pairs_in_either_order(gaps):
    layout = placement(island("nmos", 0, "VSS", "mn1"), island("nmos", 600 + gaps[0], "mn3", "VSS"),
                       island("pmos", 0, "VDD", "mn2"), island("pmos", 600 + gaps[1], "mn4", "VDD"))
    found = spacing(layout, recipe([("mn1", "mn3"), ("mn2", "mn4")]), RULE)
    assert [entry["least_um"] for entry in found["pairs"]] == pytest.approx([gaps[0] / 1000, gaps[1] / 1000])
    assert found["least_pair_um"] == pytest.approx(2.6)


def test_other_type_does_not_count_as_the_pair_spacing():
    layout = placement(island("nmos", 0, "VSS", "mn1"), island("nmos", 4000, "mn3", "VSS"),
                       island("pmos", 600, "mn3", "VDD"))
    found = spacing(layout, recipe([("mn1", "mn3")]), RULE)
    assert found["pairs"][0]["nmos_um"] == pytest.approx(3.4)
    assert found["pairs"][0]["pmos_um"] is None
    assert found["least_pair_um"] == pytest.approx(3.4)


def test_node_missing_from_the_layout_fails():
    with pytest.raises(RhbdError, match="case_dice: sensitive node mn5 has no drain Activ"):
        spacing(two_nodes(3000), recipe([("mn1", "mn5")]), RULE)


def test_latch_with_three_nodes_fails():
    with pytest.raises(RhbdError, match="four distinct nodes"):
        spacing(two_nodes(3000), recipe(latches=[("mn1", "mn2", "mn3")]), RULE)


def latch_layout(shift):
    """NMOS drains of mn1..mn4 in a row; PMOS drains above, mn4's moved by shift."""
    islands = [island("nmos", 3000 * index, "VSS", f"mn{index + 1}") for index in range(4)]
    islands += [island("pmos", 3000 * index + (shift if index == 3 else 0), "VDD", f"mn{index + 1}")
                for index in range(4)]
    return placement(*islands)


def test_neighbours_are_measured_nmos_of_a_node_to_pmos_of_the_one_before():
    found = spacing(latch_layout(0), recipe(latches=[("mn1", "mn2", "mn3", "mn4")]), RULE)
    pairs = [(entry["nmos"], entry["pmos"]) for entry in found["neighbours"]]
    assert pairs == [("mn1", "mn4"), ("mn2", "mn1"), ("mn3", "mn2"), ("mn4", "mn3")]
    # mn1's NMOS drain ends at x = 0.60, mn4's PMOS drain starts at 9.365, 2.58 um higher
    first = found["neighbours"][0]
    assert first["um"] == pytest.approx(round((8765 ** 2 + 2580 ** 2) ** 0.5 / 1000, 3))
    assert not first["same_column"]
    assert found["neighbours"][1]["same_column"] is False


def test_neighbour_in_the_same_column_is_flagged():
    found = spacing(latch_layout(-9000), recipe(latches=[("mn1", "mn2", "mn3", "mn4")]), RULE)
    assert found["neighbours"][0]["same_column"]
    assert found["neighbours"][0]["um"] == pytest.approx(2.58)


def test_latch_gives_both_sensitive_pairs():
    found = spacing(latch_layout(0), recipe(latches=[("mn1", "mn2", "mn3", "mn4")]), RULE)
    assert [entry["pair"] for entry in found["pairs"]] == [["mn1", "mn3"], ["mn2", "mn4"]]
