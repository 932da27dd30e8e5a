# ----------------------------------------------------------------------------
# placement.py  placement and drain spacing tables of the sensitive cells
# ----------------------------------------------------------------------------
# Writes doc/placement_CELL.rst from the recipe and the generator's placement,
# the same one that `python -m rhbd.layout` draws, so the table needs no
# routed layout. `make placement` runs it; a unit test keeps the committed
# file equal to what it writes.
import argparse
import sys
from pathlib import Path

from rhbd import ROOT, RhbdError, netlist, recipe as recipes, rules as rule_table
from rhbd.layout import pairs, place

COMPARISON = "placement_comparison.rst"
COMPARISON_HEAD = """.. ----------------------------------------------------------------------------
.. placement_comparison.rst  written by `make placement` (rhbd/placement.py)
.. ----------------------------------------------------------------------------
.. Do not edit: the recipes of {cells} are the source.
"""

HEAD = """.. ----------------------------------------------------------------------------
.. placement_{cell}.rst  written by `make placement` (rhbd/placement.py)
.. ----------------------------------------------------------------------------
.. Do not edit: the recipe in cells/{cell}/cell.toml is the source.
"""


def _node(device, sensitive):
    """The sensitive node a device drives through its drain or source, else '-'."""
    nodes = [net for net in (device.drain, device.source) if net in sensitive]
    return " ".join(nodes) if nodes else "-"


def _um(value):
    return f"{value / 1000:.2f}"


def columns(placement, subckt, sensitive):
    """One row per column of islands, NMOS and PMOS islands matched by overlap in x."""
    devices = {device.name: device for device in subckt.devices}
    rows = {"nmos": [], "pmos": []}
    for island in placement.islands:
        names = [finger.device for finger in island.fingers]
        nodes = sorted({_node(devices[name], sensitive) for name in names})
        rows[island.kind].append((island.x0, island.x1, " ".join(names), " ".join(nodes)))
    table = []
    pmos = list(rows["pmos"])
    for x0, x1, names, nodes in rows["nmos"]:
        match = [entry for entry in pmos if entry[0] < x1 and x0 < entry[1]]
        if len(match) == 1:
            pmos.remove(match[0])
            table.append((x0, x1, names, nodes, match[0]))
        else:
            table.append((x0, x1, names, nodes, None))
    for entry in pmos:
        table.append((entry[0], entry[1], "", "", entry))
    table.sort(key=lambda row: row[0] if row[4] is None else min(row[0], row[4][0]))
    return table


def render(cell, placement, subckt, spacing, sensitive, held=True):
    lines = [HEAD.format(cell=cell)]
    lines += [f".. list-table:: {cell} placement, {placement.width / 1000:.2f} um wide "
              "(x of the Activ island in um)",
              "   :header-rows: 1", "",
              "   * - Column", "     - NMOS x", "     - NMOS device", "     - NMOS node",
              "     - PMOS x", "     - PMOS device", "     - PMOS node"]
    for index, (x0, x1, names, nodes, match) in enumerate(columns(placement, subckt, sensitive), 1):
        if names:
            left = [f"{_um(x0)} to {_um(x1)}", names, nodes]
        else:
            left = ["", "", ""]
        right = [f"{_um(match[0])} to {_um(match[1])}", match[2], match[3]] if match else ["", "", ""]
        cells = [str(index)] + left + right
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {value}" if value else "     -" for value in cells[1:]]
    rule = (f"at least {spacing['rule_um']:.2f} um by the specification" if held else
            f"not held to the {spacing['rule_um']:.2f} um rule")
    lines += ["", f".. list-table:: {cell} drain spacing of each sensitive pair (um, {rule})",
              "   :header-rows: 1", "",
              "   * - Pair", "     - NMOS drains", "     - PMOS drains", "     - Least"]
    for entry in spacing["pairs"]:
        values = [f"{entry[key]:.2f}" if entry[key] is not None else "-"
                  for key in ("nmos_um", "pmos_um", "least_um")]
        lines.append(f"   * - {entry['pair'][0]} / {entry['pair'][1]}")
        lines += [f"     - {value}" for value in values]
    lines += ["", f".. list-table:: {cell} NMOS drain of node i to PMOS drain of node i-1 (um)",
              "   :header-rows: 1", "",
              "   * - NMOS drain", "     - PMOS drain", "     - Spacing", "     - Same column"]
    for entry in spacing["neighbours"]:
        lines.append(f"   * - {entry['nmos']}")
        lines += [f"     - {entry['pmos']}", f"     - {entry['um']:.2f}",
                  f"     - {'yes' if entry['same_column'] else 'no'}"]
    return "\n".join(lines) + "\n"


def layout(cell, root=ROOT, rules=None):
    """Placement, netlist, recipe, pair spacing and rule flag of one DICE cell, from its recipe."""
    root = Path(root)
    rules = rules or rule_table.load()
    folder = root / "cells" / cell
    subckt = netlist.read(folder / f"{cell}.spice", cell)
    recipe = recipes.read(folder / "cell.toml", cell, subckt)
    if not recipe.sensitive_latches:
        raise RhbdError(f"{cell}: the recipe names no sensitive latches")
    placement = place.place(rules, subckt, recipe)
    spacing = pairs.spacing(placement, recipe, rules.pair_spacing)
    held = cell in rules["topology"]["separation_cells"]
    return placement, subckt, recipe, spacing, held


def table(cell, root=ROOT, rules=None):
    placement, subckt, recipe, spacing, held = layout(cell, root, rules)
    sensitive = {node for latch in recipe.sensitive_latches for node in latch}
    return render(cell, placement, subckt, spacing, sensitive, held)


def comparison(cells, root=ROOT, rules=None):
    """The pair and neighbour spacings of several cells side by side."""
    found = [(cell, *layout(cell, root, rules)) for cell in cells]
    keys = [tuple(entry["pair"]) for entry in found[0][4]["pairs"]]
    neighbours = [(entry["nmos"], entry["pmos"]) for entry in found[0][4]["neighbours"]]
    for cell, _, _, _, spacing, _ in found[1:]:
        if [tuple(entry["pair"]) for entry in spacing["pairs"]] != keys or \
                [(entry["nmos"], entry["pmos"]) for entry in spacing["neighbours"]] != neighbours:
            raise RhbdError(f"{cell}: its sensitive pairs or latches differ from those of {found[0][0]}")
    head = [COMPARISON_HEAD.format(cells=", ".join(cells))]

    def block(title, first, rows):
        lines = ["", f".. list-table:: {title}", "   :header-rows: 1", "", f"   * - {first}"]
        lines += [f"     - {cell}" for cell, *_ in found]
        for name, values in rows:
            lines.append(f"   * - {name}")
            lines += [f"     - {value}" for value in values]
        return lines

    widths = [("Width (um)", [_um(placement.width) for _, placement, *_ in found]),
              ("Held to the pair rule", ["yes" if held else "no" for *_, held in found])]
    same = [(f"{a} / {b}", [f"{spacing['pairs'][index]['least_um']:.2f}" for *_, spacing, _ in found])
            for index, (a, b) in enumerate(keys)]
    across = [(f"{nmos} NMOS / {pmos} PMOS", [f"{spacing['neighbours'][index]['um']:.2f}" for *_, spacing, _ in found])
              for index, (nmos, pmos) in enumerate(neighbours)]
    lines = head[0].splitlines()
    lines += block("Cells", "Item", widths)
    lines += block("Least same-type drain spacing of each sensitive pair (um)", "Pair", same)
    lines += block("NMOS drain of node i to PMOS drain of node i-1 (um)", "Drains", across)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.placement")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for placement_CELL.rst")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            path = Path(args.out) / f"placement_{cell}.rst"
            path.write_text(table(cell))
            print(f"{cell}: {path}")
        if len(args.cells) > 1:
            path = Path(args.out) / COMPARISON
            path.write_text(comparison(args.cells))
            print(f"comparison: {path}")
    except RhbdError as error:
        print(f"rhbd.placement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
