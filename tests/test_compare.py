# ----------------------------------------------------------------------------
# test_compare.py  kit comparison table
# ----------------------------------------------------------------------------
import pytest

from rhbd import ROOT, RhbdError, compare
from rhbd.liberty import Group, corners


def grid(rows, columns, values):
    group = Group("cell_rise", [])
    group.complex["index_1"] = [[", ".join(str(v) for v in rows)]]
    group.complex["index_2"] = [[", ".join(str(v) for v in columns)]]
    group.complex["values"] = [[", ".join(str(v) for v in row) for row in values]]
    return group


@pytest.fixture(scope="module")
def kit_tt():
    corner = next(corner for corner in corners() if corner["name"] == "tt")
    return compare.library_cells(compare.kit_liberty(corner))


def test_kit_libraries_exist_for_every_corner():
    for corner in corners():
        assert compare.kit_liberty(corner).is_file(), corner["name"]


def test_kit_inverter_figures_at_the_point(kit_tt):
    found = compare.figures(kit_tt["sg13g2_inv_1"])
    assert found["A to Y rise delay (ps)"] == pytest.approx(127.379)
    assert found["A to Y fall delay (ps)"] == pytest.approx(117.85)
    assert found["Area (um2)"] == pytest.approx(5.4432)


# Expected values: bilinear interpolation between the first two index points
# (0.0186 and 0.51636 ns) of the kit's 4 x 4 tables of sg13g2_dfrbp_1, 15.67 %
# of the way along both indices, worked out from the table values
def test_kit_flip_flop_setup_and_hold_at_the_point(kit_tt):
    found = compare.figures(kit_tt["sg13g2_dfrbp_1"])
    assert found["D setup to CLK, D rise (ps)"] == pytest.approx(125.78, abs=0.05)
    assert found["D setup to CLK, D fall (ps)"] == pytest.approx(123.19, abs=0.05)
    assert found["D hold to CLK, D rise (ps)"] == pytest.approx(-68.77, abs=0.05)
    assert "CLK to Q rise delay (ps)" in found


# Worked out the same way from the kit's recovery_rising and removal_rising
# tables of sg13g2_dfrbp_1; the clear arc's point lies on its grid
def test_kit_flip_flop_clear_recovery_and_removal_at_the_point(kit_tt):
    found = compare.figures(kit_tt["sg13g2_dfrbp_1"])
    assert found["RESET_B recovery to CLK, RESET_B rise (ps)"] == pytest.approx(132.44, abs=0.05)
    assert found["RESET_B removal to CLK, RESET_B rise (ps)"] == pytest.approx(-116.00, abs=0.05)
    assert found["RESET_B to Q fall delay (ps)"] == pytest.approx(336.526)
    assert found["RESET_B to Q fall transition (ps)"] == pytest.approx(78.8421)
    assert "RESET_B recovery to CLK, RESET_B fall (ps)" not in found


def line(index, values):
    group = Group("fall_constraint", [])
    group.complex["index_1"] = [[", ".join(str(v) for v in index)]]
    group.complex["values"] = [[", ".join(str(v) for v in values)]]
    return group


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 7.0], 2.0), ([7.0, 3.0, 1.0], 5.0)])
def test_line_is_interpolated_in_either_direction(values, expected):
    assert compare.lookup_line(line([0.0, 0.2, 0.4], values), "case", 0.1) == pytest.approx(expected)


@pytest.mark.parametrize("index, values, message", [
    ([0.0, 0.2], [1.0, 2.0], "0.3 lies outside"), ([0.0, 0.2, 0.4], [1.0, 2.0], "does not match its index"),
    ([0.0, 0.2], ["x", 2.0], "is garbled"), ([0.3], [1.0], "does not match its index")])
def test_line_outside_or_garbled_fails(index, values, message):
    with pytest.raises(RhbdError, match=f"case: .*{message}"):
        compare.lookup_line(line(index, values), "case", 0.3)


@pytest.mark.parametrize("ours, kit", [(-0.1249, -0.1), (-0.0751, -0.1), (0.0099, 0.0), (-0.0099, 0.0)])
def test_signed_figure_just_inside_passes(ours, kit):
    compare.agree_signed("case", ours, kit, 0.25, 0.01)


@pytest.mark.parametrize("ours, kit", [(-0.1251, -0.1), (-0.0749, -0.1), (0.1, -0.1), (-0.2, -0.1), (-0.05, -0.1),
                                       (0.0101, 0.0)])
def test_signed_figure_just_past_or_swapped_fails(ours, kit):
    with pytest.raises(RhbdError, match="allowed"):
        compare.agree_signed("case", ours, kit, 0.25, 0.01)


@pytest.mark.parametrize("ours, kit", [(float("nan"), 0.1), (None, 0.1), (0.1, float("inf")), (True, 0.1)])
def test_signed_figure_missing_fails(ours, kit):
    with pytest.raises(RhbdError, match="is not a figure"):
        compare.agree_signed("case", ours, kit, 0.25, 0.01)


def test_point_between_grid_lines_is_interpolated():
    group = grid([0.05, 0.15], [0.01, 0.03], [[1.0, 3.0], [5.0, 7.0]])
    # 0.0966 is 46.6 % of the way down, 0.0234 is 67 % across
    assert compare.lookup(group, "case") == pytest.approx(1.0 + 0.466 * 4 + 0.67 * 2)


@pytest.mark.parametrize("values", [[[1.0, 2.0], [3.0, 4.0]], [[4.0, 3.0], [2.0, 1.0]]])
def test_interpolation_follows_the_table_in_either_direction(values):
    group = grid([0.0966, 1.0], [0.0234, 1.0], values)
    assert compare.lookup(group, "case") == values[0][0]


def test_point_outside_the_index_fails():
    group = grid([0.2, 0.4], [0.01, 0.03], [[1.0, 3.0], [5.0, 7.0]])
    with pytest.raises(RhbdError, match="case: 0.0966 lies outside the cell_rise index"):
        compare.lookup(group, "case")


def test_garbled_table_fails():
    group = grid([0.05, 0.15], [0.01, 0.03], [[1.0, 3.0], [5.0]])
    with pytest.raises(RhbdError, match="does not match its indices"):
        compare.lookup(group, "case")


def test_committed_table_matches_committed_libraries(tmp_path):
    out = tmp_path / "kit_comparison.rst"
    compare.write(out, ROOT / "lib")
    assert out.read_text() == (ROOT / "doc" / "kit_comparison.rst").read_text()


def match_root(tmp_path, listed):
    for cell in ("case_dff", "case_dffr"):
        (tmp_path / "cells" / cell).mkdir(parents=True)
        (tmp_path / "cells" / cell / "cell.toml").write_text('[cell]\nkit_match = "sg13g2_dfrbp_1"\n')
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rhbd.toml").write_text(f"[library]\ncells = {listed}\n")
    return tmp_path


def test_only_library_cells_are_compared(tmp_path):
    assert compare.kit_matches(match_root(tmp_path, '["case_dff"]')) == {"case_dff": "sg13g2_dfrbp_1"}


@pytest.mark.parametrize("listed, message", [('"case_dff"', "not a list of names"), ("[1]", "not a list of names"),
                                             (None, "cannot be read")])
def test_garbled_or_missing_library_list_fails(tmp_path, listed, message):
    root = match_root(tmp_path, listed or "[]")
    if listed is None:
        (root / "signoff" / "rhbd.toml").unlink()
    with pytest.raises(RhbdError, match=f"the library's cells .*{message}"):
        compare.kit_matches(root)
