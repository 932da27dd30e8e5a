# ----------------------------------------------------------------------------
# test_drives.py  drive cells against the kit's sizes and shared drains
# ----------------------------------------------------------------------------
import shutil
from collections import Counter

import pytest

from rhbd import ROOT, RhbdError, kit_dir, netlist, recipe as recipes, rules as rule_table
from rhbd.layout import place

KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DRIVES = ("rhbd_inv_x1", "rhbd_inv_x2", "rhbd_inv_x4", "rhbd_buf_x2", "rhbd_buf_x4")

# output net and the drain regions it may hold in each row
SHARED = {
    "rhbd_inv_x2": ("Y", 1),
    "rhbd_inv_x4": ("Y", 2),
    "rhbd_buf_x4": ("X", 2),
}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def kit_subckt(path, cell):
    """(ports, devices) of one subcircuit of a CDL file, widths in nm over all fingers."""
    try:
        text = path.read_text()
    except OSError:
        raise RhbdError(f"{cell}: kit CDL {path} not found") from None
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ENDS" and inside:
            break
        elif inside and head.startswith("M"):
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5 or "w" not in params or "l" not in params:
                raise RhbdError(f"{cell}: kit CDL line '{line.strip()}' is garbled")
            multiplier = netlist.value(params.get("m", "1"), cell, "m")
            drain, gate, source, body, model = nets
            devices.append((model, gate, drain, source, body,
                            round(netlist.value(params["l"], cell, "l") * 1e9),
                            round(netlist.value(params["w"], cell, "w") * multiplier * 1e9)))
    if ports is None:
        raise RhbdError(f"{cell}: kit CDL {path} has no subcircuit {cell}")
    return ports, devices


def total_widths(devices):
    """Width in nm for each model, gate, diffusion pair, body and length."""
    totals = Counter()
    for model, gate, drain, source, body, length, width in devices:
        totals[(model, gate, frozenset((drain, source)), body, length)] += width
    return totals


def own_devices(subckt):
    return [(device.model, device.gate, device.drain, device.source, device.body,
             round(device.length * 1000), round(device.width * 1000)) for device in subckt.devices]


def differences(cell, root=ROOT, cdl=None):
    """Pin and size differences between a cell's schematic and its kit match."""
    folder = root / "cells" / cell
    subckt = netlist.read(folder / f"{cell}.spice", cell)
    kit = recipes.read(folder / "cell.toml", cell, subckt).kit_match
    ports, devices = kit_subckt(cdl or kit_dir() / KIT_CDL, kit)
    found = []
    if sorted(subckt.ports) != sorted(ports):
        found.append(f"ports {' '.join(subckt.ports)} against {' '.join(ports)}")
    ours, theirs = total_widths(own_devices(subckt)), total_widths(devices)
    for key in sorted(set(ours) | set(theirs), key=str):
        if ours[key] != theirs[key]:
            found.append(f"{key[0]} gate {key[1]}: {ours[key]} nm against {theirs[key]} nm")
    return found


def drain_regions(cell, root=ROOT):
    """Diffusion regions of each row that hold the cell's output net."""
    folder = root / "cells" / cell
    subckt = netlist.read(folder / f"{cell}.spice", cell)
    recipe = recipes.read(folder / "cell.toml", cell, subckt)
    output = SHARED[cell][0]
    placement = place.place(rule_table.load(), subckt, recipe)
    counts = Counter()
    for island in placement.islands:
        counts[island.kind] += sum(1 for region in island.regions if region.net == output)
    return counts


def copy_cell(tmp_path, cell):
    shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    return tmp_path / "cells" / cell


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", DRIVES)
def test_pins_and_sizes_follow_the_kit(cell):
    assert differences(cell) == []


@pytest.mark.parametrize("cell", sorted(SHARED))
def test_output_drains_are_shared(cell):
    assert drain_regions(cell) == {"nmos": SHARED[cell][1], "pmos": SHARED[cell][1]}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_finger_one_grid_step_wider_fails(tmp_path):
    folder = copy_cell(tmp_path, "rhbd_buf_x4")
    path = folder / "rhbd_buf_x4.spice"
    path.write_text(path.read_text().replace("XP5 X net1 VDD VDD sg13_lv_pmos w=1.12u",
                                             "XP5 X net1 VDD VDD sg13_lv_pmos w=1.13u"))
    assert differences("rhbd_buf_x4", root=tmp_path) == ["sg13_lv_pmos gate net1: 4490 nm against 4480 nm"]


def test_finger_one_grid_step_narrower_fails(tmp_path):
    folder = copy_cell(tmp_path, "rhbd_buf_x4")
    path = folder / "rhbd_buf_x4.spice"
    path.write_text(path.read_text().replace("XP0 VDD A net1 VDD sg13_lv_pmos w=0.84u",
                                             "XP0 VDD A net1 VDD sg13_lv_pmos w=0.83u"))
    assert differences("rhbd_buf_x4", root=tmp_path) == ["sg13_lv_pmos gate A: 1670 nm against 1680 nm"]


def test_renamed_pin_fails(tmp_path):
    folder = copy_cell(tmp_path, "rhbd_inv_x2")
    for path in folder.iterdir():
        path.write_text(path.read_text().replace(" Y", " Z").replace("Y =", "Z =").replace("Y = 3", "Z = 3"))
    found = differences("rhbd_inv_x2", root=tmp_path)
    assert found[0] == "ports A Z VDD VSS against Y A VDD VSS"


def test_supply_at_the_island_end_is_needed(tmp_path):
    folder = copy_cell(tmp_path, "rhbd_inv_x4")
    path = folder / "cell.toml"
    path.write_text(path.read_text().replace('"!XN0"', '"XN0"'))
    assert drain_regions("rhbd_inv_x4", root=tmp_path) == {"nmos": 3, "pmos": 2}


def test_missing_kit_subcircuit_fails(tmp_path):
    cdl = tmp_path / "kit.cdl"
    cdl.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n")
    with pytest.raises(RhbdError, match="has no subcircuit sg13g2_inv_2"):
        differences("rhbd_inv_x2", cdl=cdl)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(RhbdError, match="not found"):
        differences("rhbd_inv_x2", cdl=tmp_path / "none.cdl")


def test_garbled_kit_line_fails(tmp_path):
    cdl = tmp_path / "kit.cdl"
    cdl.write_text(".SUBCKT sg13g2_inv_2 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 l=130.00n ng=2\n.ENDS\n")
    with pytest.raises(RhbdError, match="is garbled"):
        differences("rhbd_inv_x2", cdl=cdl)
