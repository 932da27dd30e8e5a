# ----------------------------------------------------------------------------
# test_layout_inputs.py  generator input checks and outputs
# ----------------------------------------------------------------------------
import json

import pytest

from rhbd import RhbdError, rules
from rhbd.layout import generate


def run(root, cell="case_inv"):
    return generate(cell, root=root, build=root / "build")


def test_case_cell_builds(case_root):
    root = case_root()
    paths = run(root)
    record = json.loads(paths["record"].read_text())
    assert record["engine"] == "klayout.db"
    assert {device["name"] for device in record["devices"]} == {"XN0", "XP0"}
    assert record["width_um"] * 1000 % 480 == 0


def test_build_is_repeatable(case_root):
    root = case_root()
    first = run(root)
    lef, gds = first["lef"].read_bytes(), first["gds"].read_bytes()
    second = run(root)
    assert second["lef"].read_bytes() == lef
    assert second["gds"].read_bytes() == gds


def test_unknown_device_model_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(RhbdError, match="case_inv: device XN0: unknown device model 'nokit_nmos'"):
        run(root)


def test_recipe_net_missing_from_netlist_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace("A = 1", "A = 1\nB = 2"))
    with pytest.raises(RhbdError, match="case_inv: recipe pin B is not a net of the schematic"):
        run(root)


def test_port_with_no_pin_place_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace("A = 1\n", ""))
    with pytest.raises(RhbdError, match="case_inv: port A has no pin place"):
        run(root)


def test_unplaced_device_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace('pmos = [["XP0"]]', ""))
    with pytest.raises(RhbdError, match="case_inv: recipe leaves devices unplaced: XP0"):
        run(root)


def test_finger_at_zone_height_builds(case_root):
    zone = rules.load()["zones"]["nmos_y"]
    height = round(zone[1] - zone[0], 3)
    root = case_root(edit=lambda name, text: text.replace("w=0.74u", f"w={height}u"))
    assert run(root)["gds"].exists()


def test_finger_just_past_zone_height_fails(case_root):
    zone = rules.load()["zones"]["nmos_y"]
    height = round(zone[1] - zone[0] + 0.005, 3)
    root = case_root(edit=lambda name, text: text.replace("w=0.74u", f"w={height}u"))
    with pytest.raises(RhbdError, match="case_inv: XN0: finger width .* wider than the nmos zone"):
        run(root)


def test_failed_build_leaves_no_gds(case_root):
    root = case_root()
    paths = run(root)
    assert paths["gds"].exists()
    (root / "cells" / "case_inv" / "case_inv.spice").write_text(
        (root / "cells" / "case_inv" / "case_inv.spice").read_text().replace("w=0.74u", "w=2u"))
    with pytest.raises(RhbdError):
        run(root)
    assert not paths["gds"].exists()
    assert not list((root / "build" / "gds").glob("*.part"))


def test_missing_schematic_fails(case_root):
    root = case_root()
    (root / "cells" / "case_inv" / "case_inv.spice").unlink()
    with pytest.raises(RhbdError, match="case_inv: schematic .* not found"):
        run(root)


def test_garbled_recipe_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace("[pins]", "[pins"))
    with pytest.raises(RhbdError, match="case_inv: recipe .* is garbled"):
        run(root)


def test_garbled_device_line_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace("XN0 Y A VSS VSS", "XN0 Y A VSS"))
    with pytest.raises(RhbdError, match="case_inv: device XN0: expected four nets and a model"):
        run(root)


def test_too_few_sites_fails(case_root):
    root = case_root(edit=lambda name, text: text.replace("drive    = 1", "drive    = 1\nsites    = 3"))
    with pytest.raises(RhbdError, match="asks for 3 sites, but the devices need 4"):
        run(root)


def test_series_stack_with_pins_in_gate_order_routes(case_root):
    root = case_root("case_nand2", source="case_nand2",
                     edit=lambda name, text: text.replace("A = 1\nB = 3", "A = 3\nB = 1"))
    record = json.loads(run(root, "case_nand2")["record"].read_text())
    pmos = sorted((d for d in record["devices"] if d["kind"] == "pmos"), key=lambda d: d["gate_um"][0])
    assert [pmos[0]["left_net"], pmos[0]["right_net"], pmos[1]["right_net"]] == ["Y", "VDD", "Y"]


def _pad_gap(value):
    return lambda name, text: text.replace('pmos = [["XP0"]]', f'pmos = [["XP0"]]\ngaps = {{ pad = {value} }}')


def test_pad_gap_at_metal1_space_builds(case_root):
    root = case_root(edit=_pad_gap(rules.load().kit["M1_b"]))
    assert run(root)["gds"].exists()


def test_pad_gap_just_below_metal1_space_fails(case_root):
    root = case_root(edit=_pad_gap(round(rules.load().kit["M1_b"] - 0.01, 3)))
    with pytest.raises(RhbdError, match="case_inv: recipe place.gaps.pad 0.17 um is below the kit's M1.b"):
        run(root)


def test_garbled_pad_gap_fails(case_root):
    root = case_root(edit=_pad_gap('"wide"'))
    with pytest.raises(RhbdError, match="case_inv: recipe place.gaps.pad must be a length in um"):
        run(root)


def test_parallel_pair_with_pad_gap_builds(case_root):
    root = case_root("case_buf2", source="case_buf2")
    record = json.loads(run(root, "case_buf2")["record"].read_text())
    ends = {(d["name"], d["left_net"], d["right_net"]) for d in record["devices"] if d["gate"] == "net1"}
    assert ends == {("XN1", "X", "VSS"), ("XN2", "VSS", "X"), ("XP1", "X", "VDD"), ("XP2", "VDD", "X")}


# Without the pad gap the two X ends of the PMOS pair can meet only between
# the rows, where the wire cuts the pair's gate pads off from the first
# stage, so no net order routes the cell.
def test_parallel_pair_without_pad_gap_is_unrouted(case_root):
    root = case_root("case_buf2", source="case_buf2",
                     edit=lambda name, text: text.replace("gaps = { pad = 0.52 }\n", ""))
    with pytest.raises(RhbdError, match="case_buf2: net X is left unrouted"):
        run(root, "case_buf2")


# Listed miss: pins that cross the gate order (A on the left track, B on the
# right, with B's gates on the left) leave a gate net walled in by the other
# in every net order the router tries.
@pytest.mark.xfail(strict=True, raises=RhbdError, reason="listed miss: pins across the gate order")
def test_series_stack_with_crossed_pins_routes(case_root):
    root = case_root("case_nand2", source="case_nand2")
    assert run(root, "case_nand2")["gds"].exists()
