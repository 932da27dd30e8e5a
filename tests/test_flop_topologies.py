# ----------------------------------------------------------------------------
# test_flop_topologies.py  both DICE flip-flops share one circuit
# ----------------------------------------------------------------------------
import tomllib

from rhbd import ROOT, netlist

SEPARATION = "rhbd_dffdice_x1"
COMMON     = "rhbd_dffdicecom_x1"


def schematic(cell):
    return netlist.read(ROOT / "cells" / cell / f"{cell}.spice", cell)


def recipe(cell):
    return tomllib.loads((ROOT / "cells" / cell / "cell.toml").read_text())


def test_schematics_are_equal_apart_from_the_name():
    separation, common = schematic(SEPARATION), schematic(COMMON)
    assert (separation.name, common.name) == (SEPARATION, COMMON)
    assert common.ports == separation.ports
    assert common.devices == separation.devices
    text = (ROOT / "cells" / COMMON / f"{COMMON}.spice").read_text()
    assert text.replace(COMMON, SEPARATION) == (ROOT / "cells" / SEPARATION / f"{SEPARATION}.spice").read_text()


def test_recipes_agree_on_everything_but_placement_pins_and_dont_use():
    separation, common = recipe(SEPARATION), recipe(COMMON)
    for key in ("sensitive", "sizes"):
        assert common[key] == separation[key], key
    assert common["route"] == separation["route"]

    # Only the reference is kept from synthesis and sizing
    assert common["cell"].pop("dont_use") is True
    assert "dont_use" not in separation["cell"]
    assert common["cell"] == separation["cell"]


def test_common_cell_shares_diffusion_and_the_separation_cell_does_not():
    separation, common = recipe(SEPARATION), recipe(COMMON)
    for kind in ("nmos", "pmos"):
        assert all(len(island) == 1 for island in separation["place"][kind])
        shared = [island for island in common["place"][kind] if len(island) > 1]
        assert len(shared) >= 8
        storage = [set(island) for island in shared if all(name[3:] in {"mn1", "mn2", "mn3", "mn4", "sn1", "sn2",
                                                                        "sn3", "sn4"} for name in island)]
        names = [{f"X{kind[0].upper()}_{a}", f"X{kind[0].upper()}_{b}"}
                 for a, b in (("mn1", "mn3"), ("mn2", "mn4"), ("sn1", "sn3"), ("sn2", "sn4"))]
        assert storage == names
