# ----------------------------------------------------------------------------
# test_handcheck.py  flip-flop CLK to Q hand check
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from rhbd import RhbdError, handcheck

HAND = Path(__file__).resolve().parent / "cases" / "hand"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


@pytest.fixture
def measured():
    return handcheck.measured_delays((HAND / "measured.log").read_text(), 1.2)


def build_folder(tmp_path, liberty):
    (tmp_path / "lib").mkdir()
    shutil.copy(HAND / liberty, tmp_path / "lib" / "rhbd_tt_1p20V_25C.lib")
    return tmp_path


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("liberty", [1.0499, 0.9501])
def test_value_just_inside_the_tolerance_passes(liberty):
    assert abs(handcheck.check("case", 1.0, liberty)) < 0.05


@pytest.mark.parametrize("liberty", [1.0501, 0.9499])
def test_value_just_past_the_tolerance_fails(liberty):
    with pytest.raises(RhbdError, match=r"case: Liberty .* \(tolerance 5%\)"):
        handcheck.check("case", 1.0, liberty)


@pytest.mark.parametrize("liberty", [2.0, 0.5])
def test_factor_of_two_fails(liberty):
    with pytest.raises(RhbdError, match="tolerance"):
        handcheck.check("case", 1.0, liberty)


@pytest.mark.parametrize("simulated, liberty", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_delay_that_is_not_positive_fails(simulated, liberty):
    with pytest.raises(RhbdError, match="is not a positive number"):
        handcheck.check("case", simulated, liberty)


def test_swapped_edges_fail_at_the_checked_point(measured):
    assert measured["rise"] == pytest.approx(1.145309)
    assert measured["fall"] == pytest.approx(1.005289)
    with pytest.raises(RhbdError, match="tolerance"):
        handcheck.check("rise against fall", measured["rise"], measured["fall"])
    with pytest.raises(RhbdError, match="tolerance"):
        handcheck.check("fall against rise", measured["fall"], measured["rise"])


def test_matching_edges_pass(measured):
    liberty = handcheck.liberty_delays(HAND / "flipflop.lib")
    for edge in handcheck.EDGES:
        assert abs(handcheck.check(edge, measured[edge], liberty[edge])) < 0.001


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_liberty_point_is_read():
    assert handcheck.liberty_delays(HAND / "flipflop.lib") == {"rise": 1.1453, "fall": 1.0053}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RhbdError, match="cannot read"):
        handcheck.liberty_delays(tmp_path / "absent.lib")


def test_liberty_without_the_cell_fails():
    with pytest.raises(RhbdError, match="rhbd_dffdice_x1 is not in the library"):
        handcheck.liberty_delays(HAND / "no_cell.lib")


def test_liberty_without_the_rising_edge_arc_fails():
    with pytest.raises(RhbdError, match="expected one rising_edge timing group, found 0"):
        handcheck.liberty_delays(HAND / "no_arc.lib")


def test_liberty_without_a_fall_table_fails(tmp_path):
    text = (HAND / "flipflop.lib").read_text().replace("cell_fall (", "fall_transition (")
    (tmp_path / "case.lib").write_text(text)
    with pytest.raises(RhbdError, match="expected one cell_fall table, found 0"):
        handcheck.liberty_delays(tmp_path / "case.lib")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_output_without_measurements_fails():
    with pytest.raises(RhbdError, match="no q_rise measurement printed"):
        handcheck.measured_delays((HAND / "garbled.log").read_text(), 1.2)


def test_failed_measurement_fails():
    with pytest.raises(RhbdError, match="measurement q_fall failed"):
        handcheck.measured_delays((HAND / "failed.log").read_text(), 1.2)


@pytest.mark.parametrize("name, value", [("q_before_rise", "1.100000e+00"), ("q_before_fall", "1.200000e-02"),
                                         ("q_end", "6.000000e-01")])
def test_q_off_its_rail_before_an_edge_fails(name, value):
    lines = [f"{name} = {value}" if line.startswith(name + " ") else line
             for line in (HAND / "measured.log").read_text().splitlines()]
    with pytest.raises(RhbdError, match=f"at {name}"):
        handcheck.measured_delays("\n".join(lines), 1.2)


def test_ngspice_error_fails():
    text = "Error: Could not find include file rhbd_dffdice_x1.spice\n" + (HAND / "measured.log").read_text()
    with pytest.raises(RhbdError, match="ngspice error"):
        handcheck.measured_delays(text, 1.2)


# ----------------------------------------------------------------------------
# Deck and command line
# ----------------------------------------------------------------------------

def test_deck_holds_corner_ramp_and_load(tmp_path):
    text = handcheck.deck(tmp_path / "cell.spice", CORNER)
    assert "mos_tt" in text and ".temp 25" in text and "vvdd vdd 0 1.2" in text
    assert "6n 0 6.161n 1.2" in text
    assert "xdut d clk q vdd vss rhbd_dffdice_x1" in text
    assert "cload q 0 0.3p" in text


def test_netlist_with_other_port_order_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt rhbd_dffdice_x1 CLK D Q VDD VSS\n.ends\n")
    with pytest.raises(RhbdError, match="expected D CLK Q VDD VSS"):
        handcheck.simulate(netlist, CORNER, tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt rhbd_inv_x1 A Y VDD VSS\n.ends\n")
    with pytest.raises(RhbdError, match="has no .subckt rhbd_dffdice_x1"):
        handcheck.netlist_ports(netlist)


def test_command_fails_cleanly_without_the_cell(tmp_path, capsys):
    assert handcheck.main(["--build", str(build_folder(tmp_path, "no_cell.lib"))]) == 1
    assert "rhbd_dffdice_x1 is not in the library" in capsys.readouterr().err


def test_command_fails_cleanly_without_the_netlist(tmp_path, capsys):
    assert handcheck.main(["--build", str(build_folder(tmp_path, "flipflop.lib"))]) == 1
    assert "rhbd_dffdice_x1.spice not found" in capsys.readouterr().err


def test_command_fails_cleanly_without_the_liberty(tmp_path, capsys):
    assert handcheck.main(["--build", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
