# ----------------------------------------------------------------------------
# test_antenna_cell.py  diode cell, drain areas and pin capacitance
# ----------------------------------------------------------------------------
import json
import re

import pytest

from rhbd import RhbdError, lef, netlist
from rhbd.characterise import pins as passive
from rhbd.characterise.spice import Corner
from rhbd.layout import generate
from rhbd.layout.place import Finger, Island, Junction, Placement, Region

TT = Corner("tt", "tt", 1.2, 25.0)


def build(root, cell):
    return generate(cell, root=root, build=root / "build")


def diff_areas(path):
    """{pin: ANTENNADIFFAREA} of one LEF macro."""
    found, pin = {}, None
    for line in path.read_text().splitlines():
        if match := re.match(r"\s*PIN (\S+)", line):
            pin = match[1]
        elif match := re.match(r"\s*ANTENNADIFFAREA (\S+) ;", line):
            found[pin] = float(match[1])
    return found


def with_diode(name, text):
    """Deliberate test fault: a dantenna on the inverter's output."""
    if name.endswith(".spice"):
        return text.replace(".ends", "XD0 VSS Y dantenna w=0.84u l=0.84u\n.ends")
    return text


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_diode_cell_reads_both_diodes(case_root):
    root = case_root("rhbd_antenna", source="case_antenna")
    subckt = netlist.read(root / "cells" / "rhbd_antenna" / "rhbd_antenna.spice", "rhbd_antenna")
    assert subckt.devices == []
    assert [(d.name, d.kind, d.anode, d.cathode, d.signal) for d in subckt.diodes] == [
        ("XD0", "ndiode", "VSS", "A", "A"), ("XD1", "pdiode", "A", "VDD", "A")]
    assert [round(d.width * 1000) for d in subckt.diodes] == [840, 840]
    assert [round(d.length * 1000) for d in subckt.diodes] == [840, 1300]


def test_diode_in_another_cell_is_refused(case_root):
    root = case_root(edit=with_diode)
    with pytest.raises(RhbdError, match="admitted only in rhbd_antenna"):
        build(root, "case_inv")


def test_diode_cell_with_a_transistor_is_refused(case_root):
    def edit(name, text):
        return text.replace(".ends", "XN0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends")
    root = case_root("rhbd_antenna", source="case_antenna", edit=edit)
    with pytest.raises(RhbdError, match="class antenna"):
        build(root, "rhbd_antenna")


@pytest.mark.parametrize("old, new, message", [
    ("XD0 VSS A dantenna w=0.84u l=0.84u", "XD0 VSS A dantenna l=0.84u", "missing w="),
    ("XD0 VSS A dantenna w=0.84u l=0.84u", "XD0 VSS A dantenna w=0.8x4u l=0.84u", "cannot read the value"),
    ("XD0 VSS A dantenna w=0.84u l=0.84u", "XD0 VSS A B dantenna w=0.84u l=0.84u", "an anode, a cathode"),
    ("XD0 VSS A dantenna w=0.84u l=0.84u", "XD0 VSS A dantenna w=0.84u l=0.84u m=2", "m other than 1"),
])
def test_garbled_diode_line_fails(case_root, old, new, message):
    def edit(name, text):
        return text.replace(old, new)
    root = case_root("rhbd_antenna", source="case_antenna", edit=edit)
    with pytest.raises(RhbdError, match=message):
        build(root, "rhbd_antenna")


def test_diode_taller_than_its_zone_fails(case_root):
    # The PMOS zone is 1.30 um tall.
    def edit(name, text):
        return text.replace("l=1.30u", "l=1.32u")
    root = case_root("rhbd_antenna", source="case_antenna", edit=edit)
    with pytest.raises(RhbdError, match="does not fit the pmos zone"):
        build(root, "rhbd_antenna")


# ----------------------------------------------------------------------------
# Layout and LEF
# ----------------------------------------------------------------------------

def test_diode_cell_builds_with_recognition_layer(case_root):
    import klayout.db as db

    root = case_root("rhbd_antenna", source="case_antenna")
    paths = build(root, "rhbd_antenna")
    text = paths["lef"].read_text()
    assert "CLASS CORE ANTENNACELL ;" in text
    assert re.search(r"PIN A\n\s+DIRECTION INPUT ;", text)

    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    recognition = db.Region(top.begin_shapes_rec(layout.layer(99, 31)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    junctions = activ & recognition
    boxes = [polygon.bbox() for polygon in junctions.merged().each()]
    assert sorted((box.width(), box.height()) for box in boxes) == [(840, 840), (840, 1300)]


def test_diode_pin_area_is_both_junctions(case_root):
    # 0.84 x 0.84 + 0.84 x 1.30 um
    root = case_root("rhbd_antenna", source="case_antenna")
    paths = build(root, "rhbd_antenna")
    assert diff_areas(paths["lef"]) == {"A": 1.7976}


def test_inverter_drain_area_by_hand(case_root):
    # Drain region from the gate edge to the Activ end: half the gate
    # length off the gate centre, then Cnt_f + Cnt_a / 2 = 0.19 up to the
    # 20 nm grid (0.26 from the centre), and Cnt_c + Cnt_a / 2 = 0.15 on:
    # 0.26 - 0.065 + 0.15 = 0.345 um, times 0.74 + 1.12 um of width.
    root = case_root()
    paths = build(root, "case_inv")
    assert diff_areas(paths["lef"]) == {"Y": 0.6417}
    assert "ANTENNAGATEAREA 0.2418 ;" in paths["lef"].read_text()


def island(regions, fingers):
    return Island("nmos", 0, 1000, 0, 500, fingers=fingers, regions=regions)


def test_drain_area_of_a_known_island():
    finger = Finger("XN0", "nmos", "A", "VSS", "Y", 400, 530, 465, 500, 130)
    placement = Placement("case", 1920, [island([Region("VSS", 200, True), Region("Y", 800, True)], [finger])],
                          junctions=[Junction("XD0", "ndiode", "Y", 1200, 0, 1400, 300)])
    areas = lef.diffusion_areas(placement)
    assert areas["VSS"] * 1e6 == pytest.approx(200000)
    assert areas["Y"] * 1e6 == pytest.approx(235000 + 60000)


def test_island_with_a_missing_region_fails():
    finger = Finger("XN0", "nmos", "A", "VSS", "Y", 400, 530, 465, 500, 130)
    placement = Placement("case", 1920, [island([Region("VSS", 200, True)], [finger])])
    with pytest.raises(RhbdError, match="1 regions for 1 fingers"):
        lef.diffusion_areas(placement)


def test_output_without_drain_area_fails(case_root, monkeypatch):
    root = case_root()
    monkeypatch.setattr(lef, "diffusion_areas", lambda placement: {"VSS": 0.2553})
    with pytest.raises(RhbdError, match="pin Y has no drain area"):
        build(root, "case_inv")


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

def swing():
    return passive.Swing("rhbd_antenna", TT, "netlist.spice", ("A", "VDD", "VSS"), ("A",), "A")


def printed(values):
    return "\n".join(f"c{index} = {value:.12e}" for index, value in enumerate(values))


def test_flat_capacitance_is_its_value():
    found = passive.results(swing(), printed([2e-15] * passive.POINTS))
    assert found["rise_capacitance_pf"] * 1000 == pytest.approx(2.0)
    assert found["fall_capacitance_pf"] * 1000 == pytest.approx(2.0)


@pytest.mark.parametrize("first, last", [(1.0, 13.0), (13.0, 1.0)])
def test_sloped_capacitance_is_its_mean(first, last):
    # A straight C(V) integrates exactly by trapezoids: (1 + 13) / 2 fF.
    step = (last - first) / (passive.POINTS - 1)
    values = [(first + step * index) * 1e-15 for index in range(passive.POINTS)]
    found = passive.results(swing(), printed(values))
    assert found["rise_capacitance_pf"] * 1000 == pytest.approx(7.0)


def test_missing_bias_point_fails():
    text = "\n".join(line for line in printed([2e-15] * passive.POINTS).splitlines() if not line.startswith("c5 "))
    with pytest.raises(RhbdError, match="no capacitance printed at 0.5 V"):
        passive.results(swing(), text)


def test_garbled_capacitance_fails():
    text = printed([2e-15] * passive.POINTS).replace("c3 = 2.000000000000e-15", "c3 = 2.0e-15fF")
    with pytest.raises(RhbdError, match="no capacitance printed"):
        passive.results(swing(), text)


def test_negative_capacitance_fails():
    values = [2e-15] * passive.POINTS
    values[7] = -1e-18
    with pytest.raises(RhbdError, match="is -0.001 fF"):
        passive.results(swing(), printed(values))


def test_deck_sweeps_the_whole_swing():
    text = passive.deck(swing())
    assert text.count("ac lin 1 1e+06 1e+06") == passive.POINTS
    assert "alter va dc = 0\n" in text and "alter va dc = 1.2\n" in text
