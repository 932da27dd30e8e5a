# ----------------------------------------------------------------------------
# test_kit_match.py  gate schematics against their kit cells
# ----------------------------------------------------------------------------
import itertools
import tomllib

import pytest

from rhbd import ROOT, kit_dir, netlist
from rhbd.characterise import spice

CDL = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
GATES = ["rhbd_nand2_x1", "rhbd_nand3_x1", "rhbd_nor2_x1", "rhbd_nor3_x1", "rhbd_aoi21_x1", "rhbd_oai21_x1"]


def kit_cell(cell):
    """(ports, [(model, drain, gate, source, w_nm, l_nm)]) of a cell in the kit's CDL."""
    ports, devices, inside = None, [], False
    for line in spice.joined(CDL.read_text()):
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            ports, inside = words[2:], True
        elif inside and words and words[0] == ".ENDS":
            break
        elif inside and words and words[0].upper().startswith("M"):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            assert sizes.get("m", "1") == "1" and sizes.get("ng", "1") == "1", line
            devices.append((words[5], words[1], words[2], words[3],
                            nanometres(sizes["w"]), nanometres(sizes["l"])))
    assert devices, f"{cell} not found in {CDL}"
    return ports, devices


def nanometres(text):
    return round(netlist.value(text, "kit", "size") * 1e9)


def own_cell(cell):
    subckt = netlist.read(ROOT / "cells" / cell / f"{cell}.spice", cell)
    devices = [(device.model, device.drain, device.gate, device.source,
                round(device.width * 1000), round(device.length * 1000)) for device in subckt.devices]
    return subckt.ports, devices


def shape(devices, names):
    """Devices as a multiset with internal nets renamed and source and drain unordered."""
    return sorted((model, gate, tuple(sorted((names.get(drain, drain), names.get(source, source)))), w, l)
                  for model, drain, gate, source, w, l in devices)


def same_circuit(own, kit):
    """Whether some renaming of kit's internal nets gives own's devices."""
    (own_ports, own_devices), (kit_ports, kit_devices) = own, kit
    if sorted(own_ports) != sorted(kit_ports):
        return False
    inner = lambda devices, ports: sorted({net for device in devices for net in (device[1], device[3])} - set(ports))
    own_inner, kit_inner = inner(own_devices, own_ports), inner(kit_devices, kit_ports)
    if len(own_inner) != len(kit_inner):
        return False
    target = shape(own_devices, {})
    return any(shape(kit_devices, dict(zip(kit_inner, order))) == target
               for order in itertools.permutations(own_inner))


def kit_match(cell):
    return tomllib.loads((ROOT / "cells" / cell / "cell.toml").read_text())["cell"]["kit_match"]


@pytest.mark.parametrize("cell", GATES)
def test_gate_has_the_devices_of_its_kit_cell(cell):
    assert same_circuit(own_cell(cell), kit_cell(kit_match(cell)))


# The kit's nand3 stack puts A next to Y, so a copy with A and C swapped in
# the stack has the same sizes and must still be told apart.
def test_stack_in_another_order_differs():
    ports, devices = own_cell("rhbd_nand3_x1")
    swapped = {"A": "C", "C": "A"}
    changed = [(m, d, swapped.get(g, g), s, w, l) if m.endswith("nmos") else (m, d, g, s, w, l)
               for m, d, g, s, w, l in devices]
    assert not same_circuit((ports, changed), kit_cell("sg13g2_nand3_1"))


@pytest.mark.parametrize("index, size", [(4, 10), (5, 10)])
def test_device_ten_nanometres_off_differs(index, size):
    ports, devices = own_cell("rhbd_nor3_x1")
    changed = [list(device) for device in devices]
    changed[0][index] += size
    assert not same_circuit((ports, [tuple(device) for device in changed]), kit_cell("sg13g2_nor3_1"))


def test_unknown_kit_cell_fails():
    with pytest.raises(AssertionError, match="nokit_nand3_1 not found"):
        kit_cell("nokit_nand3_1")
