# ----------------------------------------------------------------------------
# test_faults.py  planted faults of the sign-off configuration
# ----------------------------------------------------------------------------
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from rhbd import ROOT, placement, rules as rule_table

CONFIG = ROOT / "signoff" / "rhbd.toml"
PAIR_FAULTS = {"tests/faults/pair_spacing.patch": "rhbd_dffdice_x1"}


def faults():
    return tomllib.loads(CONFIG.read_text())["fault"]


def patched(tmp_path, patch):
    """A copy of the cells folder with one fault patch applied, under tmp_path."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


def least_pair(root, cell):
    return placement.layout(cell, root)[3]["least_pair_um"]


# ----------------------------------------------------------------------------
# Every fault
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fault", faults(), ids=lambda fault: Path(fault["patch"]).stem)
def test_patch_says_it_is_a_deliberate_bug_and_applies(fault, tmp_path):
    text = (ROOT / fault["patch"]).read_text()
    assert text.startswith("Deliberate test bug")
    patched(tmp_path, fault["patch"])


def test_every_pair_spacing_fault_is_listed():
    listed = {fault["patch"] for fault in faults() if fault["fails"] == "spec:pair_spacing"}
    assert listed == set(PAIR_FAULTS)


# ----------------------------------------------------------------------------
# Pair spacing faults, on the placement alone
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("patch, cell", PAIR_FAULTS.items(), ids=lambda value: Path(value).stem)
def test_pair_spacing_fault_breaks_the_rule_that_the_cell_keeps(patch, cell, tmp_path):
    rule = rule_table.load().pair_spacing
    assert least_pair(ROOT, cell) >= rule
    assert least_pair(patched(tmp_path, patch), cell) < rule

