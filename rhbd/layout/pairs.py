# ----------------------------------------------------------------------------
# pairs.py  drain spacing of sensitive and neighbouring nodes
# ----------------------------------------------------------------------------
import math

from rhbd import RhbdError


def diffusions(placement):
    """Every diffusion region as (net, kind, box in nm), from the islands of a placement."""
    found = []
    for island in placement.islands:
        fingers = sorted(island.fingers, key=lambda finger: finger.x0)
        edges = [island.x0] + [edge for finger in fingers for edge in (finger.x0, finger.x1)] + [island.x1]
        if len(island.regions) != len(fingers) + 1:
            raise RhbdError(f"{placement.cell}: island at x = {island.x0 / 1000:.2f} um has "
                            f"{len(island.regions)} regions for {len(fingers)} fingers")
        for index, region in enumerate(island.regions):
            box = (edges[2 * index], island.y0, edges[2 * index + 1], island.y1)
            found.append((region.net, island.kind, box))
    return found


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def _least(cell, regions, first, second):
    if not first:
        raise RhbdError(f"{cell}: no drain Activ for one node of a pair")
    if not second:
        raise RhbdError(f"{cell}: no drain Activ for the other node of a pair")
    return round(min(distance(a, b) for a in first for b in second) / 1000, 3)


def _boxes(regions, node, kind):
    return [box for net, found, box in regions if net == node and found == kind]


def latches_of(recipe):
    latches = recipe.sensitive_latches
    for latch in latches:
        if len(latch) != 4 or len(set(latch)) != 4:
            raise RhbdError(f"{recipe.cell}: a DICE latch names four distinct nodes, not {latch}")
    return latches


def spacing(placement, recipe, rule):
    """Same-type drain spacing of each sensitive pair and the upsetting NMOS to PMOS spacing of
    each neighbouring pair, in um. Node i is pulled down through its NMOS drain while node i-1
    is pulled up through its PMOS drain, because node i-1 gates the PMOS of node i and node i
    gates the NMOS of node i-1."""
    cell = placement.cell
    regions = diffusions(placement)
    nets = {net for net, _, _ in regions}

    pairs = [list(pair) for pair in recipe.sensitive_pairs]
    latches = latches_of(recipe)
    for latch in latches:
        for first, second in ((latch[0], latch[2]), (latch[1], latch[3])):
            if [first, second] not in pairs and [second, first] not in pairs:
                pairs.append([first, second])
    for pair in pairs:
        for node in pair:
            if node not in nets:
                raise RhbdError(f"{cell}: sensitive node {node} has no drain Activ in the layout")

    same = []
    for first, second in pairs:
        entry = {"pair": [first, second]}
        for kind in ("nmos", "pmos"):
            a, b = _boxes(regions, first, kind), _boxes(regions, second, kind)
            entry[f"{kind}_um"] = _least(cell, regions, a, b) if a and b else None
        measured = [value for value in (entry["nmos_um"], entry["pmos_um"]) if value is not None]
        if not measured:
            raise RhbdError(f"{cell}: pair {first}/{second} has no drain Activ of one type on both nodes")
        entry["least_um"] = min(measured)
        same.append(entry)

    neighbours = []
    for latch in latches:
        for index, node in enumerate(latch):
            before = latch[index - 1]
            down, up = _boxes(regions, node, "nmos"), _boxes(regions, before, "pmos")
            if not down:
                raise RhbdError(f"{cell}: node {node} has no NMOS drain Activ")
            if not up:
                raise RhbdError(f"{cell}: node {before} has no PMOS drain Activ")
            columns = any(a[0] < b[2] and b[0] < a[2] for a in down for b in up)
            neighbours.append({"nmos": node, "pmos": before, "um": _least(cell, regions, down, up),
                               "same_column": columns})

    least = min((entry["least_um"] for entry in same), default=None)
    return {"rule_um": rule, "pairs": same, "least_pair_um": least,
            "meets_rule": least is None or least >= rule - 1e-9, "neighbours": neighbours}
