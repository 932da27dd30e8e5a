# ----------------------------------------------------------------------------
# test_route_layers.py  long gates and two-layer routing
# ----------------------------------------------------------------------------
import json
import shutil

import klayout.db as db
import numpy
import pytest

from rhbd import ROOT, RhbdError, rules
from rhbd.layers import LAYERS
from rhbd.layout import generate, route
from rhbd.layout.draw import Drawing
from rhbd.layout.place import GRID

FLIPFLOPS = 'flipflop_cells  = ["rhbd_dffdice_x1", "rhbd_dffdicecom_x1", "rhbd_dffdicer_x1"]'
TWO_LAYERS = '\n[route]\nlayers = ["Metal1", "Metal2"]\n'


def listed(rule_copy, *cells):
    names = ", ".join(f'"{cell}"' for cell in ("rhbd_dffdice_x1", "rhbd_dffdicecom_x1") + cells)
    return rules.load(rule_copy(FLIPFLOPS, f"flipflop_cells  = [{names}]"))


def build(root, cell, table=None):
    return generate(cell, root=root, build=root / "build", rules=table)


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    found = db.Region()
    for shape in layout.top_cell().shapes(layout.layer(*LAYERS[layer])).each():
        found.insert(shape.polygon)
    return found


def record(paths):
    return json.loads(paths["record"].read_text())


def recipe_edit(old, new):
    return lambda name, text: text.replace(old, new) if name == "cell.toml" else text


def spice_edit(old, new):
    return lambda name, text: text.replace(old, new) if name.endswith(".spice") else text


# ----------------------------------------------------------------------------
# Long gates
# ----------------------------------------------------------------------------

def test_long_gate_inverter_builds(case_root):
    paths = build(case_root("case_inv_long", source="case_inv_long"), "case_inv_long")
    devices = record(paths)["devices"]
    assert [device["l_um"] for device in devices] == pytest.approx([0.42, 0.42])
    for device in devices:
        assert device["gate_um"][2] - device["gate_um"][0] == pytest.approx(0.42)

    # The stripe over Activ and the whole gate with its pad are 0.42 um wide.
    gates = region(paths["gds"], "GatPoly")
    stripes = gates & region(paths["gds"], "Activ")
    assert sorted(p.bbox().width() for p in stripes.each()) == [420, 420]
    assert sorted(p.bbox().width() for p in gates.merged().each()) == [420, 420]


def test_long_gate_keeps_contact_space_from_the_stripe_edge(case_root):
    table = rules.load()
    paths = build(case_root("case_inv_long", source="case_inv_long"), "case_inv_long")
    activ, gates = region(paths["gds"], "Activ"), region(paths["gds"], "GatPoly")
    contacts = region(paths["gds"], "Cont") & activ
    least = round(table.hard["contact_to_gate"] * 1000)
    assert contacts.separation_check(gates, least).is_empty()
    assert not contacts.separation_check(gates, least + 10).is_empty()


def _edges(paths, kind):
    devices = sorted((device for device in record(paths)["devices"] if device["kind"] == kind),
                     key=lambda device: device["gate_um"][0])
    return [round(right["gate_um"][0] - left["gate_um"][2], 3) for left, right in zip(devices, devices[1:])]


def test_short_gate_pitches_hold_between_stripe_edges(case_root):
    root = case_root("case_nand2", source="case_nand2", edit=recipe_edit("A = 1\nB = 3", "A = 3\nB = 1"))
    paths = build(root, "case_nand2")
    assert _edges(paths, "nmos") == [0.37]
    assert _edges(paths, "pmos") == [0.47]


def test_long_gate_pitches_hold_between_stripe_edges(case_root):
    root = case_root("case_nand2", source="case_nand2",
                     edit=lambda name, text: spice_edit("l=0.13u", "l=0.42u")(
                         name, recipe_edit("A = 1\nB = 3", "A = 3\nB = 1")(name, text)))
    paths = build(root, "case_nand2")
    assert _edges(paths, "nmos") == [0.36]
    assert _edges(paths, "pmos") == [0.48]


@pytest.mark.parametrize("length", ["0.12u", "0.135u"])
def test_gate_length_below_the_kit_minimum_or_off_grid_fails(case_root, length):
    root = case_root(edit=spice_edit("w=0.74u l=0.13u", f"w=0.74u l={length}"))
    message = "case_inv: XN0: gate length .* below the kit's Gat.a .* off the 10 nm grid"
    with pytest.raises(RhbdError, match=message):
        build(root, "case_inv")


# ----------------------------------------------------------------------------
# Layer selection
# ----------------------------------------------------------------------------

def test_metal2_is_refused_outside_the_flipflop_cells(case_root):
    root = case_root(edit=recipe_edit('pmos = [["XP0"]]', 'pmos = [["XP0"]]' + TWO_LAYERS))
    with pytest.raises(RhbdError, match="case_inv: recipe route.layers Metal1, Metal2 is allowed only in the "
                                        "cells of metal.flipflop_cells"):
        build(root, "case_inv")


def test_metal1_list_builds_as_the_default(case_root):
    plain = build(case_root(), "case_inv")
    root = case_root("case_listed", edit=recipe_edit('pmos = [["XP0"]]',
                                                     'pmos = [["XP0"]]\n[route]\nlayers = ["Metal1"]\n'))
    paths = build(root, "case_listed")
    assert paths["lef"].read_text().replace("case_listed", "case_inv") == plain["lef"].read_text()
    assert record(paths)["route_layers"] == ["Metal1"]


@pytest.mark.parametrize("value, message", [
    ('"Metal2"', "must be a list of layer names"),
    ("[]", "must be a list of layer names"),
    ("[1, 2]", "must be a list of layer names"),
    ('["Metal1", "Metal1"]', "names a layer twice"),
    ('["Metal2"]', "is neither metal.signal_layers nor metal.flipflop_layers"),
    ('["Metal1", "Metal3"]', "is neither metal.signal_layers nor metal.flipflop_layers"),
])
def test_garbled_route_layers_fail(case_root, rule_copy, value, message):
    table = listed(rule_copy, "case_nand2_metal2")
    root = case_root("case_nand2_metal2", source="case_nand2_metal2",
                     edit=recipe_edit('layers = ["Metal1", "Metal2"]', f"layers = {value}"))
    with pytest.raises(RhbdError, match=f"case_nand2_metal2: recipe route.layers .*{message}"):
        build(root, "case_nand2_metal2", table)


def test_route_layers_without_a_value_fail(case_root):
    root = case_root("case_nand2_metal2", source="case_nand2_metal2",
                     edit=recipe_edit('layers = ["Metal1", "Metal2"]', "layers ="))
    with pytest.raises(RhbdError, match="case_nand2_metal2: recipe .* is garbled"):
        build(root, "case_nand2_metal2")


def test_rule_table_without_flipflop_cells_fails(rule_copy):
    with pytest.raises(RhbdError, match="missing key metal.flipflop_cells"):
        rules.load(rule_copy(FLIPFLOPS + "\n", ""))


def test_garbled_flipflop_cells_fail(rule_copy):
    with pytest.raises(RhbdError, match="metal.flipflop_cells must be a list of names"):
        rules.load(rule_copy(FLIPFLOPS, 'flipflop_cells  = "rhbd_dffdice_x1"'))


TWO_LAYER_CELLS = 'two_layer_cells = ["rhbd_mux2_x1", "rhbd_xnor2_x1", "rhbd_xor2_x1"]'


def test_rule_table_without_two_layer_cells_fails(rule_copy):
    with pytest.raises(RhbdError, match="missing key metal.two_layer_cells"):
        rules.load(rule_copy(TWO_LAYER_CELLS + "\n", ""))


@pytest.mark.parametrize("value", ['"rhbd_xor2_x1"', "[1]", '["rhbd_xor2_x1", 2]'])
def test_garbled_two_layer_cells_fail(rule_copy, value):
    with pytest.raises(RhbdError, match="metal.two_layer_cells must be a list of names"):
        rules.load(rule_copy(TWO_LAYER_CELLS, f"two_layer_cells = {value}"))


def test_empty_two_layer_cells_load(rule_copy):
    assert rules.load(rule_copy(TWO_LAYER_CELLS, "two_layer_cells = []"))["metal"]["two_layer_cells"] == []


def test_kit_parameters_without_the_metal2_endcap_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"techParams": {"Mn_c": 0.005}}))
    with pytest.raises(RhbdError, match="kit device parameters: .* lacks a number for Mn_c1"):
        rules.load(params_path=path)


def test_missing_kit_parameters_fail(tmp_path):
    with pytest.raises(RhbdError, match="kit device parameters: cannot read"):
        rules.load(params_path=tmp_path / "nokit.json")


# ----------------------------------------------------------------------------
# Two-layer routing
# ----------------------------------------------------------------------------

LIBRARY_TWO_LAYER = ["rhbd_mux2_x1", "rhbd_xnor2_x1", "rhbd_xor2_x1"]


@pytest.fixture(params=["case_nand2_metal2", "case_dice_metal2"] + LIBRARY_TWO_LAYER)
def routed(request, case_root, rule_copy, tmp_path):
    cell = request.param
    if cell in LIBRARY_TWO_LAYER:
        table = rules.load()
        root = tmp_path / "project"
        shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
        return build(root, cell, table), table, root
    table = listed(rule_copy, cell)
    root = case_root(cell, source=cell)
    return build(root, cell, table), table, root


# A logic cell listed under two_layer_cells takes Metal2 as a flip-flop does,
# and stays out of the flip-flop list that the block check counts.
def test_two_layer_cell_routes_in_metal1_and_metal2(case_root, rule_copy):
    names = '"rhbd_mux2_x1", "case_nand2_metal2"'
    table = rules.load(rule_copy(TWO_LAYER_CELLS, f"two_layer_cells = [{names}]"))
    assert "case_nand2_metal2" not in table["metal"]["flipflop_cells"]
    paths = build(case_root("case_nand2_metal2", source="case_nand2_metal2"), "case_nand2_metal2", table)
    assert record(paths)["route_layers"] == ["Metal1", "Metal2"]


def test_two_layer_cell_dropped_from_the_list_is_refused(case_root, rule_copy):
    table = rules.load(rule_copy(TWO_LAYER_CELLS, 'two_layer_cells = ["rhbd_mux2_x1"]'))
    root = case_root("rhbd_xor2_x1_copy", source="case_nand2_metal2")
    with pytest.raises(RhbdError, match="rhbd_xor2_x1_copy: recipe route.layers Metal1, Metal2 is allowed only "
                                        "in the cells of metal.flipflop_cells and metal.two_layer_cells"):
        build(root, "rhbd_xor2_x1_copy", table)


def test_crossed_pins_route_in_metal1_and_metal2(case_root, rule_copy):
    table = listed(rule_copy, "case_nand2_metal2")
    paths = build(case_root("case_nand2_metal2", source="case_nand2_metal2"), "case_nand2_metal2", table)
    assert record(paths)["route_layers"] == ["Metal1", "Metal2"]
    assert not region(paths["gds"], "Metal2").is_empty()
    assert not region(paths["gds"], "Via1").is_empty()


# The DICE storage cell is left unrouted in Metal1 alone.
def test_storage_cell_routes_long_gates_in_metal1_and_metal2(case_root, rule_copy):
    table = listed(rule_copy, "case_dice_metal2")
    paths = build(case_root("case_dice_metal2", source="case_dice_metal2"), "case_dice_metal2", table)
    assert record(paths)["route_layers"] == ["Metal1", "Metal2"]
    stripes = region(paths["gds"], "GatPoly") & region(paths["gds"], "Activ")
    assert [p.bbox().width() for p in stripes.each()] == [420] * 8


def test_pins_list_metal1_only_and_obs_holds_metal2_and_via1(routed):
    paths, _, _ = routed
    text = paths["lef"].read_text()
    pins, obs = text.split("  OBS\n")
    assert "LAYER Metal2" not in pins and "LAYER Via1" not in pins
    assert "LAYER Metal2 ;" in obs and "LAYER Via1 ;" in obs


def test_pin_tracks_stay_free_of_metal2(routed):
    paths, table, _ = routed
    kit, site = table.kit, table["site"]
    half, space = round(kit["Mn_a"] * 500), round(kit["Mn_b"] * 1000)
    low, high = (round(v * 1000) for v in table["pins"]["band_y"])
    metal2 = region(paths["gds"], "Metal2")
    for track in record(paths)["pins"].values():
        x = round((site["metal2_offset"] + track * site["metal2_pitch"]) * 1000)
        kept = db.Region(db.Box(x - half, low, x + half, high))
        assert kept.separation_check(metal2, space).is_empty()
        assert (kept.sized(space - 1) & metal2).is_empty()


def test_two_layer_geometry_keeps_the_via_and_area_rules(routed):
    paths, table, _ = routed
    kit = table.kit
    vias = region(paths["gds"], "Via1")
    assert {(p.bbox().width(), p.bbox().height()) for p in vias.each()} == {(190, 190)}
    assert vias.space_check(round(kit["V1_b"] * 1000)).is_empty()
    assert min(p.area() for p in region(paths["gds"], "Metal2").merged().each()) >= kit["Mn_d"] * 1e6
    assert min(p.area() for p in region(paths["gds"], "Metal1").merged().each()) >= kit["M1_d"] * 1e6
    assert vias.inside(region(paths["gds"], "Metal1")).count() == vias.count()
    assert vias.inside(region(paths["gds"], "Metal2")).count() == vias.count()


def test_two_layer_build_is_repeatable(routed):
    paths, table, root = routed
    gds, lef = paths["gds"].read_bytes(), paths["lef"].read_bytes()
    again = build(root, paths["gds"].stem, table)
    assert again["gds"].read_bytes() == gds
    assert again["lef"].read_bytes() == lef


def test_search_bound_names_the_cell_and_net(case_root, rule_copy, monkeypatch):
    monkeypatch.setattr(route, "EXPANSIONS", 10)
    table = listed(rule_copy, "case_nand2_metal2")
    root = case_root("case_nand2_metal2", source="case_nand2_metal2")
    with pytest.raises(RhbdError, match="case_nand2_metal2: net .* is left unrouted after 1 rounds"):
        build(root, "case_nand2_metal2", table)


# ----------------------------------------------------------------------------
# Via runs on one track
# ----------------------------------------------------------------------------
# A strip of points three columns wide; Metal1 is open only at the two ends
# of the middle column, so the path must climb to Metal2 and come down.

RUN = route.Upper.run_for(rules.load().kit)
APART = route.Upper.apart_for(rules.load().kit)


class Strip:
    def __init__(self, length, tracks=(1,)):
        self.columns, self.rows = 3, length + 1
        self.upper = type("Upper", (), {})()
        self.upper.run = RUN
        self.upper.apart = APART
        self.upper.tracks = numpy.array([column in tracks for column in range(3)])

    def search(self, vias, lower_rows=(), upper_walls=()):
        size = self.columns * self.rows
        lower = [-1] * size
        upper = [0] * size
        via = [-1] * size
        for column, row in vias:
            via[column * self.rows + row] = 0
        start, end = 1 * self.rows, 1 * self.rows + self.rows - 1
        for row in (0, self.rows - 1) + tuple(lower_rows):
            lower[self.rows + row] = 0
        for row in upper_walls:
            for column in range(self.columns):
                upper[column * self.rows + row] = -1
        targets = [False] * size
        targets[end] = True
        return route._search_layers(self, self.upper, (lower, upper), via, [(0, start, 0)], targets,
                                    [(1, 1, self.rows - 1, self.rows - 1)])


def test_via_run_is_the_larger_of_via_space_and_metal2_area():
    # Via1 0.19 + 0.22 = 0.41 um apart; 0.144 um2 / 0.20 um - 0.29 um = 0.43 um of Metal2
    assert APART * GRID == 420
    assert RUN * GRID == 440


def test_vias_a_full_run_apart_on_one_track_route():
    strip = Strip(RUN)
    path = strip.search([(1, 0), (1, strip.rows - 1)])
    assert [node[0] for node in path] == [0] + [1] * strip.rows + [0]


def test_vias_one_step_short_of_a_run_on_one_track_fail():
    strip = Strip(RUN - 1)
    assert strip.search([(1, 0), (1, strip.rows - 1)]) is None


# Another net's Metal2 crosses the strip where Metal1 is open for a Via1
# space only, so the path must drop under it and climb again.
def test_second_climb_a_via_space_apart_routes():
    strip = Strip(2 * RUN + APART)
    vias = [(1, row) for row in range(strip.rows)]
    path = strip.search(vias, range(RUN, RUN + APART + 1), [RUN + APART // 2])
    assert [node[0] for node in path] == [0] + [1] * (RUN + 1) + [0] * (APART + 1) + [1] * (RUN + 1) + [0]


def test_second_climb_one_step_short_of_a_via_space_fails():
    strip = Strip(2 * RUN + APART)
    assert strip.search([(1, row) for row in range(strip.rows)], range(RUN, RUN + APART),
                        [RUN + APART // 2]) is None


def test_detour_over_other_tracks_does_not_bring_vias_closer():
    # Columns 0 and 2 are tracks too, but the via down still stands three
    # steps from the via up.
    strip = Strip(3, tracks=(0, 1, 2))
    assert strip.search([(1, 0), (1, strip.rows - 1)]) is None


# ----------------------------------------------------------------------------
# Metal1 area of via landings
# ----------------------------------------------------------------------------

def patch_grid():
    table = rules.load()
    return route.Grid(Drawing("patch", 4800, 5880), table), round(table.kit["M1_d"] * 1e6)


LANDING = (2000, 2000, 2210, 2290)


def _area(boxes):
    return sum(p.area() for p in db.Region([db.Box(*box) for box in boxes]).merged().each())


# The landing holds 0.0609 um2; a bar 0.30 um wide above it makes up the
# 0.09 um2 of M1.d at 97 nm.
def test_piece_at_the_metal1_area_gets_no_patch():
    grid, least = patch_grid()
    strip = (1955, 2290, 2255, 2290 + 97)
    assert _area([LANDING, strip]) == least
    assert route.fill(grid, least, [strip], [LANDING], []) == []


def test_piece_just_below_the_metal1_area_gets_a_patch():
    grid, least = patch_grid()
    strip = (1955, 2290, 2255, 2290 + 96)
    assert _area([LANDING, strip]) < least
    patches = route.fill(grid, least, [strip], [LANDING], [])
    assert len(patches) == 1 and _area([LANDING, strip] + patches) >= least


@pytest.mark.parametrize("side", ["above", "below"])
def test_patch_takes_the_free_side(side):
    grid, least = patch_grid()
    # another net's bar 0.10 um from the landing on one side only
    bar = (1500, 2390, 2700, 2550) if side == "above" else (1500, 1740, 2700, 1900)
    patches = route.fill(grid, least, [], [LANDING], [bar])
    assert len(patches) == 1
    patch = patches[0]
    assert (patch[1] >= LANDING[3]) == (side == "below")
    assert _area([LANDING] + patches) >= least


def test_patch_without_room_fails():
    grid, least = patch_grid()
    walls = [(1500, 2390, 2700, 2550), (1500, 1740, 2700, 1900),
             (1700, 1500, 1860, 2800), (2350, 1500, 2510, 2800)]
    assert route.fill(grid, least, [], [LANDING], walls) is None


# ----------------------------------------------------------------------------
# Gaps within one net
# ----------------------------------------------------------------------------
# A landing 25 nm wider than the wire it stands on leaves a notch above a
# wire of the same net that runs off to the right.

def notch(gap):
    return [(1975, 2080 + gap, 2185, 2370 + gap), (2000, 1920, 2160, 2300 + gap), (2000, 1920, 2520, 2080)]


def _spaced(boxes, space):
    return db.Region([db.Box(*box) for box in boxes]).merged().space_check(space).is_empty()


def test_notch_just_narrower_than_the_space_is_filled():
    boxes = notch(170)
    assert not _spaced(boxes, 180)
    fillers = route.close(boxes, 180, 160, lambda box: True)
    assert fillers == [(2160, 2080, 2185, 2250)]
    assert _spaced(boxes + fillers, 180)
    assert db.Region([db.Box(*box) for box in boxes + fillers]).merged().width_check(160).is_empty()


def test_notch_at_the_space_is_left():
    assert route.close(notch(180), 180, 160, lambda box: True) == []


def test_filler_that_would_crowd_another_net_fails():
    assert route.close(notch(170), 180, 160, lambda box: False) is None


@pytest.mark.parametrize("goals", [[(0, 0, 0, 0), (2, 2, 5, 9)], [(2, 2, 5, 9), (0, 0, 0, 0)]])
def test_estimate_takes_the_nearest_goal_in_either_order(goals):
    strip = Strip(9)
    estimate = route._estimates(strip, goals, 1)
    assert estimate[1 * strip.rows + 5] == 1
    assert estimate[0 * strip.rows + 1] == 1
