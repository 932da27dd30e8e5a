# ----------------------------------------------------------------------------
# place.py  device placement in the NMOS and PMOS rows
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from rhbd import RhbdError

GRID = 20
SUPPLIES = ("VDD", "VSS")


def nm(value):
    return int(round(value * 1000))


def up(value, step=GRID):
    return int(math.ceil(value / step)) * step


@dataclass
class Region:
    net: str
    centre: int
    contacted: bool


@dataclass
class Finger:
    device: str
    kind: str
    gate: str
    left: str
    right: str
    x0: int
    x1: int
    centre: int
    width: int
    length: int


@dataclass
class Island:
    kind: str
    x0: int
    x1: int
    y0: int
    y1: int
    fingers: list = field(default_factory=list)
    regions: list = field(default_factory=list)


@dataclass
class Junction:
    diode: str
    kind: str
    net: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Placement:
    cell: str
    width: int
    islands: list
    pad_clearance: int = 0
    junctions: list = field(default_factory=list)


def _orient(cell, chain, devices):
    sides = []
    for index, entry in enumerate(chain):
        name = entry.lstrip("!")
        device = devices[name]
        pair = (device.source, device.drain)
        if index == 0:
            if entry.startswith("!"):
                pair = pair[::-1]
            elif len(chain) > 1:
                after = devices[chain[1].lstrip("!")]
                shared = set(pair) & {after.source, after.drain}
                if not shared:
                    raise RhbdError(f"{cell}: {name} and {after.name} share no diffusion net")
                if pair[0] in shared and pair[1] not in shared:
                    pair = pair[::-1]
                elif len(shared) == 2 and pair[0] in SUPPLIES:
                    pair = pair[::-1]
        else:
            left = sides[-1][2]
            if left not in pair:
                raise RhbdError(f"{cell}: {name} cannot share net {left} with the device before it")
            pair = (left, pair[1] if pair[0] == left else pair[0])
        sides.append((device, pair[0], pair[1]))
    return sides


def _internal(net, subckt, ports):
    if net in ports:
        return False
    count = 0
    for device in subckt.devices:
        if device.gate == net:
            return False
        count += (device.source == net) + (device.drain == net)
    return count == 2


def _island(cell, kind, chain, devices, subckt, kit, zone, cursor, steps):
    """One island of chained fingers, its left end at or after cursor."""
    end_to_contact, contact_to_edge, space_stacked, space_contacted = steps
    zone_low, zone_high = zone
    sides = _orient(cell, chain, devices)
    width = nm(sides[0][0].width)
    lengths = []
    for device, _, _ in sides:
        if nm(device.width) != width:
            raise RhbdError(f"{cell}: {device.name}: fingers of one island must be equally wide")
        if width > zone_high - zone_low:
            raise RhbdError(f"{cell}: {device.name}: finger width {device.width:.3f} um is wider "
                            f"than the {kind} zone ({(zone_high - zone_low) / 1000:.3f} um)")
        length = nm(device.length)
        if length < nm(kit["Gat_a"]) or length % 10:
            raise RhbdError(f"{cell}: {device.name}: gate length {device.length:.3f} um is below the "
                            f"kit's Gat.a ({kit['Gat_a']} um) or off the 10 nm grid")
        lengths.append(length)

    x0 = cursor
    centre = up(x0 + end_to_contact)
    x0 = centre - end_to_contact
    island = Island(kind=kind, x0=x0, x1=0, y0=0, y1=0)
    island.regions.append(Region(sides[0][1], centre, True))
    gate = centre + up(contact_to_edge + lengths[0] / 2)
    for index, (device, left, right) in enumerate(sides):
        length = lengths[index]
        island.fingers.append(Finger(device.name, kind, device.gate, left, right,
                                     gate - length // 2, gate + length // 2 + length % 2,
                                     gate, width, length))
        if index + 1 < len(sides):
            following = lengths[index + 1]
            if _internal(right, subckt, subckt.ports):
                step = up(length / 2 + space_stacked + following / 2)
                island.regions.append(Region(right, gate + step // 2, False))
            else:
                middle = gate + up(length / 2 + max(space_contacted / 2, contact_to_edge))
                step = max(up(length / 2 + space_contacted + following / 2),
                           middle + up(contact_to_edge + following / 2) - gate)
                island.regions.append(Region(right, middle, True))
            gate += step
    last = gate + up(contact_to_edge + lengths[-1] / 2)
    island.regions.append(Region(sides[-1][2], last, True))
    island.x1 = last + end_to_contact
    return island


def place(rules, subckt, recipe):
    cell = recipe.cell
    kit = rules.kit
    hard = rules.hard
    zones = rules["zones"]
    devices = {device.name: device for device in subckt.devices}

    # The hardening pitches are set for the kit's shortest gate, so they are
    # held between stripe edges and a longer gate pushes its neighbours out.
    end_to_contact = nm(kit["Cnt_c"] + kit["Cnt_a"] / 2)
    contact_to_edge = nm(hard["contact_to_gate"] + kit["Cnt_a"] / 2)
    space_contacted = nm(hard["gate_pitch_contacted"] - kit["Gat_a"])
    space_stacked = nm(hard["gate_space_stacked"])
    island_gap = max(nm(kit["Act_b"]), nm(recipe.gaps.get("island", 0.0)))
    first = nm(zones["first_activ_x"])

    # A wider pad gap leaves a Metal1 track between the gate pads and the
    # diffusion contacts, the only path that can join the two outer ends of a
    # parallel pair without crossing its gate net.
    metal_space = nm(kit["M1_b"])
    pad_gap = recipe.gaps.get("pad", kit["M1_b"])
    if not isinstance(pad_gap, (int, float)) or isinstance(pad_gap, bool):
        raise RhbdError(f"{cell}: recipe place.gaps.pad must be a length in um")
    pad_clearance = nm(pad_gap)
    if pad_clearance < metal_space:
        raise RhbdError(f"{cell}: recipe place.gaps.pad {pad_gap} um is below the kit's "
                        f"M1.b ({kit['M1_b']} um)")

    # Ring cross segments: a row that would run past the reach of the last
    # one gets a free column before the island that runs past, wide enough
    # for a cross segment and its clearance on both sides.
    ring_table = rules["rings"]
    reach = nm(ring_table["cross_max_spacing"])
    cross_half = nm(ring_table["cross_width"]) // 2
    clear = nm(hard["device_to_ring"])
    narrowest = nm(ring_table["solid_below_width"])

    steps = (end_to_contact, contact_to_edge, space_stacked, space_contacted)
    islands = []
    right_edge = 0
    row_ends = []
    for kind in ("nmos", "pmos"):
        zone = zones[f"{kind}_y"]
        zone_low, zone_high = nm(zone[0]), nm(zone[1])
        cursor = first
        last_cross = 0
        previous = None
        for chain in recipe.rows.get(kind, []):
            island = _island(cell, kind, chain, devices, subckt, kit, (zone_low, zone_high),
                             cursor, steps)
            if island.x1 + clear + cross_half > last_cross + reach:
                if previous is None:
                    raise RhbdError(f"{cell}: no room for a {kind} ring cross segment between "
                                    f"x = {last_cross / 1000:.2f} and {(last_cross + reach) / 1000:.2f} um")
                centre = up(max(previous + clear + cross_half, last_cross + narrowest))
                island = _island(cell, kind, chain, devices, subckt, kit, (zone_low, zone_high),
                                 max(cursor, centre + cross_half + clear), steps)
                last_cross = centre
                if island.x1 + clear + cross_half > last_cross + reach:
                    raise RhbdError(f"{cell}: no room for a {kind} ring cross segment between "
                                    f"x = {last_cross / 1000:.2f} and {(last_cross + reach) / 1000:.2f} um")
            width = island.fingers[0].width

            if recipe.anchor == "inner":
                y0 = zone_high - width if kind == "nmos" else zone_low
            elif recipe.anchor == "centre":
                y0 = zone_low + ((zone_high - zone_low - width) // 10) * 5
            else:
                y0 = zone_low if kind == "nmos" else zone_high - width
            island.y0, island.y1 = y0, y0 + width
            islands.append(island)
            cursor = island.x1 + island_gap
            right_edge = max(right_edge, island.x1)
            previous = island.x1
        if previous is not None:
            row_ends.append((last_cross, previous))

    # Diodes stand after the islands of their row, NMOS zone for the n+
    # diode and PMOS zone for the p+ one, each on one Activ rectangle. The
    # kit's diodes, and Magic, take w across the row and l up it.
    junctions = []
    ends = {island.kind: island.x1 + island_gap for island in islands}
    for diode in subckt.diodes:
        row = "nmos" if diode.kind == "ndiode" else "pmos"
        zone_low, zone_high = (nm(value) for value in zones[f"{row}_y"])
        length, height = nm(diode.width), nm(diode.length)
        if height > zone_high - zone_low or height % GRID or length % GRID:
            raise RhbdError(f"{cell}: {diode.name}: {diode.width:.3f} x {diode.length:.3f} um does not fit "
                            f"the {row} zone on the {GRID} nm grid")
        if recipe.anchor == "inner":
            y0 = zone_high - height if row == "nmos" else zone_low
        elif recipe.anchor == "centre":
            y0 = zone_low + ((zone_high - zone_low - height) // (2 * GRID)) * GRID
        else:
            y0 = zone_low if row == "nmos" else zone_high - height
        x0 = max(first, ends.get(row, first))
        junctions.append(Junction(diode.name, diode.kind, diode.signal, x0, y0, x0 + length, y0 + height))
        ends[row] = x0 + length + island_gap
        right_edge = max(right_edge, x0 + length)

    site = nm(rules["site"]["width"])
    ring = nm(rules["rings"]["side_inset"])
    needed = right_edge + clear + ring if islands or junctions else site
    sites = max(1, -(-needed // site))

    # A row whose last cross segment lies out of reach of the right edge needs
    # one more after its last island, at least the narrowest ringed cell from
    # the edge.
    grown = True
    while grown:
        grown = False
        for last_cross, end in row_ends:
            least = -(-(up(end + clear + cross_half) + narrowest) // site)
            if sites * site - last_cross > reach and sites < least:
                sites, grown = least, True
    if recipe.sites:
        if recipe.sites < sites:
            raise RhbdError(f"{cell}: recipe asks for {recipe.sites} sites, but the devices need {sites}")
        sites = recipe.sites
    return Placement(cell=cell, width=sites * site, islands=islands, pad_clearance=pad_clearance,
                     junctions=junctions)
