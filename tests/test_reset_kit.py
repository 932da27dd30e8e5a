# ----------------------------------------------------------------------------
# test_reset_kit.py  the kit's reset flip-flop simulated again against its Liberty
# ----------------------------------------------------------------------------
import subprocess

import pytest

from rhbd import ROOT, RhbdError, compare
from rhbd.characterise import Cell, Grid, cells, corners, sequential
from rhbd.liberty import corners as limit_corners

# sg13g2_dfrbp_1 at the fastest transitions and the least load, where
# constraints are characterised. Q_N is loaded and left out.
KIT_CELL = "sg13g2_dfrbp_1"
POINT = (0.0186, 0.001)
JOBS = ("clear-fall", "release-recovery", "release-removal", "constraint-setup-rise")

# The clear delay lies within 1 % of the kit's, and the kit's CLK to Q fall
# there is 29 % shorter, so 10 % catches a swapped arc and a factor of 2.
DELAY_TOLERANCE = 0.10

# The kit's setup and recovery both lie about 50 ps below ours, because its
# constraints end at another criterion than our 10 % push-out. Recovery is
# therefore compared by its excess over the setup of D rising, which the
# criterion moves alike, and removal directly.
OFFSET_NS = 0.010
REMOVAL_SHARE = 0.25


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    run = subprocess.run(["signoff", "extract", "signoff/rhbd.toml", KIT_CELL], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    tt = next(corner for corner in corners() if corner.name == "tt")
    cell = Cell(KIT_CELL, ROOT / "build" / "extracted" / f"{KIT_CELL}.spice", "", "CLK", "D", "!RESET_B", "Q")
    item = sequential.plan(cell, tt, tmp_path_factory.mktemp("kit"), Grid((POINT[0],), (POINT[1],)),
                           sequential.Timing(constraints=(POINT[0],)))
    item.jobs = [job for job in item.jobs if job.stem in JOBS]
    assert len(item.jobs) == len(JOBS)
    found = {job.stem: value for (_, job), value in cells.execute([item]).items()}
    clear = found["clear-fall"]
    return {"clear": clear["cell_fall"][0][0], "centre": [entry["delay_ns"] for entry in clear["centre_delays_ns"]],
            "recovery": found["release-recovery"][0][0], "removal": found["release-removal"][0][0],
            "setup": found["constraint-setup-rise"][0][0]}


@pytest.fixture(scope="module")
def kit():
    corner = next(corner for corner in limit_corners() if corner["name"] == "tt")
    cell = compare.library_cells(compare.kit_liberty(corner))[KIT_CELL]
    pins = {pin.args[0]: pin for pin in cell.children("pin")}
    arcs = {timing.attributes["timing_type"]: timing for timing in pins["Q"].children("timing")}
    limits = {timing.attributes["timing_type"]: timing for name in ("D", "RESET_B")
              for timing in pins[name].children("timing")}
    near = (POINT[0], POINT[0])
    return {"clear": compare.lookup(arcs["clear"].children("cell_fall")[0], KIT_CELL, POINT),
            "clock_fall": compare.lookup(arcs["rising_edge"].children("cell_fall")[0], KIT_CELL, POINT),
            "recovery": compare.lookup(limits["recovery_rising"].children("rise_constraint")[0], KIT_CELL, near),
            "removal": compare.lookup(limits["removal_rising"].children("rise_constraint")[0], KIT_CELL, near),
            "setup": compare.lookup(limits["setup_rising"].children("rise_constraint")[0], KIT_CELL, near)}


def test_clear_delay_agrees_with_the_kit(simulated, kit):
    compare.agree(f"{KIT_CELL} RESET_B to Q", simulated["clear"], kit["clear"], DELAY_TOLERANCE)
    assert simulated["clear"] == max(simulated["centre"])


def test_swapped_or_scaled_clear_delay_would_be_caught(simulated, kit):
    for ours, theirs in ((simulated["clear"], kit["clock_fall"]), (2 * simulated["clear"], kit["clear"]),
                         (simulated["clear"] / 2, kit["clear"])):
        with pytest.raises(RhbdError):
            compare.agree("case", ours, theirs, DELAY_TOLERANCE)


def test_removal_agrees_with_the_kit(simulated, kit):
    compare.agree_signed(f"{KIT_CELL} removal", simulated["removal"], kit["removal"], REMOVAL_SHARE, OFFSET_NS)


def test_recovery_beyond_setup_agrees_with_the_kit(simulated, kit):
    compare.agree_signed(f"{KIT_CELL} recovery less setup", simulated["recovery"] - simulated["setup"],
                         kit["recovery"] - kit["setup"], 0, OFFSET_NS)


def test_swapped_or_scaled_release_would_be_caught(simulated, kit):
    for removal in (2 * simulated["removal"], simulated["removal"] / 2, simulated["recovery"]):
        with pytest.raises(RhbdError):
            compare.agree_signed("case", removal, kit["removal"], REMOVAL_SHARE, OFFSET_NS)
    for recovery in (2 * simulated["recovery"], simulated["recovery"] / 2, simulated["removal"]):
        with pytest.raises(RhbdError):
            compare.agree_signed("case", recovery - simulated["setup"], kit["recovery"] - kit["setup"], 0, OFFSET_NS)
