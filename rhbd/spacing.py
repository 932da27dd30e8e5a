# ----------------------------------------------------------------------------
# spacing.py  drain spacing of sensitive nodes from the GDS
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from rhbd import ROOT, RhbdError, rules as rule_table
from rhbd.layers import LAYERS

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
FIELDS = ("cell", "kind", "first", "second", "first_type", "second_type", "um", "rule_um", "meets")


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class _Devices(db.NetlistSpiceReaderDelegate):
    """Reads the kit's transistors, which the schematics call as subcircuits, as MOS4 devices."""

    def wants_subcircuit(self, name):
        return name.lower() in MODELS

    def element(self, circuit, element, name, model, value, nets, parameters):
        kind = MODELS.get(model.lower())
        if element != "X" or kind is None:
            return super().element(circuit, element, name, model, value, nets, parameters)
        if len(nets) != 4:
            self.error(f"transistor {name} has {len(nets)} terminals, not 4")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.lower())
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model.lower()
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        for key in ("W", "L"):
            if key not in parameters:
                self.error(f"transistor {name} has no {key.lower()}")
            device.set_parameter(key, parameters[key] * 1e6)
        return True


def schematic(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RhbdError(f"{cell}: schematic {path} not found")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_Devices()))
    except RuntimeError as error:
        raise RhbdError(f"{cell}: schematic {path} cannot be read ({str(error).splitlines()[0]})") from None
    if netlist.circuit_by_name(cell) is None:
        raise RhbdError(f"{cell}: schematic {path} has no subcircuit {cell}")
    return netlist


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def extract(path, cell):
    """The extraction and the diffusion regions of each net, by type: (LayoutToNetlist, {net: {type: Region}}).

    The netlist belongs to the LayoutToNetlist object, which must live as long as it is used."""
    path = Path(path)
    if not path.is_file():
        raise RhbdError(f"{cell}: layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RhbdError(f"{cell}: layout {path} cannot be read ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise RhbdError(f"{cell}: layout {path} has no cell {cell}")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
             for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD")}
    label = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.label"]), "Metal1.label")
    activ, poly, well, implant = drawn["Activ"], drawn["GatPoly"], drawn["NWell"], drawn["pSD"]

    # Device and tie diffusion by well and implant, as the row template draws them
    gate = activ & poly
    diffusion = activ - poly
    regions = {
        "ngate": gate - well, "pgate": gate & well,
        "nsd": (diffusion - well) - implant, "psd": (diffusion & well) & implant,
        "ptie": (diffusion - well) & implant, "ntie": (diffusion & well) - implant,
        "substrate": db.Region(top.bbox().enlarged(1000, 1000)) - well,
    }
    for name, region in regions.items():
        l2n.register(region, name)

    for kind, prefix, bulk in (("sg13_lv_nmos", "n", regions["substrate"]), ("sg13_lv_pmos", "p", well)):
        extractor = db.DeviceExtractorMOS4Transistor(kind)
        l2n.extract_devices(extractor, {"SD": regions[f"{prefix}sd"], "G": regions[f"{prefix}gate"],
                                        "P": poly, "W": bulk})

    conductors = [regions[name] for name in ("nsd", "psd", "ptie", "ntie", "substrate")]
    conductors += [poly, well] + [drawn[name] for name in ("Cont", "Metal1", "Via1", "Metal2")]
    for layer in conductors:
        l2n.connect(layer)
    for lower, upper in ((regions["nsd"], drawn["Cont"]), (regions["psd"], drawn["Cont"]),
                         (regions["ptie"], drawn["Cont"]), (regions["ntie"], drawn["Cont"]),
                         (poly, drawn["Cont"]), (drawn["Cont"], drawn["Metal1"]),
                         (drawn["Metal1"], drawn["Via1"]), (drawn["Via1"], drawn["Metal2"]),
                         (drawn["Metal1"], label), (regions["substrate"], regions["ptie"]),
                         (well, regions["ntie"])):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.make_top_level_pins()
    netlist.purge()
    circuit = netlist.circuit_by_name(cell)
    found = {}
    for net in circuit.each_net():
        entry = {}
        for kind, name in (("nmos", "nsd"), ("pmos", "psd")):
            shapes = l2n.shapes_of_net(net, regions[name], True)
            if not shapes.is_empty():
                entry[kind] = shapes.merged()
        if entry:
            found[net.expanded_name()] = entry
    return l2n, found


def node_map(layout, reference, cell, nodes):
    """{schematic node: layout net name} of the listed nodes, by klayout.db's netlist comparer."""
    # The SPICE reader folds names to upper case, so both sides compare without case
    for netlist in (layout, reference):
        netlist.case_sensitive = False
    comparer = db.NetlistComparer()
    cross = db.NetlistCrossReference()
    matched = comparer.compare(layout, reference, cross)
    pairs = {}
    for circuits in cross.each_circuit_pair():
        if circuits.second() is None or circuits.second().name.lower() != cell.lower():
            continue
        for nets in cross.each_net_pair(circuits):
            if nets.first() is not None and nets.second() is not None:
                pairs[nets.second().expanded_name().lower()] = nets.first().expanded_name()
    missing = [node for node in nodes if node.lower() not in pairs]
    if not matched or missing:
        named = f" (no layout net for {', '.join(missing)})" if missing else ""
        raise RhbdError(f"{cell}: the layout does not match its schematic{named}, so its nodes cannot be mapped")
    return {node: pairs[node.lower()] for node in nodes}


# ----------------------------------------------------------------------------
# Distances
# ----------------------------------------------------------------------------

def boxes(region):
    """The rectangles of a Manhattan region, in dbu."""
    found = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise RhbdError("a drain region is not Manhattan")
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return found


def least(first, second):
    """Least edge-to-edge distance in dbu between two lists of rectangles."""
    if not first or not second:
        raise RhbdError("a node has no drain Activ of the type asked for")
    best = math.inf
    for a in first:
        for b in second:
            dx = max(0, b[0] - a[2], a[0] - b[2])
            dy = max(0, b[1] - a[3], a[1] - b[3])
            best = min(best, math.hypot(dx, dy))
    return best


def rows(cell, drains, pairs, latches, rule, dbu=0.001):
    """The spacing records of one cell: each sensitive pair by type and each neighbouring pair.

    drains is {node: {"nmos": [boxes], "pmos": [boxes]}}, and rule is None for a cell that the
    pair rule does not hold. Node i is pulled down through its NMOS drain while node i-1 is
    pulled up through its PMOS drain, the sense that upsets them."""
    found = []
    for first, second in pairs:
        measured = []
        for kind in ("nmos", "pmos"):
            a, b = drains[first].get(kind), drains[second].get(kind)
            if not a or not b:
                continue
            um = round(least(a, b) * dbu, 3)
            measured.append(um)
            held = {"rule_um": "", "meets": ""} if rule is None else {"rule_um": rule, "meets": um >= rule - 1e-9}
            found.append({"cell": cell, "kind": "pair", "first": first, "second": second, "first_type": kind,
                          "second_type": kind, "um": um, **held})
        if not measured:
            raise RhbdError(f"{cell}: pair {first}/{second} has no drain Activ of one type on both nodes")
    for latch in latches:
        for index, node in enumerate(latch):
            before = latch[index - 1]
            down, up = drains[node].get("nmos"), drains[before].get("pmos")
            if not down or not up:
                raise RhbdError(f"{cell}: node {node} has no NMOS drain or node {before} no PMOS drain")
            found.append({"cell": cell, "kind": "neighbour", "first": node, "second": before,
                          "first_type": "nmos", "second_type": "pmos", "um": round(least(down, up) * dbu, 3),
                          "rule_um": "", "meets": ""})
    return found


def least_pair(records):
    values = [record["um"] for record in records if record["kind"] == "pair"]
    if not values:
        raise RhbdError("no sensitive pair was measured")
    return min(values)


def least_held(tables, held):
    """The pair record of least spacing over the cells of tables ({cell: records}) that the pair
    rule holds; equal spacings go to the first in cell, node and type order."""
    chosen = [record for cell, records in tables.items() if cell in held
              for record in records if record["kind"] == "pair"]
    if not chosen:
        raise RhbdError(f"none of {', '.join(tables) or 'the cells'} is a separation-topology cell with a "
                        f"measured pair, so no least pair spacing can be given")
    return min(chosen, key=lambda record: (record["um"], record["cell"], record["first"], record["second"],
                                           record["first_type"]))


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def sensitive(recipe_path, cell):
    try:
        data = tomllib.loads(Path(recipe_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RhbdError(f"{cell}: recipe {recipe_path} cannot be read ({error})") from None
    table = data.get("sensitive", {})
    pairs, latches = table.get("pairs", []), table.get("latches", [])
    if not pairs or not latches:
        raise RhbdError(f"{cell}: recipe {recipe_path} names no sensitive pairs or latches")
    for latch in latches:
        if len(latch) != 4 or len(set(latch)) != 4:
            raise RhbdError(f"{cell}: a DICE latch names four distinct nodes, not {latch}")
    return [tuple(pair) for pair in pairs], [list(latch) for latch in latches]


def measure(cell, gds, schematic_path, recipe_path, rule):
    pairs, latches = sensitive(recipe_path, cell)
    nodes = sorted({node for pair in pairs for node in pair} | {node for latch in latches for node in latch})
    extraction, regions = extract(gds, cell)
    mapping = node_map(extraction.netlist(), schematic(schematic_path, cell), cell, nodes)
    drains = {node: {kind: boxes(region) for kind, region in regions.get(mapping[node], {}).items()}
              for node in nodes}
    return rows(cell, drains, pairs, latches, rule)


def cross_check(path, cell, records):
    """Checks that an extracted netlist of the cell, such as signoff's, holds every measured node."""
    netlist = schematic(path, cell)
    circuit = netlist.circuit_by_name(cell)
    names = {net.expanded_name().lower() for net in circuit.each_net()}
    nodes = sorted({record[key] for record in records for key in ("first", "second")})
    missing = [node for node in nodes if node.lower() not in names]
    if missing:
        raise RhbdError(f"{cell}: the extracted netlist {path} has no net {', '.join(missing)}")
    return len(nodes)


def write_csv(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)
    return path


def main(argv=None, root=ROOT, rules=None):
    parser = argparse.ArgumentParser(prog="python -m rhbd.spacing",
                                     description="drain spacing of sensitive node pairs, measured on the GDS; "
                                                 "prints the least pair spacing over the separation-topology "
                                                 "cells among them")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--build", metavar="DIR", default="build", help="build folder (default: build)")
    parser.add_argument("--netlist", metavar="PATH", help="an extracted netlist of the first cell, whose nets must "
                                                          "name every measured node (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    extracted = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    build = Path(args.build)
    try:
        rules = rules or rule_table.load()
        held = rules["topology"]["separation_cells"]
        if not isinstance(held, list) or not all(isinstance(cell, str) for cell in held):
            raise RhbdError(f"rule table {rules.source}: topology.separation_cells must be a list of names")
        tables = {}
        for cell in dict.fromkeys(args.cells):
            folder = Path(root) / "cells" / cell
            rule = rules.pair_spacing if cell in held else None
            records = measure(cell, build / "gds" / f"{cell}.gds", folder / f"{cell}.spice",
                              folder / "cell.toml", rule)
            path = write_csv(records, build / "study" / f"spacing_{cell}.csv")
            print(f"# {cell}: {len(records)} spacings in {path}")
            if cell == args.cells[0] and extracted:
                count = cross_check(extracted, cell, records)
                print(f"# {cell}: {count} nodes found in {extracted}")
            tables[cell] = records
        least = least_held(tables, held)
    except RhbdError as error:
        print(f"rhbd.spacing: {error}", file=sys.stderr)
        return 1
    left = [cell for cell in held if cell not in tables]
    if left:
        print(f"# separation-topology cells not given, so not in the figure: {', '.join(left)}")
    print(f"# least pair spacing of the separation-topology cells: {least['cell']} {least['first']}/"
          f"{least['second']}, {least['first_type'].upper()} drains")
    print(f"min_pair_um = {least['um']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
