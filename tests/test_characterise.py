# ----------------------------------------------------------------------------
# test_characterise.py  ngspice characteriser of combinational and tie cells
# ----------------------------------------------------------------------------
import json
import math
import tomllib
from pathlib import Path

import pytest

from rhbd import RhbdError
from rhbd.characterise import Cell, Grid, Settings, characterise, corners, spice
from rhbd.characterise import __main__ as command
from rhbd.characterise import function as boolean
from rhbd.characterise import tables

CASES = Path(__file__).resolve().parent / "cases"
CHAR = CASES / "char"
TT = next(corner for corner in corners() if corner.name == "tt")

RC_OHMS, RC_FARADS = 100e3, 10e-15
ONE_POINT = Grid((0.0186,), (0.001,))
RECORD_KEYS = {"generator", "cell", "corner", "process", "vdd", "temp", "netlist", "index_transition_ns",
               "index_load_pf", "inputs", "outputs", "arcs", "leakage"}
ARC_KEYS = {"input", "output", "sense", "side_states", "slowest", "cell_rise", "rise_transition", "cell_fall",
            "fall_transition", "rise_energy_pj", "fall_energy_pj"}


def copy_case(tmp_path, name, old=None, new=None):
    text = (CHAR / name).read_text()
    if old is not None:
        assert old in text, f"test set-up: '{old}' not in {name}"
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def run(tmp_path, netlist, function, grid=ONE_POINT, settings=Settings(), name=None):
    cell = Cell(name or Path(netlist).stem, Path(netlist), function)
    characterise([cell], [TT], tmp_path / "build", grid=grid, settings=settings)
    return json.loads((tmp_path / "build" / "char" / "tt" / f"{cell.name}.json").read_text())


# ----------------------------------------------------------------------------
# Ideal RC stage
# ----------------------------------------------------------------------------

def ramp_residual(tau, ramp):
    """Share of the swing still missing after the ramp, as a factor of exp(-t / tau)."""
    return tau / ramp * math.expm1(ramp / tau)


def ramp_crossing(tau, ramp, share):
    return tau * math.log(ramp_residual(tau, ramp) / (1 - share))


def settle_ns(load_pf, transition_ns, settled=0.01):
    """Least window after the ramp for the RC stage to come within settled of its rail."""
    tau, ramp = RC_OHMS * (RC_FARADS + load_pf * 1e-12), transition_ns / 0.6 * 1e-9
    return (ramp_crossing(tau, ramp, 1 - settled) - ramp) * 1e9


def test_rc_stage_matches_closed_form(tmp_path):
    grid = Grid((0.0186, 0.0966), (0.001, 0.0234))
    record = run(tmp_path, CHAR / "rc_stage.spice", "Y = A", grid)
    arc = record["arcs"][0]
    assert (arc["input"], arc["output"], arc["sense"]) == ("A", "Y", "positive_unate")
    for row, transition in enumerate(grid.transitions):
        for column, load in enumerate(grid.loads):
            tau, ramp = RC_OHMS * (RC_FARADS + load * 1e-12), transition / 0.6 * 1e-9
            delay = (ramp_crossing(tau, ramp, 0.5) - ramp / 2) * 1e9
            slew = (ramp_crossing(tau, ramp, 0.8) - ramp_crossing(tau, ramp, 0.2)) * 1e9
            assert delay == pytest.approx(math.log(2) * tau * 1e9, rel=0.02)
            for edge in ("rise", "fall"):
                assert arc[f"cell_{edge}"][row][column] == pytest.approx(delay, rel=0.02)
                assert arc[f"{edge}_transition"][row][column] == pytest.approx(slew, rel=0.02)


def test_rc_stage_capacitance_is_charge_over_swing(tmp_path):
    record = run(tmp_path, CHAR / "rc_stage.spice", "Y = A", Grid((0.0966,), (0.001,)))
    expected = (RC_FARADS + 0.001e-12) * 1e12
    assert record["inputs"]["A"]["rise_capacitance_pf"] == pytest.approx(expected, rel=0.02)
    assert record["inputs"]["A"]["fall_capacitance_pf"] == pytest.approx(expected, rel=0.02)


def test_window_just_long_enough_passes(tmp_path):
    least = settle_ns(0.001, 0.0186)
    settings = Settings(settle_ns=least * 1.03, settle_ns_per_pf=0, retries=0)
    record = run(tmp_path, CHAR / "rc_stage.spice", "Y = A", settings=settings)
    assert record["arcs"][0]["cell_rise"][0][0] > 0


def test_window_just_short_of_settling_fails(tmp_path):
    least = settle_ns(0.001, 0.0186)
    settings = Settings(settle_ns=least * 0.97, settle_ns_per_pf=0, retries=0)
    with pytest.raises(RhbdError, match=r"rc_stage at tt, arc A to Y .*point transition 0.0186 ns, load 0.001 pF: "
                                        r"output Y is at .* not settled"):
        run(tmp_path, CHAR / "rc_stage.spice", "Y = A", settings=settings)
    assert not (tmp_path / "build" / "char" / "tt" / "rc_stage.json").exists()


def test_last_retry_settles(tmp_path):
    least = settle_ns(0.001, 0.0186)
    settings = Settings(settle_ns=least * 1.03 / 16, settle_ns_per_pf=0, growth=4, retries=2)
    run(tmp_path, CHAR / "rc_stage.spice", "Y = A", settings=settings)


def test_one_retry_short_fails(tmp_path):
    least = settle_ns(0.001, 0.0186)
    settings = Settings(settle_ns=least * 1.03 / 16, settle_ns_per_pf=0, growth=4, retries=1)
    with pytest.raises(RhbdError, match="not settled"):
        run(tmp_path, CHAR / "rc_stage.spice", "Y = A", settings=settings)


# ----------------------------------------------------------------------------
# Tie cells and leakage
# ----------------------------------------------------------------------------

def test_tie_cell_has_leakage_only(tmp_path):
    record = run(tmp_path, CHAR / "tie_divider.spice", "L_HI = 1")
    assert record["arcs"] == [] and record["inputs"] == {}
    assert record["outputs"] == {"L_HI": {"function": "1"}}
    assert [entry["state"] for entry in record["leakage"]] == [{}]
    assert record["leakage"][0]["power_pw"] == pytest.approx(TT.vdd ** 2 / 10.5e3 * 1e12, rel=1e-3)


def test_leakage_counts_the_input_sources(tmp_path):
    # A=0: only R3 draws from VDD. A=1: the input source also feeds R2.
    record = run(tmp_path, CHAR / "leaky_input.spice", "Y = A")
    power = {entry["when"]: entry["power_pw"] for entry in record["leakage"]}
    assert power["!A"] == pytest.approx(TT.vdd ** 2 / 24e3 * 1e12, rel=1e-3)
    assert power["A"] == pytest.approx(TT.vdd ** 2 * (1 / 24e3 + 1 / 12e3) * 1e12, rel=1e-3)


def test_tie_output_just_past_level_fails(tmp_path):
    netlist = copy_case(tmp_path, "tie_divider.spice", "9.5k", "8.5k")
    with pytest.raises(RhbdError, match="tie_divider at tt, leakage .*output L_HI stands at .* function gives 1"):
        run(tmp_path, netlist, "L_HI = 1")


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def made_up(rise, fall):
    return {"cell_rise": rise, "rise_transition": rise, "cell_fall": fall, "fall_transition": fall,
            "rise_energy_pj": rise, "fall_energy_pj": fall}


FIRST = made_up([[1.0, 5.0], [2.0, 4.0]], [[1.0, 1.0], [1.0, 3.0]])
SECOND = made_up([[2.0, 1.0], [1.0, 6.0]], [[0.5, 2.0], [1.0, 2.0]])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_both_orders(order):
    candidates = [(FIRST, SECOND)[index] for index in order]
    merged, chosen = tables.slowest(candidates, centre=(1, 1))
    assert merged["cell_rise"] == [[2.0, 5.0], [2.0, 6.0]]
    assert merged["cell_fall"] == [[1.0, 2.0], [1.0, 3.0]]
    assert candidates[chosen] is SECOND


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_netlist_fails_and_leaves_no_record(tmp_path):
    stale = tmp_path / "build" / "char" / "tt" / "rc_stage.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    with pytest.raises(RhbdError, match=r"rc_stage at tt: netlist .*absent.spice not found"):
        run(tmp_path, tmp_path / "absent.spice", "Y = A", name="rc_stage")
    assert not stale.exists()


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    netlist = copy_case(tmp_path, "rc_stage.spice", "C1 Y VSS 10f", "X9 Y A nosuch")
    with pytest.raises(RhbdError, match="rc_stage at tt, .*ngspice error"):
        run(tmp_path, netlist, "Y = A")
    assert not list((tmp_path / "build" / "char" / "tt").glob("*.json"))


def test_failed_measure_names_arc_and_point(tmp_path):
    netlist = copy_case(tmp_path, "rc_stage.spice", "R1 A Y", "R1 VDD Y")
    with pytest.raises(RhbdError, match=r"rc_stage at tt, arc A to Y .*point transition 0.0186 ns, load 0.001 pF: "
                                        r"measure failed for t50"):
        run(tmp_path, netlist, "Y = A")
    assert not list((tmp_path / "build" / "char" / "tt").glob("*.json"))


def test_missing_printed_value_fails():
    arc = boolean.parse("Y = A").arcs()[0]
    table = tables.Table("rc_stage", TT, "rc_stage.spice", ("A", "Y", "VDD", "VSS"), ("A",), ("Y",),
                         arc, 0, True, ONE_POINT, Settings())
    printed = "\n".join(f"p0_0_{name} = {TT.vdd if name == 'vend' else 1e-10}"
                        for name in tables.QUANTITIES if name != "qin")
    with pytest.raises(RhbdError, match="load 0.001 pF: no value printed for qin"):
        tables.results(table, printed)
    with pytest.raises(RhbdError, match="load 0.001 pF: qin is nan"):
        tables.results(table, printed + "\np0_0_qin = nan")


def test_ngspice_error_names_the_last_point_announced(tmp_path):
    arc = boolean.parse("Y = A").arcs()[0]
    table = tables.Table("rc_stage", TT, str(CHAR / "rc_stage.spice"), ("A", "Y", "VDD", "VSS"), ("A",), ("Y",),
                         arc, 0, False, Grid((0.0186, 0.0966), (0.001,)), Settings())
    deck = "* error\n.control\necho point 0 0\necho point 1 0\necho Error: made up\nquit\n.endc\n.end\n"
    with pytest.raises(RhbdError, match=r"rc_stage at tt, arc A to Y \(fall, side state none\), point transition "
                                        r"0.0966 ns, load 0.001 pF: ngspice error 'Error: made up'"):
        spice.run(deck, tmp_path, "error", table.where(), tables.locate(table))


def test_ngspice_exit_code_fails(tmp_path):
    with pytest.raises(RhbdError, match="quitter: ngspice exit code 3"):
        spice.run("* exit\n.control\nquit 3\n.endc\n.end\n", tmp_path, "exit", "quitter")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RhbdError, match="ngspice is not on PATH"):
        spice.run("* none\n.end\n", tmp_path, "none", "nothing")


def test_kit_without_osdi_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RhbdError, match="no OSDI models"):
        spice.spiceinit(tmp_path)


def test_port_missing_from_function_fails(tmp_path):
    with pytest.raises(RhbdError, match="rc_stage at tt: port A of .* is not named in function"):
        run(tmp_path, CHAR / "rc_stage.spice", "Y = 1")


def test_function_pin_missing_from_netlist_fails(tmp_path):
    with pytest.raises(RhbdError, match="rc_stage at tt: pin B of function .* is no port"):
        run(tmp_path, CHAR / "rc_stage.spice", "Y = A & B")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\n")
    with pytest.raises(RhbdError, match="corner tt .* has no numeric vdd"):
        corners(path)


def test_unknown_corner_fails(capsys):
    assert command.main(["--corner", "nocorner", "rhbd_inv_x1"]) == 1
    assert "corner nocorner is not in the locked limits file" in capsys.readouterr().err


def test_command_without_netlist_fails(tmp_path, capsys):
    assert command.main(["--build", str(tmp_path), "--corner", "tt", "rhbd_inv_x1"]) == 1
    assert "rhbd_inv_x1 at tt: netlist" in capsys.readouterr().err
    assert not (tmp_path / "char" / "tt" / "rhbd_inv_x1.json").exists()


# ----------------------------------------------------------------------------
# Bench corners
# ----------------------------------------------------------------------------

def signoff_environment(tmp_path, **changes):
    models = tmp_path / "models.spice"
    models.write_text("* models and corner\n")
    environment = {"SIGNOFF_HEADER": str(models), "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss",
                   "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125"}
    environment.update(changes)
    return environment


@pytest.mark.parametrize("name", [None, "tt", "ss"])
def test_bench_corner_comes_from_the_limits_file_outside_signoff(name):
    corner, lines = spice.corner_from({}, name)
    expected = next(entry for entry in corners() if entry.name == (name or "tt"))
    assert corner == expected
    assert lines == spice.header(expected, f"models at {expected.name}")[1:]


def test_bench_corner_under_signoff_comes_from_its_environment(tmp_path):
    corner, lines = spice.corner_from(signoff_environment(tmp_path), None)
    assert corner == spice.Corner("ss", "ss", 1.08, 125.0)
    assert lines == ["* signoff models and corner", f'.include "{(tmp_path / "models.spice").resolve()}"']
    corner, _ = spice.corner_from(signoff_environment(tmp_path, SIGNOFF_CORNER=""), None)
    assert corner.name == "signoff"


def test_unknown_bench_corner_fails():
    listed = ", ".join(corner.name for corner in corners())
    with pytest.raises(RhbdError, match=rf"^corner nocorner is not in the locked limits file \(corners: {listed}\)$"):
        spice.corner_from({}, "nocorner")


def test_corner_option_under_signoff_fails(tmp_path):
    with pytest.raises(RhbdError, match="^--corner cannot be given under signoff, which sets the corner$"):
        spice.corner_from(signoff_environment(tmp_path), "tt")


def test_missing_signoff_header_fails(tmp_path):
    environment = signoff_environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice"))
    with pytest.raises(RhbdError, match=r"^signoff header .*/absent.spice not found$"):
        spice.corner_from(environment, None)


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", "1.08V"), ("SIGNOFF_VDD", ""), ("SIGNOFF_TEMP", "hot")])
def test_non_numeric_signoff_supply_or_temperature_fails(tmp_path, key, value):
    with pytest.raises(RhbdError, match=f"^{key} is '{value}', not a number$"):
        spice.corner_from(signoff_environment(tmp_path, **{key: value}), None)


def test_absent_signoff_supply_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_VDD"]
    with pytest.raises(RhbdError, match="^SIGNOFF_VDD is '', not a number$"):
        spice.corner_from(environment, None)


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", "nan"), ("SIGNOFF_VDD", "inf"), ("SIGNOFF_TEMP", "-inf")])
def test_non_finite_signoff_corner_fails(tmp_path, key, value):
    with pytest.raises(RhbdError, match=f"{key} is '{value}', not a number"):
        spice.corner_from(signoff_environment(tmp_path, **{key: value}), None)


# ----------------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------------

def arcs_of(text):
    return {(arc.input, arc.output): (arc.sense, list(arc.side_states)) for arc in boolean.parse(text).arcs()}


def test_nand2_arcs():
    assert arcs_of("Y = !(A & B)") == {("A", "Y"): ("negative_unate", [{"B": 1}]),
                                       ("B", "Y"): ("negative_unate", [{"A": 1}])}
    assert boolean.parse("Y = !(A & B)").output_function("Y") == "!(A&B)"


def test_aoi21_arcs():
    assert arcs_of("Y = !((A1 & A2) | B1)") == {
        ("A1", "Y"): ("negative_unate", [{"A2": 1, "B1": 0}]),
        ("A2", "Y"): ("negative_unate", [{"A1": 1, "B1": 0}]),
        ("B1", "Y"): ("negative_unate", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
    }
    assert boolean.parse("Y = !((A1 & A2) | B1)").output_function("Y") == "!((A1&A2)|B1)"


def test_three_input_arcs():
    assert arcs_of("Y = !(A & B & C)") == {("A", "Y"): ("negative_unate", [{"B": 1, "C": 1}]),
                                           ("B", "Y"): ("negative_unate", [{"A": 1, "C": 1}]),
                                           ("C", "Y"): ("negative_unate", [{"A": 1, "B": 1}])}
    assert arcs_of("Y = !(A | B | C)") == {("A", "Y"): ("negative_unate", [{"B": 0, "C": 0}]),
                                           ("B", "Y"): ("negative_unate", [{"A": 0, "C": 0}]),
                                           ("C", "Y"): ("negative_unate", [{"A": 0, "B": 0}])}
    assert boolean.parse("Y = !(A | B | C)").output_function("Y") == "!(A|B|C)"


def test_xor_arcs():
    assert arcs_of("X = A ^ B") == {("A", "X"): ("non_unate", [{"B": 0}, {"B": 1}]),
                                    ("B", "X"): ("non_unate", [{"A": 0}, {"A": 1}])}
    arc = boolean.parse("X = A ^ B").arcs()[0]
    assert [arc.input_edge(state, True) for state in (0, 1)] == [True, False]


def test_tie_functions():
    for text, value in (("L_HI = 1", "1"), ("L_LO = 0", "0")):
        function = boolean.parse(text)
        assert function.inputs == [] and function.arcs() == []
        assert function.output_function(next(iter(function.outputs))) == value


def test_and_binds_before_or():
    assert boolean.parse("Y = A | B & C").output_function("Y") == "A|(B&C)"


@pytest.mark.parametrize("text", ["Y = !(A & B", "Y = A & & B", "Y = A + B", "Y = A & B ^ C", "Y", "",
                                  "Y = A; Y = B", "Y = Y & A", "Y = A | !A"])
def test_garbled_function_fails(text):
    with pytest.raises(RhbdError, match="function"):
        boolean.parse(text)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_nand2_record_keeps_the_contract(tmp_path):
    recipe = tomllib.loads((CASES / "case_nand2" / "cell.toml").read_text())
    grid = Grid((0.0186, 0.0966), (0.001, 0.0234))
    record = run(tmp_path, CASES / "case_nand2" / "case_nand2.spice", recipe["cell"]["function"], grid)
    assert set(record) == RECORD_KEYS
    assert (record["generator"], record["corner"], record["vdd"]) == ("rhbd.characterise", "tt", TT.vdd)
    assert record["outputs"] == {"Y": {"function": "!(A&B)"}}
    assert set(record["inputs"]) == {"A", "B"}
    for pin in record["inputs"].values():
        assert set(pin) == {"rise_capacitance_pf", "fall_capacitance_pf"}
        assert 0.0005 < pin["rise_capacitance_pf"] < 0.01
    assert [entry["when"] for entry in record["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert all(entry["power_pw"] > 0 for entry in record["leakage"])
    for arc in record["arcs"]:
        assert set(arc) == ARC_KEYS
        assert arc["sense"] == "negative_unate" and arc["slowest"] == arc["side_states"][0]
        for name in ARC_KEYS - {"input", "output", "sense", "side_states", "slowest"}:
            assert len(arc[name]) == 2 and all(len(row) == 2 for row in arc[name])
        assert arc["cell_rise"][0][0] < arc["cell_rise"][0][1]
        assert arc["fall_transition"][0][0] < arc["fall_transition"][0][1]
