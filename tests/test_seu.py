# ----------------------------------------------------------------------------
# test_seu.py  strike engine and single-strike screen
# ----------------------------------------------------------------------------
import math
import subprocess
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


# ----------------------------------------------------------------------------
# Flip-flop with asynchronous reset
# ----------------------------------------------------------------------------

RESET_FLOP = "rhbd_dffdicer_x1"
RESET_CASE = Path(__file__).resolve().parent / "cases" / "reset_screen"
RESET_SCHEMATIC = ROOT / "cells" / RESET_FLOP / f"{RESET_FLOP}.spice"


def reset_cell(netlist=RESET_SCHEMATIC):
    return seu.flop(RESET_FLOP, netlist, RESET_CASE)


def test_reset_nets_take_their_level_from_the_schematic():
    cell = reset_cell()
    assert cell.resets == {"rst_a": 0, "rst_b": 0, "rb_n": 0, "rb_d": 1}
    assert cell.gating == ("rb_d",)
    assert cell.ports == ("d", "clk", "reset_b", "q", "vdd", "vss")


def test_flop_with_reset_keeps_the_runs_of_the_plain_flop_first():
    plain = [(run.kind, run.strikes, run.stored, run.clock, run.data, run.fall_after)
             for run in seu.screen_runs(flop_cell())]
    runs = seu.screen_runs(reset_cell())
    assert [(run.kind, run.strikes, run.stored, run.clock, run.data, run.fall_after)
            for run in runs[:len(plain)]] == plain
    assert {run.kind for run in runs[len(plain):]} == {"reset", "gating"}


def test_reset_nets_are_struck_in_all_four_conditions_against_their_level():
    cell = reset_cell()
    reset = [run for run in seu.screen_runs(cell) if run.kind == "reset"]
    assert len(reset) == 4 * 4
    for net, level in cell.resets.items():
        struck = [run for run in reset if run.strikes[0].node == net]
        assert {(run.stored, run.clock) for run in struck} == {(0, 0), (0, 1), (1, 0), (1, 1)}
        assert all(run.data == run.stored and run.strikes[0].sense == ("down" if level else "up")
                   and run.strikes[0].charge_fc == 1000.0 for run in struck)


def test_data_gating_is_struck_before_the_rising_edge_with_d_opposite():
    gating = [run for run in seu.screen_runs(reset_cell()) if run.kind == "gating"]
    assert sorted((run.stored, run.rise_after) for run in gating) == [(0, 0.1), (0, 0.3), (1, 0.1), (1, 0.3)]
    assert all(run.strikes == (seu.Strike("rb_d", "down"),) and run.clock == 0 and run.data == 1 - run.stored
               and run.expected == run.data for run in gating)
    clock, _ = seu.stimulus(gating[0], VDD)
    rise = seu.STRIKE + 0.1
    assert [(round(time * 1e9, 6), volts) for time, volts in clock[-2:]] == \
        [(round(rise, 6), 0), (round(rise + seu.EDGE, 6), VDD)]


def test_reset_pin_is_held_at_the_supply_only_in_a_flop_that_has_it(tmp_path):
    def deck(cell):
        text = cell.netlist.read_text()
        return seu.deck(cell, seu.screen_runs(cell)[:1], [], seu.inline(text, cell.name, "here", cell.ports),
                        VDD, tmp_path)
    assert f"vreset_b reset_b 0 {VDD:g}" in deck(reset_cell()).splitlines()
    assert "reset_b" not in deck(flop_cell())


CHAIN = """.subckt chain D CLK RESET_B Q VDD VSS
XN_r1 r1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_r1 r1 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_r2 VSS r1 r2 VSS sg13_lv_nmos w=0.74u l=0.13u
XP_r2 VDD r1 r2 VDD sg13_lv_pmos w=1.12u l=0.13u
XN_r3 r3 r2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_r3 r3 r2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_g g D g_s VSS sg13_lv_nmos w=0.74u l=0.13u
XN_g_r g_s r2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_g g D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP_g_r g r2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_pull s1 r1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN_x x r2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_x x r2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_x_load x s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN_l1 l1 l2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_l1 l1 l2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_l2 l2 l1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_l2 l2 l1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_k k RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_k k RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Xbuf k y VDD VSS other_cell
.ends chain
"""


def test_levels_follow_the_inverter_chain_in_either_terminal_order():
    levels, gating = seu.reset_levels(CHAIN, "chain", ["r1", "r2", "r3"], ["s1"], "here")
    assert levels == {"r1": 0, "r2": 1, "r3": 0}
    assert gating == ("r2",)


@pytest.mark.parametrize("net", ["g", "x", "l1", "k", "none"])
def test_reset_net_of_unknown_level_fails(net):
    with pytest.raises(RhbdError, match=f"reset net {net} is not fed from RESET_B through inverters"):
        seu.reset_levels(CHAIN, "chain", [net], ["s1"], "here")


def test_reset_pin_itself_is_not_a_reset_net():
    with pytest.raises(RhbdError, match="reset net reset_b is a pin of chain"):
        seu.reset_levels(CHAIN, "chain", ["reset_b"], [], "here")


def test_reset_nets_of_a_flop_without_reset_pin_fail():
    text = (ROOT / "cells" / FLOP / f"{FLOP}.spice").read_text()
    with pytest.raises(RhbdError, match="has no RESET_B pin"):
        seu.reset_levels(text, FLOP, ["d_n"], [], "here")


def test_flop_with_reset_pin_and_no_reset_nets_in_its_recipe_fails():
    plain = seu.Cell(RESET_FLOP, RESET_SCHEMATIC, *seu.recipe_nodes(RESET_FLOP, RESET_CASE))
    with pytest.raises(RhbdError, match="not D CLK Q VDD VSS"):
        seu.inline(RESET_SCHEMATIC.read_text(), RESET_FLOP, "here", plain.ports)


@pytest.mark.parametrize("resets, message", [
    ('"rst_a"', "list of distinct net names"),
    ('["rst_a", "RST_A"]', "list of distinct net names"),
    ('["rst_a", 3]', "list of distinct net names"),
    ('["rst_a", "mn2"]', "names mn2 both as a reset net and as a storage or clock node"),
])
def test_garbled_reset_list_fails(tmp_path, resets, message):
    folder = tmp_path / "cells" / "case"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text('[sensitive]\nlatches = [["mn1", "mn2", "mn3", "mn4"], '
                                      '["sn1", "sn2", "sn3", "sn4"]]\nclocks = ["clk_n"]\n'
                                      f"resets = {resets}\n")
    with pytest.raises(RhbdError, match=message):
        seu.recipe_resets("case", tmp_path)


def chosen(cell, kind, node, stored, clocks=(0, 1), rise=None):
    return [run for run in seu.screen_runs(cell) if run.kind == kind and run.strikes[0].node == node
            and run.stored == stored and run.clock in clocks and run.rise_after == rise]


def test_one_strike_on_each_reset_net_holds_a_stored_one(tmp_path):
    cell = reset_cell()
    runs = [run for net in cell.resets for run in chosen(cell, "reset", net, 1)]
    results = seu.run_cell(cell, runs, HEADER, VDD, tmp_path)
    assert len(results) == 8 and seu.count_upsets(results) == 0


def test_reset_net_reaching_both_nodes_of_a_pair_is_counted(tmp_path):
    netlist = tmp_path / f"{RESET_FLOP}.spice"
    netlist.write_text(RESET_SCHEMATIC.read_text())
    done = subprocess.run(["patch", "-s", str(netlist), str(RESET_CASE / "shared_reset.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    cell = reset_cell(netlist)
    runs = chosen(cell, "reset", "rst_a", 1) + chosen(cell, "reset", "rst_b", 1, (1,))
    results = seu.run_cell(cell, runs, HEADER, VDD, tmp_path / "runs")
    assert [result.upset for result in results] == [True, True, False]
    assert seu.count_upsets(results) == 1


def test_data_gating_strike_before_the_edge_is_reported_and_not_counted(tmp_path):
    cell = reset_cell()
    runs = chosen(cell, "gating", "rb_d", 0, (0,), 0.1) + chosen(cell, "gating", "rb_d", 1, (0,), 0.1)
    results = seu.run_cell(cell, runs, HEADER, VDD, tmp_path)

    # With Q = 0 the strike writes the reset value over D = 1; with Q = 1 it writes D's own value
    assert [result.upset for result in results] == [True, False]
    assert 0.0 < results[1].width_ns < 0.5 and results[0].width_ns > 5.0
    assert seu.count_upsets(results) == 0 and seu.missed_captures(results) == (1, 2)


def gating_waves(q_end, edge_ns=2.6):
    """Waveforms of a gating run from Q = 0 with D = 1, Q rising 0.15 ns after the edge unless q_end is 0."""
    times = [index * 0.05 for index in range(211)]
    def q(t):
        return VDD * q_end if t >= edge_ns + 0.15 else 0.0
    columns = {"q": q, "clk": lambda t: VDD, "mn1": lambda t: VDD, "mn2": lambda t: 0.0}
    return {name: ([t * 1e-9 for t in times], [columns[name](t) for t in times]) for name in NAMES}


def test_gating_run_expects_d_and_counts_q_from_the_edge():
    run = seu.Run(RESET_FLOP, "gating", 0, 0, 1, (seu.Strike("rb_d", "down"),), rise_after=0.1)
    upset, _, width = seu.judge(run, gating_waves(1), VDD, ["mn1", "mn2"], "here")
    assert not upset and width == pytest.approx(0.125)
    upset, _, width = seu.judge(run, gating_waves(0), VDD, ["mn1", "mn2"], "here")
    assert upset and width == pytest.approx(10.5 - 2.6)


def test_reset_strikes_count_and_gating_strikes_do_not():
    results = [result("rst_a", True, 8.0, kind="reset", cell=RESET_FLOP),
               result("rst_a", True, 8.0, kind="reset", cell=RESET_FLOP),
               result("rb_d", True, 8.0, kind="gating", cell=RESET_FLOP),
               result("mn1", False, 0.3, cell=RESET_FLOP)]
    assert seu.count_upsets(results) == 1
    assert seu.count_upsets(results[2:]) == 0
    assert seu.missed_captures(results) == (1, 1)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_widest_transient_takes_reset_strikes_and_leaves_gating_out(order):
    found = [result("mn1", False, 0.2, cell=RESET_FLOP), result("rst_a", False, 0.6, kind="reset", cell=RESET_FLOP),
             result("rb_d", True, 7.9, kind="gating", cell=RESET_FLOP)]
    assert seu.worst_width([found[index] for index in order]).width_ns == 0.6


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_netlist_of_the_first_cell_can_be_given(tmp_path, capsys):
    argv = [FLOP, "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path), "--tables", str(tmp_path)]
    assert seu.main(argv, environment={}) == 1
    assert f"netlist {tmp_path / 'none.spice'} not found" in capsys.readouterr().err
    assert seu.main(argv + ["--netlist", str(tmp_path / "other.spice")], environment={}) == 1
    assert "1 cells but 2 netlists" in capsys.readouterr().err
    assert not list(tmp_path.glob("screen_*.csv"))


# ----------------------------------------------------------------------------
# Listed miss: the shared data nets of the master
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss data_net_strike: d_b feeds the write gates of mn1 and mn3, and "
                                       "a strike that drives it past a rail opens the gate that CLK holds shut")
@pytest.mark.parametrize("stored", [0, 1])
def test_strike_on_the_master_data_net_with_clk_high_holds(tmp_path, stored):
    cell = flop_cell()
    strike = seu.Strike("d_b", "down" if stored else "up")
    results = seu.run_cell(cell, [seu.Run(FLOP, "storage", stored, 1, stored, (strike,))], HEADER, VDD, tmp_path)
    assert not results[0].upset
