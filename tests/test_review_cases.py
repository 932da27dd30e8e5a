# ----------------------------------------------------------------------------
# test_review_cases.py  second plan review, DICE cases at tt
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("review")
    run = subprocess.run(["bash", str(CASES / "run_review_cases.sh"), str(folder)],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    found = {}
    deck = None
    for line in run.stdout.splitlines():
        if line.startswith("# "):
            deck = line[2:].strip()
            continue
        match = re.match(r"^(\w+) = (\S+)$", line)
        assert match, f"unparsed line from the review decks: {line}"
        found[(deck, match.group(1))] = float(match.group(2))
    return found


def test_neighbour_pair_upsets_where_one_node_does_not(results):
    deck = "review_case1_neighbour_pair"
    assert results[(deck, "upset_mn1_mn4_1000fc")] == 1
    assert results[(deck, "upset_mn1_only_1000fc")] == 0
    assert 1 < results[(deck, "qcrit_mn1_mn4_fc")] < 1000
    assert results[(deck, "qpass_mn1_mn4_fc")] < results[(deck, "qcrit_mn1_mn4_fc")]


@pytest.mark.parametrize("clock", ["clk_fall_100ps", "clk_fall_300ps"])
def test_shared_slave_driver_captures_a_master_strike(results, clock):
    deck = "review_case2_slave_capture"
    assert results[(deck, "q_wrong_clk_still")] == 0
    assert results[(deck, f"q_wrong_{clock}")] == 1


@pytest.mark.parametrize("clock", ["clk_still", "clk_fall_100ps", "clk_fall_300ps"])
def test_own_buffer_per_slave_node_holds(results, clock):
    assert results[("review_case2_fixed_buffers", f"q_wrong_{clock}")] == 0
