# ----------------------------------------------------------------------------
# test_reset_char.py  characterisation of flip-flops with a clear pin
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from rhbd import RhbdError
from rhbd.characterise import cells, corners, sequential

CASES = Path(__file__).resolve().parent / "cases" / "reset_char"
TT = next(corner for corner in corners() if corner.name == "tt")


def reset_cell(name="flop_reset", clear="!RESET_B", output=None):
    return cells.Cell(name, CASES / "flop_reset.spice", "", "CLK", "D", clear, output)


def plan(**changes):
    return sequential.plan(reset_cell(**changes), TT, "/nonexistent")


def job(kind, **changes):
    return sequential.Job(plan().flop, kind, **changes)


# ----------------------------------------------------------------------------
# Recipes and plans
# ----------------------------------------------------------------------------

def recipe(tmp_path, clear, ports="D CLK RESET_B Q VDD VSS"):
    folder = tmp_path / "cells" / "case_dffr"
    folder.mkdir(parents=True)
    line = "" if clear is None else f"clear = {clear}\n"
    (folder / "cell.toml").write_text(f'[cell]\nfunction = ""\nclocked_on = "CLK"\nnext_state = "D"\n{line}')
    (folder / "case_dffr.spice").write_text(f".subckt case_dffr {ports}\n.ends case_dffr\n")
    return tmp_path / "cells"


@pytest.mark.parametrize("text, clear", [('"!RESET_B"', "!RESET_B"), ('" ! RESET_B "', " ! RESET_B "), (None, None)])
def test_recipe_takes_a_clear_pin(tmp_path, text, clear):
    cell = cells.project_cell("case_dffr", tmp_path / "build", recipe(tmp_path, text))
    assert (cell.clocked_on, cell.next_state, cell.clear) == ("CLK", "D", clear)


@pytest.mark.parametrize("text, message", [
    ('"!!RESET_B"', "is not a pin name"), ('"RESET_B & CLK"', "is not a pin name"), ('""', "is not a pin name"),
    ("1", "is not a pin name"), ('"!"', "is not a pin name"), ('"!RST_B"', "RST_B is no port of"),
])
def test_garbled_or_unknown_clear_fails(tmp_path, text, message):
    with pytest.raises(RhbdError, match=f"case_dffr: .*{message}"):
        cells.project_cell("case_dffr", tmp_path / "build", recipe(tmp_path, text))


def test_clear_without_a_clock_or_schematic_fails(tmp_path):
    source = recipe(tmp_path, '"!RESET_B"')
    (source / "case_dffr" / "case_dffr.spice").unlink()
    with pytest.raises(RhbdError, match="case_dffr: schematic: netlist .* not found"):
        cells.project_cell("case_dffr", tmp_path / "build", source)
    (source / "case_dffr" / "cell.toml").write_text('[cell]\nfunction = "Q = !A"\nclear = "!RESET_B"\n')
    with pytest.raises(RhbdError, match="clear without clocked_on"):
        cells.project_cell("case_dffr", tmp_path / "build", source)


@pytest.mark.parametrize("text, pin, active", [("!RESET_B", "RESET_B", 0), ("RESET", "RESET", 1), (" !R ", "R", 0)])
def test_clear_expression_gives_pin_and_level(text, pin, active):
    assert sequential.clear_pin(text, "here") == (pin, active)


def test_plan_adds_the_clear_jobs():
    item = plan()
    flop = item.flop
    assert (flop.clear, flop.active, flop.idle, flop.clear_function, flop.others) == ("RESET_B", 0, 1, "!RESET_B", ())
    stems = [job.stem for job in item.jobs[10:]]
    assert stems == ["clear-fall", "clearpin", "release-recovery", "release-removal", "pulse-clk0-d0",
                     "pulse-clk0-d1", "pulse-clk1-d0", "pulse-clk1-d1"]
    assert len(item.jobs) == 18


@pytest.mark.parametrize("cell, message", [
    (reset_cell(clear="!RST_B"), "clear 'RST_B' is no port"),
    (reset_cell(clear="!CLK"), "clear CLK is also clocked_on"),
    (reset_cell(clear="!(RESET_B)"), "is not a pin name"),
    (reset_cell("flop_reset_pair"), "expected one output besides CLK and D and RESET_B, found Q, Q_N"),
    (reset_cell("flop_reset_pair", output="QN"), "output 'QN' is no output port"),
])
def test_plan_refuses_a_wrong_clear_or_output(cell, message):
    with pytest.raises(RhbdError, match=message):
        sequential.plan(cell, TT, "/nonexistent")


def test_chosen_output_leaves_the_other_loaded():
    flop = plan(name="flop_reset_pair", output="Q").flop
    assert (flop.output, flop.others) == ("Q", ("Q_N",))
    deck = sequential.table_deck(sequential.Job(flop, "table", "rise"), {"v(q)": 0.0})
    assert "cload_q q 0 0.001p" in deck and "cload_q_n q_n 0 0.001p" in deck
    assert "vreset_b reset_b 0 1.2" in deck


# ----------------------------------------------------------------------------
# Held states and decks
# ----------------------------------------------------------------------------

def test_held_state_of_each_clear_job():
    assert job("clear", edge="fall", side=(1, 0)).held == (1, 0)
    assert job("clear", edge="fall", side=(1, 0)).standing == (1, 1)
    assert job("clear", edge="fall").held is None
    removal = job("release", constraint="removal")
    assert (removal.held, removal.standing) == ((0, 1), (0, 0))
    assert (job("clearpin").held, job("clearpin").standing) == ((0, 0), (0, 1))
    assert job("table", edge="rise").standing == (0, 1)


def test_preset_with_the_clock_left_high():
    clock, _ = sequential._preset(plan().flop, 1, 0, 1)
    assert [level for _, level in clock] == [0, 0, 1.2]
    deck = sequential.state_deck(job("pulse", side=(1, 1)))
    assert "vreset_b reset_b 0 1.2" in deck
    release = sequential.state_deck(job("release", constraint="recovery"))
    assert "vreset_b reset_b 0 0\n" in release and ".option klu method=gear reltol=1e-3" in release


def test_clear_table_drives_the_clear_in_its_side_state():
    item = job("clear", edge="fall", side=(1, 0))
    deck = sequential.table_deck(item, {"v(q)": 1.2})
    lead = item.flop.timing.lead_ns * 1e-9
    assert "vclk clk 0 1.2\nvd d 0 0\nvreset_b reset_b 0 1.2\n" in deck
    assert f"alter @vreset_b[pwl] = [ 0 1.2 {lead:.9g} 1.2 {lead + 0.0186e-9 / 0.6:.9g} 0 ]" in deck
    assert "meas tran m_qclr integ i(vreset_b)" in deck and "m_t50 when v(q)=0.6 fall=last" in deck


@pytest.mark.parametrize("kind, judged", [("recovery", "le 1.1 * p2_2_ref"), ("removal", "m_pass = m_peak lt 0.12")])
def test_release_deck_races_the_clear_against_the_clock(kind, judged):
    deck = sequential.constraint_deck(job("release", constraint=kind), {"v(q)": 0.0})
    assert deck.count("repeat 10") == 9 and "while" not in deck
    assert "vd d 0 1.2\nvreset_b reset_b 0 0\n" in deck
    assert "alter @vreset_b[pwl] = [ 0 0 $&d_start 0 $&d_end 1.2 ]" in deck
    assert judged in deck
    sign = "-1" if kind == "recovery" else "1"
    assert f" + {sign} * p0_0_high - " in deck


def test_clearpin_deck_has_two_windows_in_each_state():
    deck = sequential.clearpin_deck(job("clearpin"), {"v(q)": 0.0})
    assert deck.count("echo point") == 7
    for index in range(4):
        assert f"print c6_{index}_assert_qdd" in deck and f"print c6_{index}_release_window" in deck
    assert "print c0_4_" not in deck


def test_pulse_deck_searches_each_transition_with_a_fixed_count():
    deck = sequential.pulse_deck(job("pulse", side=(0, 1)), {"v(q)": 1.2})
    assert deck.count("repeat 10") == 3 and "vclk clk 0 0\nvd d 0 1.2\n" in deck
    assert "m_pass = abs(m_v) lt 0.12" in deck


def test_leakage_deck_asserts_the_clear_after_the_stored_states():
    deck = sequential.leakage_deck(job("leakage"))
    assert "print s11_iclr" in deck and "print s12_" not in deck
    end = (sequential._ready(plan().flop) * 1e-9 + 1e-5)
    assert f"meas tran s0_idd find i(vvdd) at={end:.9g}" in deck and " avg " not in deck
    flop = dataclasses.replace(plan().flop, clear=None)
    plain = sequential.leakage_deck(sequential.Job(flop, "leakage"))
    assert "iclr" not in plain and f"s0_idd avg i(vvdd) from={end - 1e-5 + 5e-9:.9g}" in plain


# ----------------------------------------------------------------------------
# The pulse in ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, bottom", [(0.5e-9, 0.0), (0.1e-9, 0.6 * (1 - 0.1 / 0.31)), (0.0, 0.6)])
def test_pulse_is_as_wide_as_asked_at_half_supply(tmp_path, width, bottom):
    flop = plan().flop
    times = {"ramp": 0.31, "start": 0.1, "stop": 1.5}
    lines = ["* pulse shape", "vreset_b reset_b 0 1.2", "r1 reset_b 0 1meg", "rq q 0 1meg", ".control",
             "let t_turn = 0", "let t_back = 0", "let v_low = 0", "let t_end = 0", f"let width = {width}"]
    lines += sequential.pulse_lines(flop, times, "width")
    lines += ["meas tran m_down when v(reset_b)=0.6 fall=1", "meas tran m_up when v(reset_b)=0.6 rise=1",
              "meas tran m_bottom min v(reset_b)", "let m_width = m_up - m_down", "print m_width m_bottom m_pass",
              "quit", ".endc", ".end"]
    text = sequential.spice.run("\n".join(lines) + "\n", tmp_path, "pulse", "pulse shape")
    found = sequential.spice.values(text)
    assert found["m_bottom"] == pytest.approx(bottom, abs=1e-3)
    if width:
        assert found["m_width"] * 1e12 == pytest.approx(width * 1e12, abs=0.1)
    assert found["m_pass"] == 1


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def clearpin_log(energies=(1.0, 2.0, 3.0, 6.0), capacitance=5e-15, vout=None, skip=()):
    """Energies in fJ of the four states, equal for both edges and every transition."""
    lines = []
    for row in range(7):
        for index, energy in enumerate(energies):
            for name, sign in (("assert", 1), ("release", -1)):
                prefix = f"c{row}_{index}_{name}_"
                found = {"qdd": -energy * 1e-15 / 1.2, "qclr": sign * capacitance * 1.2 * (1 + index),
                         "idd0": 0, "idd1": 0, "iclr0": 0, "iclr1": 0, "window": 1e-9,
                         "vout": (vout or {}).get((row, index, name), 0.0)}
                lines += [f"{prefix}{key} = {value}" for key, value in found.items() if (row, index, key) not in skip]
    return "\n".join(lines) + "\n"


def test_clearpin_energy_and_capacitance_are_the_means_of_the_states():
    found = sequential.clearpin_results(job("clearpin"), clearpin_log())
    assert [value * 1e3 for value in found["rise_energy_pj"]] == pytest.approx([3.0] * 7)
    assert found["fall_energy_states_pj"][4] == pytest.approx([0.001, 0.002, 0.003, 0.006])
    assert found["rise_capacitance_pf"] * 1e3 == pytest.approx(12.5)
    assert found["fall_capacitance_pf"] * 1e3 == pytest.approx(12.5)
    assert found["states"][2] == {"CLK": 1, "D": 1}


def test_clearpin_output_just_past_its_level_fails():
    sequential.clearpin_results(job("clearpin"), clearpin_log(vout={(3, 2, "release"): 0.1199}))
    with pytest.raises(RhbdError, match="transition 0.3294 ns: output Q stands at 0.1201 V after RESET_B is "
                                        "released with CLK=1 D=1"):
        sequential.clearpin_results(job("clearpin"), clearpin_log(vout={(3, 2, "release"): 0.1201}))


def test_clearpin_missing_or_negative_charge_fails():
    with pytest.raises(RhbdError, match="no value printed for c5_3_assert_iclr1"):
        sequential.clearpin_results(job("clearpin"), clearpin_log(skip={(5, 3, "iclr1")}))
    with pytest.raises(RhbdError, match="charge over swing gives"):
        sequential.clearpin_results(job("clearpin"), clearpin_log(capacitance=-5e-15))


def pulse_log(values=None):
    lines = []
    for index in range(3):
        found = {"low": 0.1e-9, "high": 0.1e-9 + 1e-12, "ref": 0, "okhigh": 1, "oklow": 0}
        found.update((values or {}).get(index, {}))
        lines += [f"p{index}_{name} = {value}" for name, value in found.items()]
    return "\n".join(lines) + "\n"


def test_pulse_is_the_passing_end_and_its_search_is_judged():
    item = job("pulse", side=(1, 1))
    assert sequential.pulse_results(item, pulse_log()) == pytest.approx([0.101] * 3)
    step = (sequential.pulse_plan(item.flop, 2)["high"] - sequential.pulse_plan(item.flop, 2)["low"]) * 1e-9 / 1024
    sequential.pulse_results(item, pulse_log({2: {"low": 0.2e-9 - step, "high": 0.2e-9}}))
    with pytest.raises(RhbdError, match="CLK=1 D=1, transition 1.263 ns: the search ended"):
        sequential.pulse_results(item, pulse_log({2: {"low": 0.2e-9 - step * 1.001, "high": 0.2e-9}}))
    with pytest.raises(RhbdError, match="transition 0.0186 ns: the bracket's failing end .* passes"):
        sequential.pulse_results(item, pulse_log({0: {"oklow": 1}}))
    with pytest.raises(RhbdError, match="p1_high is nan"):
        sequential.pulse_results(item, pulse_log({1: {"high": "0.1x"}}))


def test_release_search_is_read_like_setup_and_hold():
    text = "\n".join(f"p{row}_{column}_{name} = {value}" for row in range(3) for column in range(3)
                     for name, value in (("low", -0.2e-9), ("high", -0.2e-9 + 1e-12), ("ref", 0), ("okhigh", 1),
                                         ("oklow", 0)))
    rows = sequential.constraint_results(job("release", constraint="removal"), text)
    assert rows[1][2] == pytest.approx(-0.199)
    with pytest.raises(RhbdError, match="removal of RESET_B against CLK, point CLK transition 0.0186 ns, RESET_B "
                                        "transition 0.3294 ns: the bracket's passing end"):
        sequential.constraint_results(job("release", constraint="removal"), text.replace("p0_1_okhigh = 1",
                                                                                         "p0_1_okhigh = 0"))


@pytest.mark.parametrize("delays, side", [({(0, 0): 0.30, (1, 0): 0.31}, (1, 0)),
                                          ({(0, 0): 0.31, (1, 0): 0.30}, (0, 0)),
                                          ({(1, 1): 0.3, (0, 1): 0.3}, (0, 1))])
def test_slowest_side_in_either_order(delays, side):
    assert sequential.slowest_side(delays) == side
    assert sequential.slowest_side(dict(reversed(list(delays.items())))) == side


def test_slowest_side_of_nothing_fails():
    with pytest.raises(RhbdError, match="no side state"):
        sequential.slowest_side({})


def leakage_log(vout=None, skip=()):
    lines = []
    for index, (clock, data, stored, clear) in enumerate(sequential._segments(plan().flop)):
        found = {"idd": -1e-9 * (1 + index), "iclk": 0, "idata": 0, "iclr": -1e-9,
                 "vout": (vout or {}).get(index, 1.2 * stored)}
        lines += [f"s{index}_{name} = {value}" for name, value in found.items() if (index, name) not in skip]
    return "\n".join(lines) + "\n"


def test_leakage_has_the_cleared_state_beside_both_stored_levels():
    listed = sequential.leakage_results(job("leakage"), leakage_log())
    assert [entry["when"] for entry in listed] == ["RESET_B&!Q", "RESET_B&Q", "!RESET_B"]
    assert listed[2]["state"] == {"RESET_B": 0, "Q": 0}

    # The idle clear's source adds 1.2 nW; the asserted one stands at 0 V
    assert listed[0]["power_pw"] == pytest.approx(1.2 * (2.5 + 1) * 1e3)
    assert listed[2]["power_pw"] == pytest.approx(1.2 * 10.5 * 1e3)
    assert listed[2]["spread_pw"] == pytest.approx([1.2 * 9e3, 1.2 * 12e3])


def test_cleared_leakage_state_just_past_its_level_or_missing_fails():
    sequential.leakage_results(job("leakage"), leakage_log(vout={9: 0.1199}))
    with pytest.raises(RhbdError, match="CLK=1 D=1 Q=0 RESET_B=0: output Q stands at 0.1201 V"):
        sequential.leakage_results(job("leakage"), leakage_log(vout={9: 0.1201}))
    with pytest.raises(RhbdError, match="no value printed for s10_iclr"):
        sequential.leakage_results(job("leakage"), leakage_log(skip={(10, "iclr")}))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def rows(value, size=7):
    return [[value + 0.01 * row] * size for row in range(size)]


def synthetic(item, pulses):
    found = {}
    for entry in item.jobs:
        kind = entry.kind
        if kind == "table":
            found[entry] = {f"cell_{entry.edge}": rows(0.3), f"{entry.edge}_transition": rows(0.05),
                            f"{entry.edge}_energy_pj": rows(0.02)}
        elif kind == "clock":
            found[entry] = {"energy": {"rise": [0.01] * 7, "fall": [0.01] * 7},
                            "capacitance": {"rise": [0.003] * 7, "fall": [0.003] * 7}}
        elif kind == "data":
            found[entry] = {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.002}
        elif kind == "leakage":
            found[entry] = [{"when": "RESET_B&!Q"}, {"when": "RESET_B&Q"}, {"when": "!RESET_B"}]
        elif kind in ("constraint", "release"):
            found[entry] = rows(0.1, 3)
        elif kind == "clear":
            found[entry] = {"cell_fall": rows(0.25), "fall_transition": rows(0.04), "fall_energy_pj": rows(0.03),
                            "side": {"CLK": 1, "D": 0}, "centre_delays_ns": []}
        elif kind == "clearpin":
            found[entry] = {"rise_capacitance_pf": 0.005, "fall_capacitance_pf": 0.006, "states": [],
                            "rise_energy_pj": [0.001] * 7, "fall_energy_pj": [0.008 + 0.001 * row for row in range(7)],
                            "rise_energy_states_pj": [], "fall_energy_states_pj": []}
        else:
            found[entry] = pulses[entry.side]
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_record_holds_the_clear_and_the_longest_pulse(order):
    item = plan()
    values = [[0.10, 0.30, 0.50], [0.12, 0.29, 0.55], [0.11, 0.31, 0.52], [0.09, 0.28, 0.51]][::order]
    content = sequential.record(item, synthetic(item, dict(zip(sequential.SIDES, values))))
    assert content["ff"] == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    arc = content["arcs"][1]
    assert (arc["input"], arc["type"], arc["sense"], arc["side_state"]) == ("RESET_B", "clear", "positive_unate",
                                                                          {"CLK": 1, "D": 0})
    assert arc["fall_energy_pj"][3] == pytest.approx([0.03 + 0.03 - 0.011] * 7)
    kinds = [(entry["type"], [key for key in entry if key.endswith("constraint")]) for entry in content["constraints"]]
    assert kinds[2:] == [("recovery_rising", ["rise_constraint"]), ("removal_rising", ["rise_constraint"]),
                         ("min_pulse_width", ["fall_constraint"])]
    assert content["constraints"][4]["fall_constraint"] == [0.12, 0.31, 0.55]
    assert content["inputs"]["RESET_B"]["clear"] is True
    assert "recovery_removal_definition" in content and "pulse_definition" in content


def test_record_of_an_active_high_clear_releases_on_the_fall():
    item = sequential.plan(cells.Cell("flop_reset_high", CASES / "flop_reset.spice", "", "CLK", "D", "RESET"),
                           TT, "/nonexistent")
    pulses = dict.fromkeys(sequential.SIDES, [0.1, 0.2, 0.3])
    content = sequential.record(item, synthetic(item, pulses))
    assert content["arcs"][1]["sense"] == "negative_unate" and content["ff"]["clear"] == "RESET"
    assert "fall_constraint" in content["constraints"][2] and "rise_constraint" in content["constraints"][4]
