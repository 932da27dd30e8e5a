# ----------------------------------------------------------------------------
# draw.py  devices, rings, rails, wells and implants
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from rhbd import RhbdError
from rhbd.layout.place import GRID, nm, up


@dataclass
class Shape:
    net: str
    box: tuple
    role: str
    layer: str = "Metal1"


@dataclass
class Drawing:
    cell: str
    width: int
    height: int
    boxes: dict = field(default_factory=dict)
    metal: list = field(default_factory=list)
    crosses: dict = field(default_factory=dict)

    def add(self, layer, box):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise RhbdError(f"{self.cell}: empty {layer} box {box}")
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def wire(self, net, box, role, layer="Metal1"):
        self.add(layer, box)
        self.metal.append(Shape(net, box, role, layer))


def _span(pair):
    return nm(pair[0]), nm(pair[1])


def _contact_row(drawing, kit, x0, x1, y0, y1):
    size, space, margin = nm(kit["Cnt_a"]), nm(kit["Cnt_b"]), nm(kit["Cnt_b"]) // 2
    room = (x1 - margin) - (x0 + margin)
    count = (room + space) // (size + space)
    if count < 1:
        return
    used = count * size + (count - 1) * space
    start = x0 + margin + ((room - used) // 10) * 5
    middle = (y0 + y1) // 2
    for index in range(count):
        left = start + index * (size + space)
        drawing.add("Cont", (left, middle - size // 2, left + size, middle + size // 2))


def cross_centres(rules, placement, kind):
    """Centres of the cross segments of one ring, the side segments counted at the cell edges."""
    ring = rules["rings"]
    width = placement.width
    limit = nm(ring["cross_max_spacing"])
    if width <= limit:
        return []
    half = nm(ring["cross_width"]) // 2
    clear = nm(rules.hard["device_to_ring"])
    narrowest = nm(ring["solid_below_width"])
    busy = [(island.x0 - clear - half, island.x1 + clear + half)
            for island in placement.islands if island.kind == kind]

    # A cross segment stands where a cell edge could, so the ring and implant
    # pieces on either side are never narrower than the narrowest ringed cell.
    # The farthest legal centre within reach is taken, which keeps the count
    # of cross segments low.
    centres = []
    last = 0
    while width - last > limit:
        candidate = (last + limit) // GRID * GRID
        while candidate >= last + narrowest:
            legal = candidate <= width - narrowest
            if legal and all(not (left < candidate < right) for left, right in busy):
                break
            candidate -= GRID
        if candidate < last + narrowest:
            raise RhbdError(f"{placement.cell}: no room for a {kind} ring cross segment between "
                            f"x = {last / 1000:.2f} and {min(width, last + limit) / 1000:.2f} um")
        centres.append(candidate)
        last = candidate
    return centres


def rings(drawing, rules, placement):
    ring = rules["rings"]
    kit = rules.kit
    width, inset = drawing.width, nm(ring["side_inset"])
    half = nm(ring["cross_width"]) // 2
    p_low, p_up = _span(ring["p_lower_y"]), _span(ring["p_upper_y"])
    n_low, n_up = _span(ring["n_lower_y"]), _span(ring["n_upper_y"])
    solid = width < nm(ring["solid_below_width"])

    # Activ of both rings
    if solid:
        drawing.add("Activ", (0, p_low[0], width, p_up[1]))
        drawing.add("Activ", (0, n_low[0], width, n_up[1]))
    else:
        for kind, low, high in (("nmos", p_low, p_up), ("pmos", n_low, n_up)):
            drawing.add("Activ", (0, low[0], width, low[1]))
            drawing.add("Activ", (0, high[0], width, high[1]))
            drawing.add("Activ", (0, low[0], inset, high[1]))
            drawing.add("Activ", (width - inset, low[0], width, high[1]))
            centres = cross_centres(rules, placement, kind)
            for centre in centres:
                drawing.add("Activ", (centre - half, low[1], centre + half, high[0]))
            drawing.crosses[kind] = centres

    # rail contacts along the outer segments
    _contact_row(drawing, kit, 0, width, *p_low)
    _contact_row(drawing, kit, 0, width, *n_up)


def wells(drawing, rules, has_pmos):
    well = rules["wells"]
    width = drawing.width
    overhang = nm(well["nwell_overhang"])
    nwell = _span(well["nwell_y"])
    drawing.add("NWell", (-overhang, nwell[0], width + overhang, nwell[1]))

    # A cross segment takes the implants of two abutted side segments.
    side = _span(well["psd_side_x"])
    lower, upper = _span(well["psd_lower_y"]), _span(well["psd_upper_y"])
    if width < nm(rules["rings"]["solid_below_width"]):
        drawing.add("pSD", (side[0], lower[0], width - side[0], upper[1]))
    else:
        drawing.add("pSD", (side[0], lower[0], width - side[0], lower[1]))
        drawing.add("pSD", (side[0], upper[0], width - side[0], upper[1]))
        drawing.add("pSD", (side[0], lower[0], side[1], upper[1]))
        drawing.add("pSD", (width - side[1], lower[0], width - side[0], upper[1]))
        for centre in drawing.crosses.get("nmos", []):
            drawing.add("pSD", (centre - side[1], lower[0], centre + side[1], upper[1]))
    if has_pmos:
        inset = nm(well["psd_pmos_inset"])
        pmos = _span(well["psd_pmos_y"])
        edges = [0] + drawing.crosses.get("pmos", []) + [width]
        for left, right in zip(edges, edges[1:]):
            drawing.add("pSD", (left + inset, pmos[0], right - inset, pmos[1]))


def rails(drawing, rules):
    for net, key in (("VSS", "vss_y"), ("VDD", "vdd_y")):
        low, high = _span(rules["rails"][key])
        drawing.wire(net, (0, low, drawing.width, high), "rail")


def devices(drawing, rules, placement):
    kit = rules.kit
    zones = rules["zones"]
    size, space = nm(kit["Cnt_a"]), nm(kit["Cnt_b"])
    enclosure, endcap = nm(kit["Cnt_c"]), nm(kit["M1_c1"])
    half = size // 2
    pad_half = half + nm(kit["Cnt_d"])
    pad_metal = up(half + endcap)
    pad_space = max(nm(kit["M1_b"]), placement.pad_clearance)

    for island in placement.islands:
        drawing.add("Activ", (island.x0, island.y0, island.x1, island.y1))
        nmos = island.kind == "nmos"
        pad_low, pad_high = _span(zones["nmos_pad_y" if nmos else "pmos_pad_y"])
        pad_middle = (pad_low + pad_high) // 2

        # gates, pads and pad contacts
        for finger in island.fingers:
            cap = nm(kit["Gat_c"])
            if nmos:
                stripe = (finger.x0, island.y0 - cap, finger.x1, pad_high)
            else:
                stripe = (finger.x0, pad_low, finger.x1, island.y1 + cap)
            drawing.add("GatPoly", stripe)
            drawing.add("GatPoly", (min(finger.centre - pad_half, finger.x0), pad_low,
                                    max(finger.centre + pad_half, finger.x1), pad_high))
            drawing.add("Cont", (finger.centre - half, pad_middle - half, finger.centre + half, pad_middle + half))
            drawing.wire(finger.gate, (finger.centre - pad_metal, pad_middle - half,
                                       finger.centre + pad_metal, pad_middle + half), "pad")

        # diffusion contacts, kept clear of the pad metal
        low = island.y0 + enclosure
        high = island.y1 - enclosure
        if nmos:
            high = min(high, pad_middle - half - pad_space - endcap)
        else:
            low = max(low, pad_middle + half + pad_space + endcap)

        # Strip ends sit on the route grid, because a wire that meets a strip
        # 10 nm off its end leaves a notch that M1.b flags.
        count = (high - low + space) // (size + space)
        if count < 1:
            raise RhbdError(f"{drawing.cell}: {island.fingers[0].device}: no room for a diffusion contact")
        used = count * size + (count - 1) * space
        start = low + ((high - low - used) // 10) * 5
        snapped = up(start - endcap) + endcap
        if snapped > high - used:
            snapped -= GRID
        if snapped >= low:
            start = snapped
        for region in island.regions:
            if not region.contacted:
                continue
            for index in range(count):
                bottom = start + index * (size + space)
                drawing.add("Cont", (region.centre - half, bottom, region.centre + half, bottom + size))
            drawing.wire(region.net, (region.centre - half, start - endcap,
                                      region.centre + half, start + used + endcap), "diffusion")


def junctions(drawing, rules, placement):
    kit = rules.kit
    size, space, enclosure = nm(kit["Cnt_a"]), nm(kit["Cnt_b"]), nm(kit["Cnt_c"])
    endcap = nm(kit["M1_c1"])
    margin = GRID

    # The recognition layer reaches one grid step past the Activ, as in the
    # kit's own diode cells, so that both LVS decks see the whole junction.
    for junction in placement.junctions:
        box = (junction.x0, junction.y0, junction.x1, junction.y1)
        drawing.add("Activ", box)
        drawing.add("Recog.diode", (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin))

        # contact array, centred on the 5 nm grid
        columns, rows = [], []
        for low, high, found in ((box[0], box[2], columns), (box[1], box[3], rows)):
            room = high - low - 2 * enclosure
            count = (room + space) // (size + space)
            if count < 1:
                raise RhbdError(f"{drawing.cell}: {junction.diode}: no room for a contact")
            used = count * size + (count - 1) * space
            start = low + enclosure + ((room - used) // 10) * 5
            found += [start + index * (size + space) for index in range(count)]
        for x in columns:
            for y in rows:
                drawing.add("Cont", (x, y, x + size, y + size))

        # The plate covers the array with the end-cap enclosure on every side,
        # widened to the route grid.
        plate = ((columns[0] - endcap) // GRID * GRID, (rows[0] - endcap) // GRID * GRID,
                 up(columns[-1] + size + endcap), up(rows[-1] + size + endcap))
        drawing.wire(junction.net, plate, "diffusion")


def pins(drawing, rules, recipe):
    site = rules["site"]
    pin = rules["pins"]
    half = up(nm(pin["min_width"]) / 2)
    low, high = _span(pin["band_y"])
    if high - low < nm(pin["min_length"]):
        raise RhbdError(f"{drawing.cell}: pin band is shorter than pins.min_length")
    for net, track in sorted(recipe.pins.items()):
        x = nm(site["metal2_offset"]) + track * nm(site["metal2_pitch"])
        if x - half < 0 or x + half > drawing.width:
            raise RhbdError(f"{drawing.cell}: pin {net} on track {track} lies outside the cell")
        drawing.wire(net, (x - half, low, x + half, high), "pin")


def draw(rules, placement, recipe):
    height = nm(rules["site"]["height"])
    drawing = Drawing(cell=placement.cell, width=placement.width, height=height)
    drawing.add("prBoundary", (0, 0, placement.width, height))
    rings(drawing, rules, placement)
    wells(drawing, rules, any(island.kind == "pmos" for island in placement.islands)
          or any(junction.kind == "pdiode" for junction in placement.junctions))
    rails(drawing, rules)
    devices(drawing, rules, placement)
    junctions(drawing, rules, placement)
    pins(drawing, rules, recipe)
    return drawing
