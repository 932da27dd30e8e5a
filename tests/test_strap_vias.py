# ----------------------------------------------------------------------------
# test_strap_vias.py  rail-to-strap via clearing before detailed routing
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from rhbd import ROOT

CASES    = Path(__file__).resolve().parent / "cases" / "strap_vias"
SCRIPT   = ROOT / "flow" / "platform" / "strap_vias.tcl"
FLOW     = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_TECH = FLOW / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"

TECH_LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
TECH_VIAS   = ["Via1_XX", "Via2_XX", "Via3_XX"]
STACK       = {"Metal1", "Metal2", "Metal3"}

# Metal2 and Metal3 spacing of the kit, and the half size of the stack's
# pads on both layers (union of the Via1_XX, Via2_XX and Via3_XX pads).
SPACING = 210
PAD_X   = 145
PAD_Y   = 105

# svcell placed at CELL_AT, 4 um by 3 um in every row orientation
CELL_AT   = (5000, 4000)
CELL_BOX  = (5000, 4000, 9000, 7000)
FAR_X     = 15000
VDD_RAIL  = ("VDD", 9000)
VDD_STACK = ("VDD", 16000, 9000)

# svcell shapes placed at CELL_AT as the DEF orientations place them: the
# short Metal2 OBS (0.4 0.3 0.6 0.7), the Metal3 pin (3.0 2.2 3.6 2.6) and
# the wide Metal2 OBS bar (0.2 2.4 1.8 2.8).
OBS = {
    "R0":   (5400, 4300, 5600, 4700),
    "MX":   (5400, 6300, 5600, 6700),
    "MY":   (8400, 4300, 8600, 4700),
    "R180": (8400, 6300, 8600, 6700),
}
PIN_R0 = (8000, 6200, 8600, 6600)
BAR_R0 = (5200, 6400, 6800, 6800)

# Metal2 spacing of the kit's table beside a shape wider than 0.39 um with
# more than 1 um of parallel run, and the Metal2 pad of the flow's stacks.
WIDE_SPACING = 240
FLOW_PAD     = (-580, -145, 580, 145)

ORDERS    = [(SPACING - 1, SPACING), (SPACING, SPACING - 1)]
ORDER_IDS = ["low_inside", "high_inside"]


# ----------------------------------------------------------------------------
# Running OpenROAD
# ----------------------------------------------------------------------------

def trimmed_tech():
    """The kit's tech LEF cut down to Metal1 to Metal4 and the stack vias."""
    assert KIT_TECH.is_file(), f"kit tech LEF missing: {KIT_TECH}"
    text = KIT_TECH.read_text()
    head = re.search(r"^VERSION.*?^MANUFACTURINGGRID[^\n]*\n", text, re.M | re.S)
    assert head, "kit tech LEF has no header up to MANUFACTURINGGRID"
    parts = [re.sub(r"^PROPERTYDEFINITIONS.*?^END PROPERTYDEFINITIONS\n", "",
                    head.group(0), flags=re.M | re.S)]
    for name in TECH_LAYERS:
        found = re.search(rf"^LAYER {name}\n.*?^END {name}\n", text, re.M | re.S)
        assert found, f"kit tech LEF has no layer {name}"
        parts.append(found.group(0))
    for name in TECH_VIAS:
        found = re.search(rf"^Via\s+{name}\s.*?^\s*END {name}\n", text, re.M | re.S | re.I)
        assert found, f"kit tech LEF has no via {name}"
        parts.append(found.group(0))
    parts.append("END LIBRARY\n")
    return "\n".join(parts)


def tcl_list(items):
    return " ".join("{" + " ".join(str(word) for word in item) + "}" for item in items)


def run_block(folder, rails, stacks, cells, nets=("VDD", "VSS"), kind="tech"):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    assert SCRIPT.is_file(), f"missing {SCRIPT}"
    tech = folder / "tech.lef"
    tech.write_text(trimmed_tech())
    driver = folder / "run.tcl"
    driver.write_text(
        f"read_lef {{{tech}}}\n"
        f"read_lef {{{CASES / 'svcell.lef'}}}\n"
        f"source {{{CASES / 'block.tcl'}}}\n"
        f"build_block {{{' '.join(nets)}}} {{{tcl_list(rails)}}} "
        f"{{{tcl_list(stacks)}}} {{{tcl_list(cells)}}} {kind}\n"
        f"source {{{SCRIPT}}}\n"
        "report_block\n")
    return subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(driver)],
                          cwd=folder, capture_output=True, text=True, timeout=60)


@dataclass
class Block:
    kept:    set
    names:   set
    pads:    dict
    cells:   dict
    summary: tuple


def result(run):
    """The block after strap_vias.tcl, from the lines of report_block."""
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    vias, names, pads, cells, spacing, summary = {}, set(), {}, {}, {}, None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["via"]:
            assert len(words) == 6, f"unparsed line: {line}"
            vias.setdefault((words[1], int(words[2]), int(words[3])), set()).add(words[4])
            names.add(words[5])
        elif words[:1] == ["pad"]:
            assert len(words) == 6, f"unparsed line: {line}"
            pads[words[1]] = tuple(int(word) for word in words[2:])
        elif words[:1] == ["cell"]:
            assert len(words) == 7, f"unparsed line: {line}"
            cells[words[1]] = (words[2], tuple(int(word) for word in words[3:]))
        elif words[:1] == ["spacing"]:
            spacing[words[1]] = int(words[2])
        elif line.startswith("strap_vias:"):
            match = re.fullmatch(r"strap_vias: (\d+) stacks and (\d+) vias removed", line)
            assert match, f"unparsed line: {line}"
            summary = (int(match.group(1)), int(match.group(2)))
    assert summary is not None, f"no summary line from strap_vias.tcl:\n{output}"
    assert spacing == {"Metal2": SPACING, "Metal3": SPACING}, spacing
    for place, bottoms in vias.items():
        assert bottoms == STACK, f"partial stack left at {place}: {sorted(bottoms)}"
    return Block(set(vias), names, pads, cells, summary)


def error_of(run):
    output = run.stdout + run.stderr
    assert run.returncode != 0, f"strap_vias.tcl did not stop:\n{output}"
    found = re.search(r"^Error: .*?(strap_vias: .*)$", output, re.M)
    assert found, f"no strap_vias error in the output:\n{output}"
    return found.group(1)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def around(shape, low, high):
    """Four VSS stacks at gap low left of and below the shape, high right of and above it."""
    x0, y0, x1, y1 = shape
    mid_x, mid_y = (x0 + x1) // 2, (y0 + y1) // 2
    below_y = y0 - low - PAD_Y
    above_y = y1 + high + PAD_Y
    near = {
        "left":  ("VSS", x0 - low - PAD_X, mid_y),
        "right": ("VSS", x1 + high + PAD_X, mid_y),
        "below": ("VSS", mid_x, below_y),
        "above": ("VSS", mid_x, above_y),
    }
    far = [("VSS", FAR_X, below_y), ("VSS", FAR_X, above_y), VDD_STACK]
    rails = [("VSS", mid_y), ("VSS", below_y), ("VSS", above_y), VDD_RAIL]
    return rails, near, far


def check_limit(folder, orient, shape, low, high, kind="tech"):
    rails, near, far = around(shape, low, high)
    run = run_block(folder, rails, list(near.values()) + far, [("u1", orient, *CELL_AT)],
                    kind=kind)
    block = result(run)

    prefix = "gen_" if kind == "generated" else ""
    assert block.names == {prefix + name for name in TECH_VIAS}
    assert block.cells == {"u1": (orient, CELL_BOX)}
    inside = ["left", "below"] if low < SPACING else ["right", "above"]
    for side, stack in near.items():
        assert (stack in block.kept) == (side not in inside), \
            f"{side} stack {stack}, kept {sorted(block.kept)}"
    assert set(far) <= block.kept
    assert block.summary == (2, 6)


# ----------------------------------------------------------------------------
# Spacing limit and orientation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", ORDERS, ids=ORDER_IDS)
@pytest.mark.parametrize("kind", ["tech", "generated"])
def test_stack_one_unit_inside_spacing_is_removed(tmp_path, kind, low, high):
    check_limit(tmp_path, "R0", OBS["R0"], low, high, kind)


@pytest.mark.parametrize("low, high", ORDERS, ids=ORDER_IDS)
@pytest.mark.parametrize("orient", ["MX", "MY", "R180"])
def test_flipped_cell_metal_is_found(tmp_path, orient, low, high):
    check_limit(tmp_path, orient, OBS[orient], low, high)


@pytest.mark.parametrize("low, high", ORDERS, ids=ORDER_IDS)
def test_metal3_pin_crowds_stack(tmp_path, low, high):
    x0, y0, x1, y1 = PIN_R0
    mid_y = (y0 + y1) // 2
    left  = ("VSS", x0 - low - PAD_X, mid_y)
    right = ("VSS", x1 + high + PAD_X, mid_y)
    run = run_block(tmp_path, [("VSS", mid_y), VDD_RAIL], [left, right, VDD_STACK],
                    [("u1", "R0", *CELL_AT)])
    block = result(run)

    assert block.kept == {right if low < SPACING else left, VDD_STACK}
    assert block.summary == (1, 3)


# ----------------------------------------------------------------------------
# Stops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["VSS", "VDD"])
def test_missing_supply_net_stops(tmp_path, missing):
    present = "VDD" if missing == "VSS" else "VSS"
    run = run_block(tmp_path, [(present, 9000)], [(present, 16000, 9000)],
                    [("u1", "R0", *CELL_AT)], nets=[present])
    assert error_of(run) == f"strap_vias: the block has no net {missing}"


def test_net_without_rail_stops(tmp_path):
    run = run_block(tmp_path, [VDD_RAIL], [VDD_STACK, ("VSS", FAR_X, 2000)],
                    [("u1", "R0", *CELL_AT)])
    assert error_of(run) == "strap_vias: VSS has no Metal1 rail"


@pytest.mark.parametrize("gap", [SPACING - 1, SPACING])
def test_rail_left_without_stack_stops(tmp_path, gap):
    x0, y0, x1, y1 = OBS["R0"]
    below_y = y0 - gap - PAD_Y
    rails = [("VSS", 2000), ("VSS", below_y), VDD_RAIL]
    stacks = [("VSS", FAR_X, 2000), ("VSS", (x0 + x1) // 2, below_y), VDD_STACK]
    run = run_block(tmp_path, rails, stacks, [("u1", "R0", *CELL_AT)])
    if gap == SPACING:
        block = result(run)
        assert block.kept == set(stacks) and block.summary == (0, 0)
        return

    message = error_of(run)
    found = re.fullmatch(r"strap_vias: (\w+) rail at y (\S+) reaches no strap", message)
    assert found, message
    assert found.group(1) == "VSS"
    assert (below_y - 150) / 1000 <= float(found.group(2)) <= (below_y + 150) / 1000


@pytest.mark.parametrize("orient", ["R90", "R270", "MXR90", "MYR90"])
def test_turned_cell_stops(tmp_path, orient):
    run = run_block(tmp_path, [("VSS", 2000), VDD_RAIL], [("VSS", FAR_X, 2000), VDD_STACK],
                    [("u1", orient, *CELL_AT)])
    assert error_of(run) == f"strap_vias: u1 is placed in {orient}"


# The kit's spacing table asks 0.24 um of Metal2 beside a shape 0.39 um or
# wider once the parallel run is longer than 1 um. The flow's Metal2 pads
# are 1.16 um long, so a wide cell shape along one of them needs 0.24 um.
WIDE_MISS = pytest.mark.xfail(
    strict=True,
    reason="strap_vias.tcl uses the least Metal2 spacing (0.21 um) and keeps a stack "
           "0.239 um from a 0.4 um wide cell bar, under the 0.24 um of the spacing table")


@pytest.mark.parametrize("gap", [pytest.param(WIDE_SPACING - 1, marks=WIDE_MISS), WIDE_SPACING])
def test_stack_beside_wide_cell_metal(tmp_path, gap):
    x0, y0, x1, y1 = BAR_R0
    stack_y = y0 - gap - FLOW_PAD[3]
    stack = ("VSS", (x0 + x1) // 2, stack_y)
    far = ("VSS", FAR_X, stack_y)
    run = run_block(tmp_path, [("VSS", stack_y), VDD_RAIL], [stack, far, VDD_STACK],
                    [("u1", "R0", *CELL_AT)], kind="flow")
    block = result(run)

    assert set(block.pads.values()) == {FLOW_PAD}
    assert (stack in block.kept) == (gap >= WIDE_SPACING)
    assert {far, VDD_STACK} <= block.kept
