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
class Placement:
    cell: str
    width: int
    islands: list
    pad_clearance: int = 0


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

    islands = []
    right_edge = 0
    for kind in ("nmos", "pmos"):
        zone = zones[f"{kind}_y"]
        zone_low, zone_high = nm(zone[0]), nm(zone[1])
        cursor = first
        for chain in recipe.rows.get(kind, []):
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

    site = nm(rules["site"]["width"])
    ring = nm(rules["rings"]["side_inset"])
    needed = right_edge + nm(hard["device_to_ring"]) + ring if islands else site
    sites = max(1, -(-needed // site))
    if recipe.sites:
        if recipe.sites < sites:
            raise RhbdError(f"{cell}: recipe asks for {recipe.sites} sites, but the devices need {sites}")
        sites = recipe.sites
    return Placement(cell=cell, width=sites * site, islands=islands, pad_clearance=pad_clearance)
