# ----------------------------------------------------------------------------
# test_sequential.py  flip-flop characteriser, Liberty and Verilog views
# ----------------------------------------------------------------------------
import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest

from rhbd import RhbdError, liberty, verilog
from rhbd.characterise import Grid, cells, corners, sequential

CASES = Path(__file__).resolve().parent / "cases" / "seq"
TT = next(corner for corner in corners() if corner.name == "tt")
TRANSITIONS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINTS = [0.0186, 0.3294, 1.263]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def flop_cell(name="flop_ports", clock="CLK", data="D"):
    return cells.Cell(name, CASES / "flop_ports.spice", "", clock, data)


def flop(**changes):
    item = sequential.plan(flop_cell(), TT, "/nonexistent").flop
    return dataclasses.replace(item, **changes)


# ----------------------------------------------------------------------------
# Recipes and plans
# ----------------------------------------------------------------------------

def recipe(tmp_path, text):
    folder = tmp_path / "cells" / "case_dff"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text)
    return tmp_path / "cells"


def test_recipe_with_clock_gives_a_sequential_cell(tmp_path):
    source = recipe(tmp_path, '[cell]\nfunction = ""\nclocked_on = "CLK"\nnext_state = "D"\n')
    cell = cells.project_cell("case_dff", tmp_path / "build", source)
    assert (cell.sequential, cell.clocked_on, cell.next_state) == (True, "CLK", "D")
    assert not cells.project_cell("rhbd_inv_x1", tmp_path / "build").sequential


@pytest.mark.parametrize("text", ['[cell]\nfunction = ""\nclocked_on = "CLK"\n',
                                  '[cell]\nfunction = ""\nnext_state = "D"\n',
                                  '[cell]\nfunction = "Q = D"\nclocked_on = "CLK"\nnext_state = "D"\n',
                                  '[cell]\nfunction = ""\nclocked_on = ""\nnext_state = "D"\n'])
def test_incomplete_sequential_recipe_fails(tmp_path, text):
    source = recipe(tmp_path, text)
    with pytest.raises(RhbdError, match="case_dff"):
        cells.project_cell("case_dff", tmp_path / "build", source)


def test_plan_finds_the_output_and_every_job():
    item = sequential.plan(flop_cell(), TT, "/nonexistent")
    assert (item.flop.clock, item.flop.data, item.flop.output) == ("CLK", "D", "Q")
    kinds = sorted(job.stem for job in item.jobs)
    assert kinds == sorted(["table-rise", "table-fall", "clock-0", "clock-1", "data", "leakage",
                            "constraint-setup-rise", "constraint-setup-fall", "constraint-hold-rise",
                            "constraint-hold-fall"])


@pytest.mark.parametrize("cell, message", [
    (cells.Cell("flop_ports", CASES / "flop_ports.spice", "", "CK", "D"), "clocked_on 'CK' is no port"),
    (cells.Cell("flop_ports", CASES / "flop_ports.spice", "", "CLK", "CLK"), "both CLK"),
    (cells.Cell("flop_two_outputs", CASES / "flop_ports.spice", "", "CLK", "D"), "expected one output"),
    (cells.Cell("flop_no_ground", CASES / "flop_ports.spice", "", "CLK", "D"), "no port VSS"),
    (cells.Cell("flop_ports", CASES / "missing.spice", "", "CLK", "D"), "not found"),
])
def test_plan_refuses_a_wrong_netlist(cell, message):
    with pytest.raises(RhbdError, match=message):
        sequential.plan(cell, TT, "/nonexistent")


def test_constraint_index_must_lie_on_the_grid():
    timing = dataclasses.replace(sequential.Timing(), constraints=(0.0186, 0.3, 1.263))
    with pytest.raises(RhbdError, match="0.3 ns is not on"):
        sequential.plan(flop_cell(), TT, "/nonexistent", timing=timing)


# ----------------------------------------------------------------------------
# Bisection brackets and decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_bracket_puts_the_data_edge_clear_of_the_clock_edge(kind):
    item = flop()
    for row in range(3):
        for column in range(3):
            times = sequential.constraint_plan(item, kind, row, column)
            ramps = times["clock_ramp"] / 2 + times["data_ramp"] / 2
            far, near = item.timing.far_ns, item.timing.near_ns
            assert times["high"] == pytest.approx(ramps + (far if kind == "setup" else near))
            assert times["low"] == pytest.approx(-ramps - (near if kind == "setup" else far))
            earliest = times["middle"] - max(abs(times["low"]), times["high"]) - times["data_ramp"] / 2
            assert earliest >= item.timing.lead_ns - 1e-9


def test_levels_of_each_race():
    assert sequential.constraint_levels("setup", "rise") == (0, 0, 1)
    assert sequential.constraint_levels("setup", "fall") == (1, 1, 0)
    assert sequential.constraint_levels("hold", "rise") == (1, 0, 0)
    assert sequential.constraint_levels("hold", "fall") == (0, 1, 1)


def test_constraint_deck_has_a_fixed_step_count():
    item = flop()
    deck = sequential.constraint_deck(sequential.Job(item, "constraint", "rise", "setup"), {"v(q)": 0.0})
    assert deck.count(f"repeat {item.timing.steps}") == 9
    assert "while" not in deck
    assert f"le {1 + item.timing.pushout:.9g} * p2_2_ref" in deck
    assert "let p2_1_guess = p2_0_high + p1_1_high - p1_0_high" in deck
    assert deck.count("_guess = p") == 4 and ".ic v(q)=0" in deck


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def constraint_log(values=None, skip=()):
    lines = []
    for row in range(3):
        for column in range(3):
            found = {"low": 0.1e-9, "high": 0.1e-9 + 1e-12 * (row + column + 1), "ref": 0.3e-9, "okhigh": 1,
                     "oklow": 0}
            found.update((values or {}).get((row, column), {}))
            lines += [f"p{row}_{column}_{name} = {value}" for name, value in found.items()
                      if (row, column, name) not in skip]
    return "\n".join(lines) + "\n"


def constraint_job():
    return sequential.Job(flop(), "constraint", "rise", "setup")


def test_constraint_is_the_passing_end():
    rows = sequential.constraint_results(constraint_job(), constraint_log())
    assert rows[0][0] == pytest.approx(0.101)
    assert rows[2][1] == pytest.approx(0.104)


@pytest.mark.parametrize("values, message", [
    ({(1, 2): {"okhigh": 0}}, "passing end .* fails"),
    ({(0, 1): {"oklow": 1}}, "failing end .* passes"),
    ({(2, 2): {"low": 2e-10, "high": 1e-10}}, "search ended"),
    ({(0, 0): {"high": "nan"}}, "high is nan"),
])
def test_constraint_bracket_or_bisection_fault_fails(values, message):
    with pytest.raises(RhbdError, match=message):
        sequential.constraint_results(constraint_job(), constraint_log(values))


def test_constraint_missing_value_fails():
    with pytest.raises(RhbdError, match="point CLK transition 1.263 ns, D transition 0.0186 ns: no value printed"):
        sequential.constraint_results(constraint_job(), constraint_log(skip={(2, 0, "high")}))


def leakage_log(vout=None, currents=None, inputs=(-1e-12, -2e-12)):
    lines = []
    for index, (clock, data, stored) in enumerate(sequential.leakage_states(flop())):
        idd = -(1e-9 + 1e-10 * index) if currents is None else currents[index]
        lines += [f"s{index}_idd = {idd}", f"s{index}_iclk = {inputs[0]}", f"s{index}_idata = {inputs[1]}",
                  f"s{index}_vout = {(vout or {}).get(index, 1.2 * stored)}"]
    return "\n".join(lines) + "\n"


def test_leakage_is_the_mean_of_each_stored_level():
    listed = sequential.leakage_results(sequential.Job(flop(), "leakage"), leakage_log())
    assert [entry["when"] for entry in listed] == ["!Q", "Q"]
    for entry, indices in zip(listed, ([0, 1, 2, 3], [4, 5, 6, 7])):
        powers = []
        for index in indices:
            clock, data, _ = sequential.leakage_states(flop())[index]
            powers.append(1.2 * (1e-9 + 1e-10 * index + 1e-12 * clock + 2e-12 * data) * 1e12)
        assert entry["power_pw"] == pytest.approx(sum(powers) / 4)
        assert entry["spread_pw"] == pytest.approx([min(powers), max(powers)])


def test_leakage_spread_in_either_order():
    rising = [-(1e-9 + 1e-10 * index) for index in range(8)]
    falling = list(reversed(rising[:4])) + list(reversed(rising[4:]))
    job = sequential.Job(flop(), "leakage")
    first = sequential.leakage_results(job, leakage_log(currents=rising, inputs=(0, 0)))
    second = sequential.leakage_results(job, leakage_log(currents=falling, inputs=(0, 0)))
    for one, other in zip(first, second):
        assert one["spread_pw"] == pytest.approx(other["spread_pw"])
        assert one["power_pw"] == pytest.approx(other["power_pw"])


def test_leakage_output_level_just_past_the_limit_fails():
    job = sequential.Job(flop(), "leakage")
    sequential.leakage_results(job, leakage_log(vout={0: 0.1199}))
    with pytest.raises(RhbdError, match="CLK=0 D=0 Q=0: output Q stands at 0.1201 V"):
        sequential.leakage_results(job, leakage_log(vout={0: 0.1201}))


def test_leakage_missing_print_fails():
    text = leakage_log().replace("s5_idata", "s5_garbled")
    with pytest.raises(RhbdError, match="no value printed for s5_idata"):
        sequential.leakage_results(sequential.Job(flop(), "leakage"), text)


def data_log(charge=-2e-15):
    lines = []
    for level in (0, 1):
        for edge, sign in (("rise", 1), ("fall", -1)):
            lines += [f"d{level}_{edge}_qin = {sign * charge * 1.2 * (1 + level)}", f"d{level}_{edge}_iin0 = 0",
                      f"d{level}_{edge}_iin1 = 0", f"d{level}_{edge}_window = 1e-9"]
    return "\n".join(lines) + "\n"


def test_data_capacitance_is_charge_over_swing():
    found = sequential.data_results(sequential.Job(flop(), "data"), data_log())
    assert found == {"rise_capacitance_pf": pytest.approx(0.003), "fall_capacitance_pf": pytest.approx(0.003)}
    with pytest.raises(RhbdError, match="charge over swing gives"):
        sequential.data_results(sequential.Job(flop(), "data"), data_log(charge=2e-15))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def square(offset, size=7):
    return [[round(offset + 0.1 * row + 0.01 * column, 6) for column in range(size)] for row in range(size)]


def flop_record(**changes):
    data = {
        "generator": "rhbd.characterise", "cell": "case_dff", "corner": "tt", "process": "tt", "vdd": 1.2,
        "temp": 25.0, "netlist": "build/extracted/case_dff.spice",
        "index_transition_ns": TRANSITIONS, "index_load_pf": LOADS, "constraint_transition_ns": CONSTRAINTS,
        "ff": {"clocked_on": "CLK", "next_state": "D"},
        "inputs": {"CLK": {"clock": True, "rise_capacitance_pf": 0.003, "fall_capacitance_pf": 0.0034,
                           "rise_energy_pj": [0.02] * 7, "fall_energy_pj": [0.01] * 7},
                   "D": {"rise_capacitance_pf": 0.0036, "fall_capacitance_pf": 0.0037}},
        "outputs": {"Q": {"function": "IQ"}},
        "arcs": [{"input": "CLK", "output": "Q", "type": "rising_edge", "sense": "non_unate",
                  "cell_rise": square(0.3), "rise_transition": square(0.03), "cell_fall": square(0.31),
                  "fall_transition": square(0.04), "rise_energy_pj": square(0.05), "fall_energy_pj": square(0.04)}],
        "constraints": [{"pin": "D", "related": "CLK", "type": "setup_rising",
                         "rise_constraint": square(0.4, 3), "fall_constraint": square(0.7, 3)},
                        {"pin": "D", "related": "CLK", "type": "hold_rising",
                         "rise_constraint": square(-0.1, 3), "fall_constraint": square(-0.4, 3)}],
        "leakage": [{"state": {"Q": 0}, "when": "!Q", "power_pw": 1900.0},
                    {"state": {"Q": 1}, "when": "Q", "power_pw": 1800.0}],
    }
    data.update(changes)
    return data


def test_record_takes_the_clock_energy_out_of_the_arc():
    item = sequential.plan(flop_cell(), TT, "/nonexistent")
    grid = item.grid
    rows = [[1.0 + row for _ in grid.loads] for row in range(len(grid.transitions))]
    found = {}
    for job in item.jobs:
        if job.kind == "table":
            found[job] = {f"cell_{job.edge}": rows, f"{job.edge}_transition": rows, f"{job.edge}_energy_pj": rows}
        elif job.kind == "clock":
            # The two stored levels differ, so the record must take their mean
            shift = 0.1 * job.level
            found[job] = {"energy": {"rise": [0.25 * row + shift for row in range(7)], "fall": [0.1] * 7},
                          "capacitance": {"rise": [0.001 * row + shift / 100 for row in range(7)],
                                          "fall": [0.002] * 7}}
        elif job.kind == "data":
            found[job] = {"rise_capacitance_pf": 0.003, "fall_capacitance_pf": 0.004}
        elif job.kind == "leakage":
            found[job] = [{"when": "!Q"}, {"when": "Q"}]
        else:
            found[job] = square(1.0 if job.constraint == "setup" else -1.0, 3)
    content = sequential.record(item, found)
    arc = content["arcs"][0]
    assert arc["rise_energy_pj"][2] == [pytest.approx(3.0 - 0.55)] * 7
    assert arc["fall_energy_pj"][6] == [pytest.approx(7.0 - 1.55)] * 7
    assert content["inputs"]["CLK"]["rise_capacitance_pf"] == pytest.approx(0.0015)
    assert [entry["type"] for entry in content["constraints"]] == ["setup_rising", "hold_rising"]


# ----------------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------------

@pytest.fixture
def build(tmp_path):
    def make(records):
        (tmp_path / "char" / "tt").mkdir(parents=True, exist_ok=True)
        (tmp_path / "cells").mkdir(exist_ok=True)
        for data in records:
            (tmp_path / "char" / "tt" / f"{data['cell']}.json").write_text(json.dumps(data))
            device = {"width_um": 44.64, "height_um": 5.88, "class": "core"}
            (tmp_path / "cells" / f"{data['cell']}.json").write_text(json.dumps(device))
        return tmp_path
    return make


def write(folder):
    (folder / "recipes" / "case_dff").mkdir(parents=True, exist_ok=True)
    (folder / "recipes" / "case_dff" / "cell.toml").write_text('[cell]\nfunction = ""\n')
    return liberty.write(CORNER, ["case_dff"], folder, folder / "lib" / "out.lib", folder / "recipes")


def test_flop_liberty_has_ff_clock_and_constraints(build):
    folder = build([flop_record()])
    library = liberty.parse(write(folder))
    (cell,) = library.children("cell")
    (ff,) = cell.children("ff")
    assert ff.args == ["IQ", "IQN"] and ff.attributes == {"clocked_on": "CLK", "next_state": "D"}
    pins = {pin.args[0]: pin for pin in cell.children("pin")}
    assert pins["CLK"].attributes["clock"] == "true"
    assert len(pins["CLK"].children("internal_power")) == 1
    kinds = [timing.attributes["timing_type"] for timing in pins["D"].children("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    (arc,) = pins["Q"].children("timing")
    assert arc.attributes["timing_type"] == "rising_edge" and pins["Q"].attributes["function"] == "IQ"
    whens = [group.attributes["when"] for group in cell.children("leakage_power")]
    assert whens == ["!Q", "Q"] and cell.attributes["cell_leakage_power"] == "1850"
    templates = [group.args[0] for group in library.groups if group.kind.endswith("template")]
    assert "constraint_3x3" in templates and "energy_7" in templates


@pytest.mark.parametrize("change, message", [
    ({"constraints": []}, "expected one setup_rising constraint of D, found 0"),
    ({"ff": {"clocked_on": "CLK"}}, "flip-flop record is garbled"),
    ({"constraint_transition_ns": [0.0186, 1.263]}, "is not a 2 x 2 table"),
    ({"outputs": {"Q": {"function": "D"}}}, "must have function IQ"),
    ({"leakage": [{"when": "!Q", "power_pw": 1.0}, {"when": "!Q&CLK", "power_pw": 2.0}]}, "leakage states"),
])
def test_garbled_flop_record_fails(build, change, message):
    folder = build([flop_record(**change)])
    with pytest.raises(RhbdError, match=message):
        write(folder)


def test_short_constraint_row_fails(build):
    data = flop_record()
    data["constraints"][1]["fall_constraint"][2] = [0.1, 0.2]
    with pytest.raises(RhbdError, match="hold_rising fall_constraint is not a 3 x 3 table"):
        write(build([data]))


def test_library_without_flop_has_no_sequential_template():
    lines = liberty._header("x", CORNER, (TRANSITIONS, LOADS))
    assert not any("constraint" in line or "energy_7 " in line for line in lines)


@pytest.mark.parametrize("setup_rise, setup_fall", [(0.4, 0.7), (0.7, 0.4)])
def test_verilog_setup_is_the_larger_table(build, setup_rise, setup_fall):
    data = flop_record()
    data["constraints"][0]["rise_constraint"] = square(setup_rise, 3)
    data["constraints"][0]["fall_constraint"] = square(setup_fall, 3)
    path = write(build([data]))
    text = "\n".join(verilog.module(liberty.parse(path).children("cell")[0]))
    assert "always @(posedge CLK)" in text and "Q <= D;" in text
    # (0.0966, 0.0966) lies a quarter of the way from the first to the second index point on both axes
    fraction = (0.0966 - 0.0186) / (0.3294 - 0.0186)
    expected = 0.7 + 0.11 * fraction
    assert f"$setup(D, posedge CLK, {expected:.3f});" in text
    assert "(posedge CLK => (Q +: D)) = (0.410, 0.420);" in text


def test_verilog_without_hold_fails(build):
    data = flop_record()
    data["constraints"] = data["constraints"][:1]
    folder = build([data])
    with pytest.raises(RhbdError, match="hold_rising"):
        write(folder)
    text = Path(write(build([flop_record()]))).read_text().replace("hold_rising", "min_pulse_width")
    path = folder / "edited.lib"
    path.write_text(text)
    with pytest.raises(RhbdError, match="expected one hold_rising group on D, found 0"):
        verilog.module(liberty.parse(path).children("cell")[0])


def test_table_points_start_from_the_held_state():
    item = flop()
    deck = sequential.table_deck(sequential.Job(item, "table", "fall"), {"v(q)": 1.2, "v(xdut.n1)": 0.0})
    assert ".ic v(q)=1.2 v(xdut.n1)=0" in deck
    assert "vd d 0 0\n" in deck and "vclk clk 0 0\n" in deck
    lead = item.timing.lead_ns * 1e-9
    assert f"alter @vclk[pwl] = [ 0 0 {lead:.9g} 0 {lead + 0.0186e-9 / 0.6:.9g} 1.2 ]" in deck
    assert sequential.Job(item, "table", "rise").held == (0, 1)
    assert sequential.Job(item, "table", "fall").held == (1, 0)
    assert sequential.Job(item, "clock", level=1).held == (1, 1)
    assert sequential.Job(item, "constraint", "fall", "hold").held == (0, 1)
    assert sequential.Job(item, "leakage").held is None


def test_preset_stores_then_sets_the_data():
    clock, data = sequential._preset(flop(), 1, 0)
    assert [level for _, level in clock] == [0, 0, 1.2, 1.2, 0]
    assert [level for _, level in data] == [1.2, 1.2, 0]
    assert data[1][0] > clock[-1][0]


# ----------------------------------------------------------------------------
# Held state
# ----------------------------------------------------------------------------

def raw_file(path, names=("time", "v(q)", "v(xdut.n1)", "v(n.xdut.x0.nsg13_lv_nmos#gp)", "v(d)"), points=None):
    points = points or [[0.0, 0.5, 0.4, 0.3, 1.2], [1e-9, 0.001, 1.19, 0.2, 1.2]]
    lines = ["Title: state", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]!r}")
        lines += [f"\t{value!r}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_held_state_takes_the_last_point_of_the_cell_and_output(tmp_path):
    found = sequential.spice.final_values(raw_file(tmp_path / "state.raw"), "here")
    assert found["v(q)"] == 0.001 and found["v(xdut.n1)"] == 1.19
    job = sequential.Job(flop(), "table", "rise")
    assert sequential.held_nodes(job, found, "here") == {"v(q)": 0.001, "v(xdut.n1)": 1.19}
    assert sequential.held_lines({"v(q)": 0.001, "v(xdut.n1)": 1.19}, width=1) == [".ic v(q)=0.001",
                                                                                    "+ v(xdut.n1)=1.19"]


def test_held_state_output_just_past_its_level_fails(tmp_path):
    job = sequential.Job(flop(), "table", "rise")
    sequential.held_nodes(job, {"v(q)": 0.1199, "v(xdut.n1)": 1.2}, "here")
    with pytest.raises(RhbdError, match="output Q stands at 0.1201 V after the preset, where it stores 0"):
        sequential.held_nodes(job, {"v(q)": 0.1201, "v(xdut.n1)": 1.2}, "here")
    with pytest.raises(RhbdError, match="no voltage of Q"):
        sequential.held_nodes(job, {"v(xdut.n1)": 1.2, "v(d)": 1.2}, "here")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not an ASCII raw file"),
    (lambda text: text.replace("No. Points: 2", "No. Points: 3"), "holds 12 words, not 3 points"),
    (lambda text: text.replace("0.001", "0.0x1"), "not a number"),
    (lambda text: text.replace("0.001", "nan"), "not finite"),
    (lambda text: text[:len(text) // 2], "not an ASCII raw file|variables"),
])
def test_garbled_state_file_fails(tmp_path, damage, message):
    path = raw_file(tmp_path / "state.raw")
    path.write_text(damage(path.read_text()))
    with pytest.raises(RhbdError, match=message):
        sequential.spice.final_values(path, "here")


def test_missing_state_file_fails(tmp_path):
    with pytest.raises(RhbdError, match="waveform file .* not found"):
        sequential.spice.final_values(tmp_path / "state.raw", "here")


# ----------------------------------------------------------------------------
# Constraint search on a synthetic pushout curve
# ----------------------------------------------------------------------------

BRACKET = (-0.5e-9, 1.548e-9)
RESOLUTION = (BRACKET[1] - BRACKET[0]) / 2 ** 10


def search(tmp_path, crossing, guess=None, bracket=BRACKET, steps=10):
    """The printed results of one search whose runs pass from the crossing up, in ngspice itself."""
    def trial(gap, pushout):
        # Delay grows towards the crossing, so that the reference is the passing end's own
        delay = f"1e-10 * (1 + 1e-11 / abs({gap} - {crossing - 1e-9:.12g}))"
        return [f"let m_delay = {delay}", f"let m_pass = {gap} ge {crossing:.12g}", "echo run"]
    lines = ["* synthetic constraint search", "r1 a 0 1", ".control"]
    lines += sequential.search_declarations(["p_"])
    lines += sequential.search_lines("p_", bracket, steps, trial, guess) + ["quit", ".endc", ".end"]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = sequential.spice.run(deck.read_text(), tmp_path, "search", "synthetic search")
    found = {key[2:]: value for key, value in sequential.spice.values(text).items() if key.startswith("p_")}
    assert found["trials"] == text.splitlines().count("run")
    return found


@pytest.mark.parametrize("guess, trials", [(None, 12), ("0.3e-9", 7), ("0.3021e-9", 7), ("0.2979e-9", 7),
                                           ("1.2e-9", 14), ("-0.4e-9", 12)])
def test_search_finds_the_crossing_within_one_resolution(tmp_path, guess, trials):
    crossing = 0.3e-9
    found = search(tmp_path, crossing, guess)
    assert crossing <= found["high"] <= crossing + RESOLUTION
    assert 0 < found["high"] - found["low"] <= RESOLUTION * (1 + 1e-6)
    assert (found["okhigh"], found["oklow"], found["trials"]) == (1, 0, trials)


def test_search_at_either_end_of_the_bracket(tmp_path):
    low = search(tmp_path, BRACKET[0] + RESOLUTION / 2)
    assert low["high"] * 1e12 == pytest.approx((BRACKET[0] + RESOLUTION) * 1e12)
    high = search(tmp_path, BRACKET[1] - RESOLUTION / 2, "1.5e-9")
    assert high["high"] * 1e12 == pytest.approx(BRACKET[1] * 1e12)


@pytest.mark.parametrize("crossing, guess, end", [(BRACKET[1] + 1e-12, None, "okhigh"),
                                                  (BRACKET[0] - 1e-12, None, "oklow"),
                                                  (BRACKET[0] - 1e-12, "0.3e-9", "oklow")])
def test_bracket_that_does_not_straddle_the_crossing_fails(tmp_path, crossing, guess, end):
    found = search(tmp_path, crossing, guess)
    message = "passing end .* fails" if end == "okhigh" else "failing end .* passes"
    values = {(0, 0): {name: found[name] for name in ("low", "high", "ref", "okhigh", "oklow")}}
    with pytest.raises(RhbdError, match=message):
        sequential.constraint_results(constraint_job(), constraint_log(values))


def test_search_ending_just_past_its_resolution_fails():
    job = constraint_job()
    times = sequential.constraint_plan(job.flop, "setup", 1, 1)
    step = (times["high"] - times["low"]) * 1e-9 / 2 ** job.flop.timing.steps
    high = 0.2e-9
    sequential.constraint_results(job, constraint_log({(1, 1): {"low": high - step, "high": high}}))
    with pytest.raises(RhbdError, match=r"point CLK transition 0.3294 ns, D transition 0.3294 ns: the search ended"):
        sequential.constraint_results(job, constraint_log({(1, 1): {"low": high - step * 1.001, "high": high}}))


def test_garbled_search_log_fails():
    text = constraint_log().replace("p1_2_high = ", "p1_2_high = 1.0e-1x")
    with pytest.raises(RhbdError, match="p1_2_high is nan"):
        sequential.constraint_results(constraint_job(), text)
