# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the unit tests
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from rhbd import ROOT

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def case_root(tmp_path):
    """A project root holding a copy of one test cell, to be edited by the test."""
    def make(name="case_inv", edit=None, source="case_inv"):
        folder = tmp_path / "cells" / name
        shutil.copytree(CASES / source, folder)
        for path in folder.iterdir():
            text = path.read_text().replace(source, name)
            if edit:
                text = edit(path.name, text)
            target = folder / path.name.replace(source, name)
            path.unlink()
            target.write_text(text)
        return tmp_path
    return make


@pytest.fixture
def rule_copy(tmp_path):
    """A copy of the rule table with one textual replacement."""
    def make(old, new):
        text = (ROOT / "rules" / "rhbd.toml").read_text()
        assert old in text, f"test set-up: '{old}' not in the rule table"
        path = tmp_path / "rhbd.toml"
        path.write_text(text.replace(old, new, 1))
        return path
    return make
