# ----------------------------------------------------------------------------
# compare.py  rhbd cells beside their kit matches
# ----------------------------------------------------------------------------
import argparse
import bisect
import math
import sys
import tomllib
from pathlib import Path

from rhbd import ROOT, RhbdError, kit_dir
from rhbd.liberty import corner_name, corners, parse

# the stated point of every delay, transition and energy figure
POINT = (0.0966, 0.0234)
# data and clock transition of every setup and hold figure
CONSTRAINT_POINT = (0.0966, 0.0966)
CONSTRAINTS = (("setup_rising", "setup"), ("hold_rising", "hold"))
# recovery and removal hold only the release edge's table
RELEASES = (("recovery_rising", "recovery"), ("removal_rising", "removal"))
ASYNCHRONOUS = {"clear": "fall", "preset": "rise"}
KIT_LIBERTY = Path("libs.ref/sg13g2_stdcell/lib")
PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}


def kit_liberty(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = int(round(corner["temp"]))
    degrees = f"m{-temp}" if temp < 0 else f"{temp}"
    return kit_dir() / KIT_LIBERTY / f"sg13g2_stdcell_{PROCESS[corner['process']]}_{volts}V_{degrees}C.lib"


def _numbers(text):
    return [float(value) for value in text.split(",")]


def lookup(group, where, point=POINT):
    """Bilinear value of a 2-D table at a point; a point outside the index is an error."""
    try:
        rows = _numbers(group.complex["index_1"][0][0])
        columns = _numbers(group.complex["index_2"][0][0])
        values = [_numbers(row) for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise RhbdError(f"{where}: table {group.kind} is garbled") from None
    if len(values) != len(rows) or any(len(row) != len(columns) for row in values):
        raise RhbdError(f"{where}: table {group.kind} does not match its indices")

    r0, r1, fr = _bracket(rows, point[0], where, group.kind)
    c0, c1, fc = _bracket(columns, point[1], where, group.kind)
    top = values[r0][c0] * (1 - fc) + values[r0][c1] * fc
    bottom = values[r1][c0] * (1 - fc) + values[r1][c1] * fc
    return top * (1 - fr) + bottom * fr


def _bracket(index, value, where, kind):
    if not index[0] <= value <= index[-1]:
        raise RhbdError(f"{where}: {value} lies outside the {kind} index")
    high = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
    low = high - 1
    return low, high, (value - index[low]) / (index[high] - index[low])


def lookup_line(group, where, value):
    """Linear value of a 1-D table at a point; a point outside the index is an error."""
    try:
        index = _numbers(group.complex["index_1"][0][0])
        values = _numbers(group.complex["values"][0][0])
    except (KeyError, IndexError, ValueError):
        raise RhbdError(f"{where}: table {group.kind} is garbled") from None
    if len(values) != len(index) or len(group.complex["values"][0]) != 1 or len(index) < 2:
        raise RhbdError(f"{where}: table {group.kind} does not match its index")
    low, high, share = _bracket(index, value, where, group.kind)
    return values[low] * (1 - share) + values[high] * share


def agree(name, ours, kit, tolerance):
    """Refuse a simulated figure more than tolerance (a share) away from the kit's."""
    for value in (ours, kit):
        if not isinstance(value, (int, float)) or not value > 0:
            raise RhbdError(f"{name}: {value!r} is not a positive figure")
    error = ours / kit - 1
    if abs(error) > tolerance:
        raise RhbdError(f"{name}: {ours:.4g} against the kit's {kit:.4g}, {error:+.1%} "
                        f"(tolerance {tolerance:.0%})")
    return error


def agree_signed(name, ours, kit, tolerance, floor):
    """Refuse a constraint, which may be negative, more than tolerance of the kit's size or floor (same unit) away."""
    for value in (ours, kit):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RhbdError(f"{name}: {value!r} is not a figure")
    allowed = max(tolerance * abs(kit), floor)
    if abs(ours - kit) > allowed:
        raise RhbdError(f"{name}: {ours:.4g} against the kit's {kit:.4g}, {ours - kit:+.4g} "
                        f"(allowed {allowed:.4g})")
    return ours - kit


def _single(parent, kind, where):
    found = parent.children(kind)
    if len(found) != 1:
        raise RhbdError(f"{where}: expected one {kind}, found {len(found)}")
    return found[0]


def figures(cell_group):
    """Figures of one Liberty cell, in display units, keyed by name."""
    cell = cell_group.args[0]
    result = {"Area (um2)": float(cell_group.attributes["area"])}
    if "cell_leakage_power" in cell_group.attributes:
        result["Leakage (pW)"] = float(cell_group.attributes["cell_leakage_power"])
    pins = {pin.args[0]: pin for pin in cell_group.children("pin")}
    inputs = sorted(name for name, pin in pins.items() if pin.attributes.get("direction") == "input")
    for name in inputs:
        result[f"{name} capacitance (fF)"] = float(pins[name].attributes["capacitance"]) * 1000
    for name in inputs:
        for timing_type, label, required in [(kind, label, True) for kind, label in CONSTRAINTS] + \
                [(kind, label, False) for kind, label in RELEASES]:
            groups = [timing for timing in pins[name].children("timing")
                      if timing.attributes.get("timing_type") == timing_type]
            if not groups:
                continue
            where = f"{cell} {label} of {name}"
            if len(groups) != 1:
                raise RhbdError(f"{where}: expected one {timing_type} group, found {len(groups)}")
            related = groups[0].attributes.get("related_pin")
            tables = [(group, edge) for group, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall"))
                      if required or groups[0].children(group)]
            if not tables:
                raise RhbdError(f"{where}: no rise_constraint or fall_constraint")
            for group, edge in tables:
                value = lookup(_single(groups[0], group, where), where, CONSTRAINT_POINT)
                result[f"{name} {label} to {related}, {name} {edge} (ps)"] = value * 1000
    outputs = sorted(name for name, pin in pins.items() if pin.attributes.get("direction") == "output")
    for output in outputs:
        timings = {timing.attributes.get("related_pin"): timing for timing in pins[output].children("timing")}
        powers = {power.attributes.get("related_pin"): power
                  for power in pins[output].children("internal_power")}
        if not inputs:
            continue
        first = inputs[0]
        where = f"{cell} arc {first} to {output}"
        if first not in timings or first not in powers:
            raise RhbdError(f"{where}: no timing or internal_power group")
        arc = timings[first]
        for group, label in (("cell_rise", "rise delay"), ("cell_fall", "fall delay"),
                             ("rise_transition", "rise transition"), ("fall_transition", "fall transition")):
            result[f"{first} to {output} {label} (ps)"] = lookup(_single(arc, group, where), where) * 1000
        energy = sum(lookup(_single(powers[first], group, where), where)
                     for group in ("rise_power", "fall_power"))
        result[f"{first} to {output} rise plus fall energy (fJ)"] = energy * 1000
        for timing in pins[output].children("timing"):
            edge = ASYNCHRONOUS.get(timing.attributes.get("timing_type"))
            if edge is None:
                continue
            related = timing.attributes.get("related_pin")
            where = f"{cell} arc {related} to {output}"
            for group, label in ((f"cell_{edge}", f"{edge} delay"), (f"{edge}_transition", f"{edge} transition")):
                result[f"{related} to {output} {label} (ps)"] = lookup(_single(timing, group, where), where) * 1000
    return result


def library_cells(path):
    return {cell.args[0]: cell for cell in parse(path).children("cell")}


def kit_matches(root=ROOT):
    """{cell: kit cell} of the library's cells whose recipes name a kit match.

    A cell folder that the sign-off configuration does not list yet is built nowhere, so it stays out."""
    path = Path(root) / "signoff" / "rhbd.toml"
    try:
        listed = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise RhbdError(f"the library's cells cannot be read from {path} ({error})") from None
    if not isinstance(listed, list) or not all(isinstance(cell, str) for cell in listed):
        raise RhbdError(f"the library's cells in {path} are not a list of names")
    matches = {}
    for recipe in sorted((Path(root) / "cells").glob("*/cell.toml")):
        if recipe.parent.name not in listed:
            continue
        with open(recipe, "rb") as handle:
            head = tomllib.load(handle).get("cell", {})
        if head.get("kit_match"):
            matches[recipe.parent.name] = head["kit_match"]
    return matches


def _format(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def table_lines(cell, kit, by_corner):
    names = list(next(iter(by_corner.values()))[0])
    lines = [f"{cell} beside {kit}.", "", f".. list-table:: {cell} and {kit}", "   :header-rows: 1", ""]
    header = ["Figure"]
    for corner in by_corner:
        header += [f"rhbd {corner}", f"kit {corner}", "ratio"]
    lines += [f"   * - {header[0]}"] + [f"     - {text}" for text in header[1:]]
    for name in names:
        row = [name]
        for corner, (ours, theirs) in by_corner.items():
            if name not in theirs:
                raise RhbdError(f"{cell}: the kit's {kit} at {corner} has no figure '{name}'")
            ratio = ours[name] / theirs[name] if theirs[name] else float("nan")
            row += [_format(ours[name]), _format(theirs[name]), f"{ratio:.2f}"]
        lines += [f"   * - {row[0]}"] + [f"     - {text}" for text in row[1:]]
    return lines + [""]


def write(out, lib_dir, root=ROOT):
    found = corners()
    ours = {corner["name"]: library_cells(Path(lib_dir) / f"{corner_name(corner)}.lib") for corner in found}
    kits = {corner["name"]: library_cells(kit_liberty(corner)) for corner in found}
    lines = [".. Written by rhbd.compare from lib/ and the kit's sg13g2_stdcell Liberty. Do not edit.", ""]
    for cell, kit in sorted(kit_matches(root).items()):
        by_corner = {}
        for corner in found:
            name = corner["name"]
            if cell not in ours[name]:
                raise RhbdError(f"{cell}: not in the {name} library")
            if kit not in kits[name]:
                raise RhbdError(f"{cell}: kit match {kit} is not in the kit's {name} Liberty")
            by_corner[name] = (figures(ours[name][cell]), figures(kits[name][kit]))
        lines += table_lines(cell, kit, by_corner)
    Path(out).write_text("\n".join(lines))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.compare")
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of the rhbd Liberty files")
    parser.add_argument("--out", default=str(ROOT / "doc" / "kit_comparison.rst"))
    args = parser.parse_args(argv)
    try:
        print(f"rhbd.compare: {write(args.out, args.lib)}")
    except RhbdError as error:
        print(f"rhbd.compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
