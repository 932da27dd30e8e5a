# ----------------------------------------------------------------------------
# test_kit_delay.py  one kit delay simulated again against its Liberty
# ----------------------------------------------------------------------------
import json
import subprocess
from pathlib import Path

import pytest

from rhbd import ROOT, RhbdError, compare
from rhbd.characterise import Cell, Grid, characterise, corners
from rhbd.liberty import corners as limit_corners

# At the fastest input and the largest load the kit's rise and fall delays of
# sg13g2_inv_1 differ by 24 %, so a swapped edge misses a 10 % tolerance.
KIT_CELL = "sg13g2_inv_1"
POINT = (0.0186, 0.3)
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    run = subprocess.run(["signoff", "extract", "signoff/rhbd.toml", KIT_CELL], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    build = tmp_path_factory.mktemp("kit")
    tt = [corner for corner in corners() if corner.name == "tt"]
    cell = Cell(KIT_CELL, ROOT / "build" / "extracted" / f"{KIT_CELL}.spice", "Y = !A")
    characterise([cell], tt, build, grid=Grid((POINT[0],), (POINT[1],)))
    arc = json.loads((build / "char" / "tt" / f"{KIT_CELL}.json").read_text())["arcs"][0]
    return {"cell_rise": arc["cell_rise"][0][0], "cell_fall": arc["cell_fall"][0][0]}


@pytest.fixture(scope="module")
def kit_tables():
    corner = next(corner for corner in limit_corners() if corner["name"] == "tt")
    cell = compare.library_cells(compare.kit_liberty(corner))[KIT_CELL]
    timing = next(pin for pin in cell.children("pin") if pin.args[0] == "Y").children("timing")[0]
    return {group: compare.lookup(timing.children(group)[0], KIT_CELL, POINT)
            for group in ("cell_rise", "cell_fall")}


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_kit_delay_agrees_with_its_liberty(simulated, kit_tables, edge):
    compare.agree(f"{KIT_CELL} {edge}", simulated[edge], kit_tables[edge], TOLERANCE)


def test_swapped_edge_would_be_caught(simulated, kit_tables):
    with pytest.raises(RhbdError):
        compare.agree("swapped", simulated["cell_rise"], kit_tables["cell_fall"], TOLERANCE)
    with pytest.raises(RhbdError):
        compare.agree("swapped", simulated["cell_fall"], kit_tables["cell_rise"], TOLERANCE)


def test_just_inside_tolerance_passes():
    assert compare.agree("case", 1.0999, 1.0, TOLERANCE) == pytest.approx(0.0999)
    assert compare.agree("case", 0.9001, 1.0, TOLERANCE) == pytest.approx(-0.0999)


@pytest.mark.parametrize("ours", [1.1001, 0.8999, 2.0, 0.5])
def test_just_past_tolerance_and_factor_two_fail(ours):
    with pytest.raises(RhbdError, match="tolerance 10%"):
        compare.agree("case", ours, 1.0, TOLERANCE)


@pytest.mark.parametrize("ours, kit", [(0.0, 1.0), (1.0, float("nan")), (None, 1.0)])
def test_missing_figure_fails(ours, kit):
    with pytest.raises(RhbdError, match="is not a positive figure"):
        compare.agree("case", ours, kit, TOLERANCE)
