# ----------------------------------------------------------------------------
# recipe.py  cell recipe reader and cross-checks
# ----------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rhbd import RhbdError

POWER = ("VDD", "VSS")
CLASSES = ("core", "welltap", "tiehigh", "tielow", "fill", "antenna")
ANCHORS = ("outer", "inner", "centre")


@dataclass
class Recipe:
    cell: str
    function: str
    drive: int
    kit_match: str
    cell_class: str
    sites: int
    pins: dict
    rows: dict
    anchor: str
    gaps: dict = field(default_factory=dict)
    route_order: list = field(default_factory=list)
    sensitive_pairs: list = field(default_factory=list)
    sensitive_latches: list = field(default_factory=list)
    layers: list = field(default_factory=list)
    dont_use: bool = False


def dont_use(head, cell, path):
    """The [cell] dont_use flag, which keeps every tool from picking the cell."""
    value = head.get("dont_use", False)
    if not isinstance(value, bool):
        raise RhbdError(f"{cell}: recipe {path} cell.dont_use must be true or false, not {value!r}")
    return value


def read(path, cell, subckt):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise RhbdError(f"{cell}: recipe {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RhbdError(f"{cell}: recipe {path} is garbled ({error})") from None

    head = data.get("cell")
    if not isinstance(head, dict):
        raise RhbdError(f"{cell}: recipe {path} has no [cell] table")
    cell_class = head.get("class", "core")
    if cell_class not in CLASSES:
        raise RhbdError(f"{cell}: recipe class '{cell_class}' is not one of {', '.join(CLASSES)}")
    barred = dont_use(head, cell, path)

    if (cell_class == "antenna") != bool(subckt.diodes) or (cell_class == "antenna" and subckt.devices):
        raise RhbdError(f"{cell}: a cell of class antenna holds diodes and no transistor, and only it holds diodes")

    nets = subckt.nets()
    names = {device.name: device for device in subckt.devices}
    for port in POWER:
        if port not in subckt.ports:
            raise RhbdError(f"{cell}: schematic has no port {port}")

    pins = data.get("pins", {})
    if not isinstance(pins, dict):
        raise RhbdError(f"{cell}: recipe [pins] must be a table of track numbers")
    for net, track in pins.items():
        if net not in nets:
            raise RhbdError(f"{cell}: recipe pin {net} is not a net of the schematic")
        if net not in subckt.ports:
            raise RhbdError(f"{cell}: recipe pin {net} is not a port of the schematic")
        if not isinstance(track, int) or isinstance(track, bool) or track < 0:
            raise RhbdError(f"{cell}: recipe pin {net} needs a Metal2 track number >= 0")
    for port in subckt.ports:
        if port not in POWER and port not in pins:
            raise RhbdError(f"{cell}: port {port} has no pin place in the recipe")

    place = data.get("place", {})
    rows = {}
    used = []
    for kind in ("nmos", "pmos"):
        islands = place.get(kind, [])
        if not isinstance(islands, list) or not all(isinstance(i, list) and i for i in islands):
            raise RhbdError(f"{cell}: recipe place.{kind} must be a list of device lists")
        for island in islands:
            for entry in island:
                name = str(entry).lstrip("!")
                if name not in names:
                    raise RhbdError(f"{cell}: recipe places {name}, which is not in the schematic")
                if names[name].kind != kind:
                    raise RhbdError(f"{cell}: recipe places {name} in the {kind} row, "
                                    f"but it is {names[name].kind}")
                used.append(name)
        rows[kind] = islands
    if len(used) != len(set(used)):
        raise RhbdError(f"{cell}: recipe places a device twice")
    missing = sorted(set(names) - set(used))
    if missing:
        raise RhbdError(f"{cell}: recipe leaves devices unplaced: {', '.join(missing)}")

    anchor = place.get("anchor", "outer")
    if anchor not in ANCHORS:
        raise RhbdError(f"{cell}: recipe place.anchor '{anchor}' is not one of {', '.join(ANCHORS)}")
    gaps = place.get("gaps", {})
    route = data.get("route", {})
    if not isinstance(route, dict):
        raise RhbdError(f"{cell}: recipe [route] must be a table")
    order = route.get("order", [])
    for net in order:
        if net not in nets:
            raise RhbdError(f"{cell}: recipe route order names {net}, which is not in the schematic")

    # The rule table decides where a layer list other than its signal layers
    # may stand, so only the form is checked here.
    layers = route.get("layers", [])
    if "layers" in route:
        if not isinstance(layers, list) or not layers or not all(isinstance(name, str) for name in layers):
            raise RhbdError(f"{cell}: recipe route.layers must be a list of layer names")
        if len(set(layers)) != len(layers):
            raise RhbdError(f"{cell}: recipe route.layers names a layer twice")

    sensitive = data.get("sensitive", {})
    pairs = sensitive.get("pairs", [])
    latches = sensitive.get("latches", [])
    for key, groups in (("pairs", pairs), ("latches", latches)):
        if not isinstance(groups, list) or not all(isinstance(group, list) for group in groups):
            raise RhbdError(f"{cell}: recipe sensitive.{key} must be a list of node lists")
        for group in groups:
            for net in group:
                if net not in nets:
                    raise RhbdError(f"{cell}: recipe sensitive {key} names {net}, which is not in the schematic")

    sites = head.get("sites", 0)
    if not isinstance(sites, int) or sites < 0:
        raise RhbdError(f"{cell}: recipe cell.sites must be a whole number of sites")
    return Recipe(cell=cell, function=str(head.get("function", "")), drive=int(head.get("drive", 0)),
                  kit_match=str(head.get("kit_match", "")), cell_class=cell_class, sites=sites,
                  pins=dict(pins), rows=rows, anchor=anchor, gaps=dict(gaps),
                  route_order=list(order), sensitive_pairs=[list(p) for p in pairs],
                  sensitive_latches=[list(latch) for latch in latches], layers=list(layers),
                  dont_use=barred)
