# ----------------------------------------------------------------------------
# test_seu.py  strike engine and single-strike screen
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, seu
from rhbd.characterise import spice

TT = next(corner for corner in spice.corners() if corner.name == "tt")
HEADER = spice.header(TT, "models")[1:]
VDD = TT.vdd
FLOP = "rhbd_dffdice_x1"


def flop_cell():
    return seu.Cell(FLOP, ROOT / "cells" / FLOP / f"{FLOP}.spice", *seu.recipe_nodes(FLOP))


def simulate(tmp_path, lines, stop_ns, measures):
    deck = ["* strike engine check", *HEADER, *lines, ".option klu method=gear reltol=1e-3", ".control",
            f"tran 1p {stop_ns * 1e-9:.9g} 0 {seu.COARSE * 1e-9:.6g}", *measures,
            "quit", ".endc", ".end"]
    return spice.values(spice.run("\n".join(deck) + "\n", tmp_path, "check", "strike engine check"))


# ----------------------------------------------------------------------------
# Own checks of the engine
# ----------------------------------------------------------------------------

def integrated_fc(tmp_path, charge):
    """Charge in fC that ngspice integrates from a screen strike source built for charge."""
    lines = [seu.strike_source("strike", "n", "down", charge), "vmeter n 0 0", *seu.fine_steps()]
    stop = seu.STRIKE + 3.0
    found = simulate(tmp_path, lines, stop, [f"meas tran q_in integ i(vmeter) from=0 to={stop * 1e-9:.9g}",
                                             "print q_in"])

    # The source draws current out of n, which the meter feeds from ground
    return -found["q_in"] * 1e15 if "q_in" in found else None


@pytest.mark.parametrize("charge", [1000.0, 6.0])
def test_source_amplitude_carries_the_charge(charge):
    assert seu.amplitude(charge) * (seu.TAU_FALL - seu.TAU_RISE) * 1e-9 * 1e15 == pytest.approx(charge)


@pytest.mark.parametrize("charge", [1000.0, 6.0])
@pytest.mark.parametrize("share, agrees", [(1.0, True), (0.995, True), (1.005, True), (0.98, False),
                                           (1.02, False), (0.5, False)])
def test_injected_charge_is_the_integral_of_the_source(tmp_path, charge, share, agrees):
    assert seu.charge_agrees(integrated_fc(tmp_path, charge * share), charge) is agrees


@pytest.mark.parametrize("measured, asked, agrees", [
    (1009.9, 1000.0, True), (990.1, 1000.0, True), (1010.1, 1000.0, False), (989.9, 1000.0, False),
    (6.059, 6.0, True), (5.941, 6.0, True), (6.061, 6.0, False), (5.939, 6.0, False),
    (6e-15, 6.0, False), (0.0, 0.0, False), (None, 1000.0, False), (math.nan, 1000.0, False),
    (math.inf, 1000.0, False), ("1000", 1000.0, False), (1000.0, math.nan, False), (1000.0, None, False),
])
def test_charge_comparison_is_relative_only(measured, asked, agrees):
    assert seu.charge_agrees(measured, asked) is agrees


@pytest.mark.parametrize("share, crosses", [(1.0, None), (0.98, False), (1.02, True)])
def test_lone_capacitor_crosses_half_the_supply_at_c_vdd_over_two(tmp_path, share, crosses):
    charge = 10.0 * VDD / 2 * share
    lines = ["c1 n 0 10f", "rleak n 0 1e15", seu.strike_source("strike", "n", "up", charge), *seu.fine_steps()]
    stop = seu.STRIKE + 3.0
    found = simulate(tmp_path, lines, stop, [f"meas tran v_end find v(n) at={stop * 1e-9:.9g}", "print v_end"])
    if crosses is None:
        assert found["v_end"] == pytest.approx(VDD / 2, rel=0.01)
    else:
        assert (found["v_end"] > VDD / 2) is crosses


def test_wrong_sense_strike_on_a_storage_node_does_not_upset(tmp_path):
    cell = flop_cell()
    right = seu.Run(FLOP, "storage", 0, 1, 0, (seu.Strike("mn1", "up"),))
    wrong = seu.Run(FLOP, "storage", 0, 1, 0, (seu.Strike("mn1", "down"),))
    pair = seu.Run(FLOP, "storage", 0, 1, 0, (seu.Strike("mn1", "up"), seu.Strike("mn3", "up")))
    results = seu.run_cell(cell, [wrong, right, pair], HEADER, VDD, tmp_path)
    assert [result.upset for result in results] == [False, False, True]
    assert results[0].width_ns == 0.0 and results[2].width_ns > 1.0


@pytest.mark.parametrize("sense, crosses", [("down", True), ("up", False)])
def test_inverter_output_upsets_only_in_the_right_sense(tmp_path, sense, crosses):
    netlist = ROOT / "cells" / "rhbd_inv_x1" / "rhbd_inv_x1.spice"
    crossed, volts = seu.gate_strike(netlist, "rhbd_inv_x1", ["A", "Y", "VDD", "VSS"], {"A": 0}, "Y",
                                     sense, 1000.0, HEADER, VDD, tmp_path)
    assert crossed is crosses
    assert (volts < VDD / 2) is crosses


# ----------------------------------------------------------------------------
# Runs and netlists
# ----------------------------------------------------------------------------

def test_screen_strikes_every_storage_node_in_all_four_conditions():
    runs = seu.screen_runs(flop_cell())
    storage = [run for run in runs if run.kind == "storage"]
    assert len(storage) == 8 * 4
    assert {(run.stored, run.clock) for run in storage} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for run in storage:
        (strike,) = run.strikes
        held = {**seu.levels(flop_cell().latches[0], run.stored), **seu.levels(flop_cell().latches[1], run.stored)}
        assert strike.sense == ("down" if held[strike.node] else "up") and strike.charge_fc == 1000.0
    edge = [run for run in runs if run.kind == "edge"]
    assert sorted({run.fall_after for run in edge}) == [0.1, 0.3] and len(edge) == 4 * 2 * 2
    assert all(run.clock == 1 and run.strikes[0].node.startswith("mn") for run in edge)
    clock = [run for run in runs if run.kind == "clock"]
    assert len(clock) == 2 * 4 and all(run.data == 1 - run.stored for run in clock)


def test_storage_levels_follow_q():
    assert seu.levels(["sn1", "sn2", "sn3", "sn4"], 1) == {"sn1": 1, "sn2": 0, "sn3": 1, "sn4": 0}


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no complete .subckt"),
    (".subckt rhbd_dffdice_x1 D CLK Q VDD VSS\nR1 D Q 1\n", "no complete .subckt"),
    (".subckt rhbd_dffdice_x1 D CLK VDD VSS\nR1 D CLK 1\n.ends\n", "not D CLK Q VDD VSS"),
])
def test_netlist_without_the_flip_flop_fails(text, message):
    with pytest.raises(RhbdError, match=message):
        seu.inline(text, FLOP, "here")


def test_recipe_with_an_unknown_clock_node_fails(tmp_path):
    folder = tmp_path / "cells" / "case"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text('[sensitive]\nlatches = [["a", "b", "c", "d"], ["e", "f", "g", "h"]]\n'
                                      'clocks = ["clk_n", "ck"]\n')
    with pytest.raises(RhbdError, match="names clock node ck, whose level the screen does not know"):
        seu.recipe_nodes("case", tmp_path)


def test_clock_nodes_are_struck_against_their_level():
    for run in (run for run in seu.screen_runs(flop_cell()) if run.kind == "clock"):
        (strike,) = run.strikes
        high = run.clock if strike.node == "clk_b" else 1 - run.clock
        assert strike.sense == ("down" if high else "up")


def test_recipe_without_clock_nodes_fails(tmp_path):
    folder = tmp_path / "cells" / "case"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text('[sensitive]\nlatches = [["a", "b", "c", "d"], ["e", "f", "g", "h"]]\n')
    with pytest.raises(RhbdError, match="clock nodes"):
        seu.recipe_nodes("case", tmp_path)


# ----------------------------------------------------------------------------
# Reading and judging a run
# ----------------------------------------------------------------------------

NAMES = ["q", "clk", "mn1", "mn2"]


def waves(q_end=0.0, mn1_end=0.0, q_glitch=(3.0, 3.5)):
    """Waveforms of a run that holds Q = 0, in ns: Q wrong over q_glitch, mn1 recovering by 4 ns."""
    times = [index * 0.1 for index in range(106)]
    def q(t):
        return VDD if q_glitch[0] <= t < q_glitch[1] else (q_end if t >= 10.0 else 0.0)
    def mn1(t):
        return 0.6 if 2.5 <= t < 4.0 else (mn1_end if t >= 10.0 else 0.0)
    columns = {"q": q, "clk": lambda t: VDD, "mn1": mn1, "mn2": lambda t: VDD}
    return {name: ([t * 1e-9 for t in times], [columns[name](t) for t in times]) for name in NAMES}


def run0():
    return seu.Run(FLOP, "storage", 0, 1, 0, (seu.Strike("mn1", "up"),))


def test_run_is_read_once_its_nodes_have_settled():
    upset, settle, width = seu.judge(run0(), waves(), VDD, ["mn1", "mn2"], "here")
    assert (upset, round(settle, 6), round(width, 6)) == (False, 1.5, 0.5)
    upset, _, width = seu.judge(run0(), waves(q_end=VDD, q_glitch=(3.0, 10.6)), VDD, ["mn1", "mn2"], "here")
    assert upset and width == pytest.approx(7.55)


def test_run_that_does_not_settle_fails():
    with pytest.raises(RhbdError, match="node mn1 stands at 0.600 V at the end of the run, not settled"):
        seu.judge(run0(), waves(mn1_end=0.6), VDD, ["mn1", "mn2"], "here")
    with pytest.raises(RhbdError, match="Q stands at 0.500 V"):
        seu.judge(run0(), waves(q_end=0.5), VDD, ["mn1", "mn2"], "here")


def write_wrdata(path, found):
    rows = zip(*[column for name in NAMES for column in found[name]])
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def test_waveform_file_reads_back(tmp_path):
    found = seu.read_waveforms(write_wrdata(tmp_path / "run.txt", waves()), NAMES, "here")
    assert found["mn1"][1][30] == pytest.approx(0.6)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("e-09", "e-0x", 1), "not a number"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "garbled"),
    (lambda text: "", "empty"),
    (lambda text: text.replace("nan", "nan") + "nan " * 8 + "\n", "garbled"),
])
def test_garbled_waveform_file_fails(tmp_path, damage, message):
    path = write_wrdata(tmp_path / "run.txt", waves())
    path.write_text(damage(path.read_text()))
    with pytest.raises(RhbdError, match=message):
        seu.read_waveforms(path, NAMES, "here")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(RhbdError, match="not found"):
        seu.read_waveforms(tmp_path / "run.txt", NAMES, "here")


def result(node, upset, width, kind="storage", cell=FLOP):
    return seu.Result(seu.Run(cell, kind, 0, 1, 0, (seu.Strike(node, "up"),)), upset, 0.5, width)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widest_transient_is_picked_in_either_order(order):
    pair = [result("mn1", False, 0.2), result("sn2", False, 0.7)]
    assert seu.worst_width([pair[index] for index in order]).width_ns == 0.7


def test_upsets_count_each_storage_node_once_and_leave_clock_nodes_out():
    results = [result("mn1", True, 8.0), result("mn1", True, 8.0), result("sn2", False, 1.0),
               result("clk_n", True, 8.0, kind="clock"), result("mn1", True, 8.0, cell="rhbd_dffdicecom_x1")]
    assert seu.count_upsets(results) == 2
    assert seu.count_upsets(results[2:4]) == 0
