# ----------------------------------------------------------------------------
# test_place_crosses.py  free columns for ring cross segments in a long row
# ----------------------------------------------------------------------------
import pytest

from rhbd import netlist, recipe as recipes, rules as rule_table
from rhbd.layout import draw, place


def islands(case_root, count):
    """case_inv with count parallel NMOS, each on its own island."""
    def edit(name, text):
        if name.endswith(".spice"):
            rows = "".join(f"XN{i} Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n" for i in range(1, count))
            return text.replace("XP0", rows + "XP0")
        row = ", ".join(f'["XN{i}"]' for i in range(count))
        return text.replace('nmos = [["XN0"]]', f"nmos = [{row}]")
    root = case_root(edit=edit)
    folder = root / "cells" / "case_inv"
    subckt = netlist.read(folder / "case_inv.spice", "case_inv")
    recipe = recipes.read(folder / "cell.toml", "case_inv", subckt)
    rules = rule_table.load()
    return rules, place.place(rules, subckt, recipe)


def clear_of_islands(rules, placement, centre):
    room = int(round((rules.hard["device_to_ring"] + rules["rings"]["cross_width"] / 2) * 1000))
    return all(centre <= island.x0 - room or centre >= island.x1 + room
               for island in placement.islands if island.kind == "nmos")


def test_short_row_gets_no_free_column(case_root):
    rules, placement = islands(case_root, 5)
    xs = [island.x0 for island in placement.islands if island.kind == "nmos"]
    gaps = {b - a for a, b in zip(xs, xs[1:])}
    assert len(gaps) == 1
    assert draw.cross_centres(rules, placement, "nmos") == []


@pytest.mark.parametrize("count", range(6, 30))
def test_long_row_leaves_a_legal_cross_segment_in_reach(case_root, count):
    rules, placement = islands(case_root, count)
    centres = draw.cross_centres(rules, placement, "nmos")
    assert centres
    reach = int(round(rules["rings"]["cross_max_spacing"] * 1000))
    edges = [0] + centres + [placement.width]
    assert all(b - a <= reach for a, b in zip(edges, edges[1:]))
    assert all(clear_of_islands(rules, placement, centre) for centre in centres)


def test_free_column_is_taken_only_where_needed(case_root):
    rules, placement = islands(case_root, 13)
    xs = [island.x0 for island in placement.islands if island.kind == "nmos"]
    steps = sorted({b - a for a, b in zip(xs, xs[1:])})
    # one ordinary island step and one wider step for each free column
    assert len(steps) == 2
    wide = sum(1 for a, b in zip(xs, xs[1:]) if b - a == steps[1])
    assert wide == len(draw.cross_centres(rules, placement, "nmos"))
