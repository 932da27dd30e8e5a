# ----------------------------------------------------------------------------
# test_antennacheck.py  antenna check of the routed block
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, antennacheck

CASE = ROOT / "tests" / "cases" / "antenna"


def read(name):
    return (CASE / name).read_text()


def test_passing_log():
    assert antennacheck.judge(read("pass.out"), "", "pass.out") == {"net": 0, "pin": 0}


def test_failing_log_names_the_nets():
    with pytest.raises(RhbdError, match=r"1 net and 1 pin violations: clock"):
        antennacheck.judge(read("fail.out"), read("fail.rpt"), "fail.out")


@pytest.mark.parametrize("net, pin", [(1, 0), (0, 1)])
def test_one_violation_of_either_kind_fails(net, pin):
    text = f"[INFO ANT-0002] Found {net} net violations.\n[INFO ANT-0001] Found {pin} pin violations.\n"
    with pytest.raises(RhbdError, match=f"{net} net and {pin} pin violations"):
        antennacheck.judge(text, "", "case")


def test_log_without_a_result_line_fails():
    with pytest.raises(RhbdError, match="no result line of check_antennas for pin violations"):
        antennacheck.judge(read("no_pin_line.out"), "", "no_pin_line.out")


def test_empty_log_fails():
    with pytest.raises(RhbdError, match="for net or pin violations"):
        antennacheck.judge("", "", "empty")


@pytest.mark.parametrize("line, message", [
    ("[INFO ANT-0002] Found some net violations.", "cannot read the line"),
    ("[INFO ANT-0001] Found 0 net violations.", "does not count net violations"),
    ("[INFO ANT-0002] Found 0 net violations.", "counted twice"),
    ("[ERROR ORD-0005] Database file build/block/6_final.odb is not readable.", "ORD-0005"),
])
def test_garbled_log_fails(line, message):
    text = read("pass.out") + line + "\n"
    with pytest.raises(RhbdError, match=message):
        antennacheck.judge(text, "", "garbled")


def test_missing_database_fails(tmp_path, capsys):
    assert antennacheck.main(["--odb", str(tmp_path / "6_final.odb"), "--out", str(tmp_path)]) == 1
    assert "6_final.odb not found" in capsys.readouterr().err


def test_unreadable_database_fails(tmp_path, capsys, monkeypatch):
    # Relative paths, as the Makefile gives them, reach OpenROAD, which then
    # fails on the database rather than on its own script.
    monkeypatch.chdir(tmp_path)
    Path("6_final.odb").write_text("deliberate test fault: not a database\n")
    assert antennacheck.main(["--odb", "6_final.odb", "--out", "out"]) == 1
    assert "not an OpenDB Database" in (tmp_path / "out" / "antennas.log").read_text()
    assert capsys.readouterr().err
