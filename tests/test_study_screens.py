# ----------------------------------------------------------------------------
# test_study_screens.py  screen tables shared by signoff and study-check
# ----------------------------------------------------------------------------
import re
import shlex
import tomllib

import pytest

from rhbd import ROOT, seu

CONFIG   = ROOT / "signoff" / "rhbd.toml"
MAKEFILE = ROOT / "Makefile"


def screened(command):
    """(cells, netlists) of one rhbd.seu command line, read by the screen's own parser."""
    words = shlex.split(command)
    if "rhbd.seu" not in words:
        raise ValueError(f"not a screen command: {command}")
    args = seu.arguments().parse_args(words[words.index("rhbd.seu") + 1:])
    return args.cells, args.netlist


def make_value(name, text=None):
    found = re.findall(rf"^{name}\s*:=\s*(.*)$", text or MAKEFILE.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"Makefile sets {name} {len(found)} times")
    return found[0]


def study_command(text=None):
    return f"python -m rhbd.seu {make_value('DICE_CELLS', text)} {make_value('SEU_NETLISTS', text)}"


def bench_command():
    (bench,) = [bench for bench in tomllib.loads(CONFIG.read_text())["bench"] if bench["name"] == "seu"]
    return bench["command"]


# ----------------------------------------------------------------------------
# The project
# ----------------------------------------------------------------------------

def test_signoff_screens_what_study_check_would():
    assert screened(bench_command()) == screened(study_command())


def test_study_check_takes_the_tables_and_study_screens_anew():
    text = MAKEFILE.read_text()
    rule = re.search(r"^study-check:(.*)$", text, re.MULTILINE).group(1).split()
    assert "$(SCREENS)" in rule
    recipe = text.split("\nstudy:", 1)[1].split("\n\n", 1)[0]
    assert "-m rhbd.seu $(DICE_CELLS) $(SEU_NETLISTS)" in recipe


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_reader_takes_cells_and_netlists_in_order():
    command = ("build/venv/bin/python -m rhbd.seu a_x1 b_x1 c_x1 --netlist n/b.spice --corner tt "
               "--netlist n/c.spice")
    assert screened(command) == (["a_x1", "b_x1", "c_x1"], ["n/b.spice", "n/c.spice"])


@pytest.mark.parametrize("bench, study", [
    ("python -m rhbd.seu a_x1 b_x1 --netlist n/b.spice", "python -m rhbd.seu a_x1 --netlist n/b.spice"),
    ("python -m rhbd.seu a_x1 b_x1 --netlist n/b.spice", "python -m rhbd.seu b_x1 a_x1 --netlist n/b.spice"),
    ("python -m rhbd.seu a_x1 b_x1 --netlist n/b.spice", "python -m rhbd.seu a_x1 b_x1 --netlist n/c.spice"),
])
def test_a_cell_or_netlist_that_differs_is_caught(bench, study):
    assert screened(bench) != screened(study)


def test_garbled_command_or_makefile_fails():
    with pytest.raises(ValueError):
        screened("python -m rhbd.spacing a_x1")
    with pytest.raises(ValueError):
        make_value("SEU_NETLISTS", "DICE_CELLS := a_x1\n")
    with pytest.raises(ValueError):
        make_value("DICE_CELLS", "DICE_CELLS := a_x1\nDICE_CELLS := b_x1\n")
