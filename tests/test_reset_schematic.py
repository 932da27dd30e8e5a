# ----------------------------------------------------------------------------
# test_reset_schematic.py  rhbd_dffdicer_x1 schematic and its reset
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from rhbd import ROOT, netlist
from rhbd.characterise import spice

CASES     = Path(__file__).resolve().parent / "cases" / "reset"
CELL      = "rhbd_dffdicer_x1"
CORE      = "rhbd_dffdice_x1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
RECIPE    = ROOT / "cells" / CELL / "cell.toml"
DRIVER    = ROOT / "cells" / "rhbd_inv_x1" / "rhbd_inv_x1.spice"
CORNERS   = {name: next(corner for corner in spice.corners() if corner.name == name) for name in ("tt", "ss")}
LEVEL     = 0.1     # share of vdd that a forced node may stand from its rail

# Levels while RESET_B is low, Q = !sn2 = 0
FORCED = {"mn1": 0, "mn2": 1, "mn3": 0, "mn4": 1, "sn1": 0, "sn2": 1, "sn3": 0, "sn4": 1}

# Devices that rhbd_dffdicer_x1 adds to the core: drain, gate, source
ADDED = {
    "XN_rb_n":    ("rb_n",  "RESET_B", "VSS"),
    "XP_rb_n":    ("rb_n",  "RESET_B", "VDD"),
    "XN_rb_d":    ("rb_d",  "rb_n",    "VSS"),
    "XP_rb_d":    ("rb_d",  "rb_n",    "VDD"),
    "XN_rst_a":   ("rst_a", "RESET_B", "VSS"),
    "XP_rst_a":   ("rst_a", "RESET_B", "VDD"),
    "XN_rst_b":   ("rst_b", "RESET_B", "VSS"),
    "XP_rst_b":   ("rst_b", "RESET_B", "VDD"),
    "XN_d_n_r":   ("d_n_s", "rb_d",    "VSS"),
    "XP_d_n_r":   ("d_n",   "rb_d",    "VDD"),
    "XN_rst_mn1": ("mn1",   "rst_a",   "VSS"),
    "XN_rst_sn1": ("sn1",   "rst_a",   "VSS"),
    "XN_rst_mn3": ("mn3",   "rst_b",   "VSS"),
    "XN_rst_sn3": ("sn3",   "rst_b",   "VSS"),
    "XP_rst_mn2": ("mn2",   "RESET_B", "VDD"),
    "XP_rst_mn4": ("mn4",   "RESET_B", "VDD"),
    "XP_rst_sn2": ("sn2",   "RESET_B", "VDD"),
    "XP_rst_sn4": ("sn4",   "RESET_B", "VDD"),
}
PULLS = [name for name in ADDED if re.fullmatch(r"X[NP]_rst_[ms]n\d", name)]

CONDITIONS = [(stored, clock) for stored in (1, 0) for clock in (0, 1)]


def devices_of(path, cell):
    return {device.name: device for device in netlist.read(path, cell).devices}


@pytest.fixture(scope="module")
def devices():
    return devices_of(SCHEMATIC, CELL)


@pytest.fixture(scope="module")
def recipe():
    with open(RECIPE, "rb") as handle:
        return tomllib.load(handle)


def half_copy(folder, kind):
    """The schematic with the reset pulls of one kind only, N or P."""
    other = "P" if kind == "N" else "N"
    text, count = re.subn(rf"^X{other}_rst_[ms]n\d .*\n", "", SCHEMATIC.read_text(), flags=re.M)
    assert count == len(PULLS) // 2, "test set-up: the reset pulls were not all found"
    path = Path(folder) / f"pulls_{kind.lower()}mos_only.spice"
    path.write_text(f"* {CELL} without its {other}MOS reset pulls, to show that each kind resets the cell alone\n"
                    + text)
    return path


def weak_copy(folder):
    text, count = re.subn(r"^(X[NP]_rst_[ms]n\d .*) w=\S+ l=\S+", r"\1 w=0.15u l=2.0u", SCHEMATIC.read_text(),
                          flags=re.M)
    assert count == len(PULLS), "test set-up: the reset pulls were not all found"
    path = Path(folder) / "weak_pulls.spice"
    path.write_text("* Deliberate test bug: every reset pull at 0.15/2.0 um, weaker than the 0.42/0.42 um\n"
                    "* storage devices, so the forced value must not take.\n" + text)
    return path


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def expected(stored):
    return {"q_stored": stored, **{f"v_{node}": level for node, level in FORCED.items()},
            "q_reset": 0, "q_released": 0, "q_written": 1}


def misses(found, wanted, vdd):
    """Names whose value is missing, not a finite number or more than LEVEL * vdd from its rail."""
    def good(value, level):
        return isinstance(value, float) and math.isfinite(value) and abs(value - level * vdd) <= LEVEL * vdd
    return [name for name, level in wanted.items() if not good(found.get(name), level)]


def lost(found, wanted, vdd):
    """Names whose value is missing, not a finite number or not on the side of mid-rail that
    the wanted level is on."""
    def good(value, level):
        return isinstance(value, float) and math.isfinite(value) and (value - vdd / 2) * (level - 0.5) > 0
    return [name for name, level in wanted.items() if not good(found.get(name), level)]


@pytest.mark.parametrize("value, level, missed", [
    (0.119, 0, False), (0.121, 0, True), (1.081, 1, False), (1.079, 1, True),
    (-0.119, 0, False), (-0.121, 0, True), (1.319, 1, False), (1.321, 1, True),
])
def test_band_edges(value, level, missed):
    assert misses({"v_mn1": value}, {"v_mn1": level}, 1.2) == (["v_mn1"] if missed else [])


@pytest.mark.parametrize("value, level, missed", [
    (0.599, 0, False), (0.6, 0, True), (0.601, 0, True), (0.601, 1, False), (0.6, 1, True), (0.599, 1, True),
])
def test_fight_is_won_past_mid_rail(value, level, missed):
    assert lost({"f_mn1": value}, {"f_mn1": level}, 1.2) == (["f_mn1"] if missed else [])


@pytest.mark.parametrize("judge", [misses, lost])
@pytest.mark.parametrize("found", [{}, {"v_mn1": math.nan}, {"v_mn1": math.inf}, {"v_mn1": "0.0"}, {"V_MN1": 0.0}])
def test_missing_or_garbled_value_is_a_miss(judge, found):
    assert judge(found, {"v_mn1": 0}, 1.2) == ["v_mn1"]


def test_every_name_is_judged():
    found = {"v_mn1": 1.2, "v_mn2": 0.0, "q_reset": 0.0}
    assert misses(found, {"v_mn1": 0, "v_mn2": 1, "q_reset": 0}, 1.2) == ["v_mn1", "v_mn2"]


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_core_is_that_of_rhbd_dffdice_x1(devices):
    core = devices_of(ROOT / "cells" / CORE / f"{CORE}.spice", CORE)
    assert devices.keys() - core.keys() == ADDED.keys()
    assert core.keys() <= devices.keys()
    for name, device in core.items():
        if name != "XN_d_n":
            assert devices[name] == device, name

    # The first data buffer's NMOS moves onto the series node of the NAND
    assert devices["XN_d_n"].source == "d_n_s"
    assert dataclasses.replace(devices["XN_d_n"], source="VSS") == core["XN_d_n"]


def test_added_devices(devices):
    for name, (drain, gate, source) in ADDED.items():
        device = devices[name]
        assert (device.drain, device.gate, device.source, device.body) == (drain, gate, source, source), name
        assert device.model == ("sg13_lv_nmos" if name.startswith("XN_") else "sg13_lv_pmos"), name


def test_sizes_follow_the_recipe(devices, recipe):
    sizes = recipe["sizes"]
    storage = {f"X{kind}_{latch}{index}" for kind in "NP" for latch in ("mn", "sn") for index in range(1, 5)}
    for name, device in devices.items():
        assert name.startswith("XN_" if device.kind == "nmos" else "XP_"), name
        width, length = map(float, (sizes["storage"] if name in storage else sizes[device.kind]).split("/"))
        assert (device.width, device.length) == pytest.approx((width, length)), name


def test_reset_b_drives_only_gates(devices):
    touching = [device.name for device in devices.values() if "RESET_B" in (device.drain, device.source)]
    assert not touching
    assert sorted(device.name for device in devices.values() if device.gate == "RESET_B") == sorted(
        ["XN_rb_n", "XP_rb_n", "XN_rst_a", "XP_rst_a", "XN_rst_b", "XP_rst_b",
         "XP_rst_mn2", "XP_rst_mn4", "XP_rst_sn2", "XP_rst_sn4"])


def reached(devices, net):
    """Nets on the drain or source of a device that the net gates."""
    return {device.drain for device in devices.values() if device.gate == net} | \
           {device.source for device in devices.values() if device.gate == net}


def pairs_reached(devices, nets, pairs):
    return [(net, pair) for net in nets for pair in pairs if set(pair) <= reached(devices, net)]


def test_no_reset_net_reaches_both_nodes_of_a_pair(devices, recipe):
    sensitive = recipe["sensitive"]
    assert sensitive["resets"] == ["rst_a", "rst_b", "rb_n", "rb_d"]
    assert pairs_reached(devices, sensitive["resets"], sensitive["pairs"]) == []
    assert reached(devices, "rst_a") & set(FORCED) == {"mn1", "sn1"}
    assert reached(devices, "rst_b") & set(FORCED) == {"mn3", "sn3"}
    assert reached(devices, "rb_n") & set(FORCED) == set() and reached(devices, "rb_d") & set(FORCED) == set()


def test_shared_pull_net_is_found(devices, recipe):
    shared = dict(devices, XN_rst_mn3=dataclasses.replace(devices["XN_rst_mn3"], gate="rst_a"))
    assert pairs_reached(shared, recipe["sensitive"]["resets"], recipe["sensitive"]["pairs"]) == \
           [("rst_a", ["mn1", "mn3"])]


def test_recipe_keeps_the_core_sensitive_nodes(recipe):
    with open(ROOT / "cells" / CORE / "cell.toml", "rb") as handle:
        core = tomllib.load(handle)["sensitive"]
    for key in ("pairs", "latches", "clocks"):
        assert recipe["sensitive"][key] == core[key], key
    assert recipe["cell"]["clear"] == "!RESET_B" and recipe["cell"]["kit_match"] == "sg13g2_dfrbp_1"


# ----------------------------------------------------------------------------
# Reset at tt and ss
# ----------------------------------------------------------------------------

def case_deck(name, schematic, corner):
    title, *body = (CASES / name).read_text().splitlines()
    return "\n".join([title, *spice.header(corner, "models")[1:], f'.include "{Path(schematic).resolve()}"',
                      f'.include "{DRIVER}"', *body]) + "\n"


def simulate(name, schematic, corner, folder):
    text = spice.run(case_deck(name, schematic, corner), folder, Path(name).stem, f"{name} at {corner.name}")
    return spice.values(text)


def test_every_case_deck_is_run():
    assert sorted(path.name for path in CASES.glob("*.sp")) == \
           sorted(f"reset_q{stored}_clk{clock}.sp" for stored, clock in CONDITIONS)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("stored, clock", CONDITIONS)
def test_reset_forces_every_node_and_a_write_follows(tmp_path, corner, stored, clock):
    corner = CORNERS[corner]
    found = simulate(f"reset_q{stored}_clk{clock}.sp", SCHEMATIC, corner, tmp_path)
    assert misses(found, expected(stored), corner.vdd) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["N", "P"])
@pytest.mark.parametrize("clock", [0, 1])
def test_each_kind_of_pull_clears_a_one_alone(tmp_path, corner, kind, clock):
    corner = CORNERS[corner]
    found = simulate(f"reset_q1_clk{clock}.sp", half_copy(tmp_path, kind), corner, tmp_path / "run")
    assert misses(found, expected(1), corner.vdd) == []


@pytest.mark.parametrize("clock", [0, 1])
def test_too_weak_pulls_do_not_clear_a_one(tmp_path, clock):
    corner = CORNERS["ss"]
    found = simulate(f"reset_q1_clk{clock}.sp", weak_copy(tmp_path), corner, tmp_path / "run")
    missed = misses(found, expected(1), corner.vdd)
    assert "q_reset" in missed and "v_sn2" in missed
    assert "q_stored" not in missed


# ----------------------------------------------------------------------------
# Each pull against the storage device of its node
# ----------------------------------------------------------------------------

def fight_deck(devices, corner):
    """Every reset pull on a node of its own, against the node's opposite storage device, both
    gates at their on level. The storage device never turns off here, as it does in the cell, so
    the pull has only to win, not to reach its rail."""
    rails = {"VDD": "vdd", "VSS": "vss"}
    lines = ["* reset pulls against storage devices", *spice.header(corner, "models")[1:],
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for name in PULLS:
        node = devices[name].drain
        storage = devices[f"X{'P' if devices[name].kind == 'nmos' else 'N'}_{node}"]
        for device in (devices[name], storage):
            on = "vdd" if device.kind == "nmos" else "vss"
            lines.append(f"{device.name} f_{node} {on} {rails[device.source]} {rails[device.body]} {device.model} "
                         f"w={device.width:g}u l={device.length:g}u ng=1")
    lines += [".control", "op"]
    for name in PULLS:
        node = devices[name].drain
        lines += [f"let f_{node} = v(f_{node})", f"print f_{node}"]
    return "\n".join([*lines, "quit", ".endc", ".end"]) + "\n"


def fight_misses(path, corner, folder):
    devices = devices_of(path, CELL)
    found = spice.values(spice.run(fight_deck(devices, corner), folder, "fight", f"pull fight at {corner.name}"))
    wanted = {f"f_{devices[name].drain}": 0 if devices[name].kind == "nmos" else 1 for name in PULLS}
    assert len(wanted) == len(PULLS) == 8
    return lost(found, wanted, corner.vdd)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_pull_overrides_its_storage_device(tmp_path, corner):
    assert fight_misses(SCHEMATIC, CORNERS[corner], tmp_path) == []


def test_too_weak_pulls_lose_the_fight(tmp_path):
    assert sorted(fight_misses(weak_copy(tmp_path), CORNERS["ss"], tmp_path / "run")) == \
           sorted(f"f_{node}" for node in FORCED)
