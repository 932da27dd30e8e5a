# ----------------------------------------------------------------------------
# route.py  maze router in Metal1, or Metal1 and Metal2
# ----------------------------------------------------------------------------
import contextlib
import gc
import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy

from rhbd import RhbdError
from rhbd.layout.place import GRID, nm

BEND    = 8
MOVES   = ((1, 0), (-1, 0), (0, 1), (0, -1))
NONE    = 4
LOWER   = "Metal1"
UPPER   = "Metal2"
CUT     = "Via1"
ROUTERS = (LOWER, UPPER)

# two-layer costs and bounds, all counts
VIA         = 40
UPPER_STEP  = 2
PRESENT     = 4
HISTORY     = 8
ROUNDS      = 40
WEIGHT      = 2
EXPANSIONS  = 2_000_000
PATCH_STEPS = 30
GAP_ROUNDS  = 3
WINDOW      = 2400   # nm beyond a net's terminals that its first search may use


# ----------------------------------------------------------------------------
# Layer selection
# ----------------------------------------------------------------------------

def layers(rules, recipe):
    metal = rules["metal"]
    cell = recipe.cell
    if not recipe.layers:
        chosen = list(metal["signal_layers"])
    elif set(recipe.layers) == set(metal["signal_layers"]):
        chosen = list(recipe.layers)
    elif set(recipe.layers) == set(metal["flipflop_layers"]):
        if cell not in metal["flipflop_cells"] and cell not in metal["two_layer_cells"]:
            raise RhbdError(f"{cell}: recipe route.layers {', '.join(recipe.layers)} is allowed only in "
                            "the cells of metal.flipflop_cells and metal.two_layer_cells in the rule table")
        chosen = list(recipe.layers)
    else:
        raise RhbdError(f"{cell}: recipe route.layers {', '.join(recipe.layers)} is neither "
                        "metal.signal_layers nor metal.flipflop_layers of the rule table")
    unknown = [layer for layer in chosen if layer not in ROUTERS]
    if unknown or LOWER not in chosen:
        raise RhbdError(f"{cell}: the router draws {' and '.join(ROUTERS)} with {LOWER} always, "
                        f"not {', '.join(chosen)}")
    return [layer for layer in ROUTERS if layer in chosen]


# ----------------------------------------------------------------------------
# Route grid
# ----------------------------------------------------------------------------

class Grid:
    def __init__(self, drawing, rules):
        kit = rules.kit
        self.half = nm(rules["metal"]["wire_width"]) // 2
        self.space = nm(kit["M1_b"])
        self.wide_space = nm(kit["M1_e"])
        self.wide = nm(kit["M1_e_w"])
        self.width = drawing.width
        self.x0 = 0
        self.y0 = nm(rules["rails"]["vss_y"][0])
        self.columns = drawing.width // GRID + 1
        self.rows = (nm(rules["rails"]["vdd_y"][1]) - self.y0) // GRID + 1
        self.xs = numpy.arange(self.columns) * GRID + self.x0
        self.ys = numpy.arange(self.rows) * GRID + self.y0
        self.outside = self.beyond(self.space // 2 + self.half)

    def beyond(self, edge):
        """Grid points closer than edge to a side of the cell."""
        mask = numpy.ones((self.columns, self.rows), dtype=bool)
        inner = (self.xs >= edge) & (self.xs <= self.width - edge)
        mask[inner, :] = False
        return mask

    def span(self, box, margin_x, margin_y):
        x0, y0, x1, y1 = box
        return (numpy.searchsorted(self.xs, x0 - margin_x, "right"),
                numpy.searchsorted(self.xs, x1 + margin_x, "left"),
                numpy.searchsorted(self.ys, y0 - margin_y, "right"),
                numpy.searchsorted(self.ys, y1 + margin_y, "left"))

    def mark(self, mask, box, margin_x, margin_y=None):
        """Set the points strictly within the margins around box."""
        c0, c1, r0, r1 = self.span(box, margin_x, margin_x if margin_y is None else margin_y)
        if c1 > c0 and r1 > r0:
            mask[c0:c1, r0:r1] = True

    def inside(self, box):
        x0, y0, x1, y1 = box
        cols = (self.xs - self.half >= x0) & (self.xs + self.half <= x1)
        rows = (self.ys - self.half >= y0) & (self.ys + self.half <= y1)
        return numpy.outer(cols, rows)

    def clearance(self, box):
        x0, y0, x1, y1 = box
        return self.wide_space if min(x1 - x0, y1 - y0) > self.wide else self.space

    def block(self, mask, box):
        self.mark(mask, box, self.clearance(box) + self.half)


class Upper:
    """Metal2 and Via1 sizes, tracks and reserved pin tracks, all from the kit's rule values."""

    def __init__(self, grid, drawing, rules, recipe):
        kit = rules.kit
        site = rules["site"]
        self.grid = grid
        self.height = drawing.height
        self.via = nm(kit["V1_a"]) // 2
        self.via_space = nm(kit["V1_b"])
        self.half = max(nm(kit["Mn_a"]), 2 * (self.via + nm(kit["Mn_c"]))) // 2
        self.space = nm(kit["Mn_b"])
        self.wide_space = nm(kit["Mn_e"])
        self.wide = nm(kit["Mn_e_w"])
        self.lower_area = round(kit["M1_d"] * 1e6)

        # Landing halves, across and along.  The Metal2 landing always runs
        # along the track; the Metal1 landing takes either orientation.
        self.lower = (self.via + nm(kit["V1_c"]), self.via + nm(kit["V1_c1"]))
        self.upper = (max(self.via + nm(kit["Mn_c"]), self.half), self.via + nm(kit["Mn_c1"]))

        self.run = self.run_for(kit)
        self.apart = self.apart_for(kit)

        offset, pitch = nm(site["metal2_offset"]), nm(site["metal2_pitch"])
        self.tracks = (grid.xs - offset) % pitch == 0
        edge = self.space // 2
        self.outside = self.limits(edge + self.half, edge + self.half, drawing.height)
        self.land_outside = self.limits(edge + self.upper[0], edge + self.upper[1], drawing.height)

        low, high = nm(rules["pins"]["band_y"][0]), nm(rules["pins"]["band_y"][1])
        self.reserved = [(x - self.half, low, x + self.half, high)
                         for x in sorted(offset + track * pitch for track in recipe.pins.values())]

    @staticmethod
    def run_for(kit):
        """Steps between two vias joined by Metal2 on one track, for the Via1 space and the Metal2 area."""
        via = nm(kit["V1_a"]) // 2
        half = max(nm(kit["Mn_a"]), 2 * (via + nm(kit["Mn_c"]))) // 2
        spaced = 2 * via + nm(kit["V1_b"])
        filled = math.ceil(round(kit["Mn_d"] * 1e6) / (2 * half)) - 2 * (via + nm(kit["Mn_c1"]))
        return max(1, math.ceil(max(spaced, filled) / GRID))

    @staticmethod
    def apart_for(kit):
        """Steps between two vias in either direction for the Via1 space."""
        return math.ceil((2 * (nm(kit["V1_a"]) // 2) + nm(kit["V1_b"])) / GRID)

    def limits(self, edge_x, edge_y, height):
        grid = self.grid
        mask = numpy.ones((grid.columns, grid.rows), dtype=bool)
        cols = (grid.xs >= edge_x) & (grid.xs <= grid.width - edge_x)
        rows = (grid.ys >= edge_y) & (grid.ys <= height - edge_y)
        mask[numpy.outer(cols, rows)] = False
        return mask

    def clearance(self, box):
        x0, y0, x1, y1 = box
        return self.wide_space if min(x1 - x0, y1 - y0) > self.wide else self.space

    def cut(self, x, y):
        return (x - self.via, y - self.via, x + self.via, y + self.via)

    def landing(self, x, y, upright=True):
        across, along = self.lower if upright else self.lower[::-1]
        return (x - across, y - along, x + across, y + along)

    def top(self, x, y):
        across, along = self.upper
        return (x - across, y - along, x + across, y + along)


# ----------------------------------------------------------------------------
# Metal1 search
# ----------------------------------------------------------------------------

def _search(grid, blocked, sources, targets):
    distance = {}
    before = {}
    queue = []
    for node in sources:
        for direction in range(4):
            state = (node[0], node[1], direction)
            distance[state] = 0
            heapq.heappush(queue, (0, state))
    while queue:
        cost, state = heapq.heappop(queue)
        if distance.get(state, 1 << 60) < cost:
            continue
        column, row, direction = state
        if targets[column, row]:
            path = [(column, row)]
            while state in before:
                state = before[state]
                path.append((state[0], state[1]))
            return path[::-1]
        for turn, (dx, dy) in enumerate(MOVES):
            nc, nr = column + dx, row + dy
            if not (0 <= nc < grid.columns and 0 <= nr < grid.rows) or blocked[nc, nr]:
                continue
            step = cost + 1 + (BEND if turn != direction else 0)
            after = (nc, nr, turn)
            if step < distance.get(after, 1 << 60):
                distance[after] = step
                before[after] = state
                heapq.heappush(queue, (step, after))
    return None


def _segments(grid, path, half=None):
    half = grid.half if half is None else half

    def heading(a, b):
        return (b[0] - a[0], b[1] - a[1])

    boxes = []
    start = 0
    for index in range(1, len(path)):
        last = index + 1 == len(path)
        if last or heading(path[index - 1], path[index]) != heading(path[index], path[index + 1]):
            xs = sorted((int(grid.xs[path[start][0]]), int(grid.xs[path[index][0]])))
            ys = sorted((int(grid.ys[path[start][1]]), int(grid.ys[path[index][1]])))
            boxes.append((xs[0] - half, ys[0] - half, xs[1] + half, ys[1] + half))
            start = index
    return boxes


def _route_net(grid, net, terminals, fixed, routed, cell):
    blocked = grid.outside.copy()
    for box in fixed:
        grid.block(blocked, box)

    # A terminal walled in by drawn metal is a layout error; one walled in by
    # wires of other nets only asks for another net order.
    reach = []
    for shape in terminals:
        if not (grid.inside(shape.box) & ~blocked).any():
            raise RhbdError(f"{cell}: net {net}: no route grid point inside its "
                            f"{shape.role} at {tuple(v / 1000 for v in shape.box)}")
    for box in routed:
        grid.block(blocked, box)
    for shape in terminals:
        cells = grid.inside(shape.box) & ~blocked
        if not cells.any():
            return None
        reach.append(cells)

    wires = []
    tree = reach[0].copy()
    joined = [0]
    while len(joined) < len(reach):
        waiting = numpy.zeros_like(tree)
        for index, cells in enumerate(reach):
            if index not in joined:
                waiting |= cells
        if (tree & waiting).any():
            path = [tuple(numpy.argwhere(tree & waiting)[0])]
        else:
            sources = [tuple(node) for node in numpy.argwhere(tree)]
            path = _search(grid, blocked, sources, waiting)
            if path is None:
                return None
        end = path[-1]
        for index, cells in enumerate(reach):
            if index not in joined and cells[end]:
                joined.append(index)
                tree |= cells
        for node in path:
            tree[node] = True
        if len(path) > 1:
            wires += _segments(grid, path)
    return wires


# ----------------------------------------------------------------------------
# Two-layer search
# ----------------------------------------------------------------------------
# A state is a grid point on Metal1 (0) or Metal2 (1).  On Metal2 a path
# runs vertically on the tracks only and never turns back.  Vias sit on the
# tracks, and each queue entry carries the vias of its own path, so a new
# via keeps the Via1 space to all of them, and a via down on the track of
# the via up before it stands a full run away for the Metal2 area.  A point
# costs its step plus the extra cost in its layer's list, where -1 blocks it.

def _estimates(grid, goals, weight):
    """Weighted grid distance from every point to the nearest goal box."""
    columns = numpy.arange(grid.columns, dtype=numpy.int64)
    rows = numpy.arange(grid.rows, dtype=numpy.int64)
    best = None
    for c0, c1, r0, r1 in goals:
        across = numpy.maximum(0, numpy.maximum(c0 - columns, columns - c1)) * weight
        along = numpy.maximum(0, numpy.maximum(r0 - rows, rows - r1)) * weight
        gap = across[:, None] + along[None, :]
        best = gap if best is None else numpy.minimum(best, gap, out=best)

    # A search reads a small part of the grid only, so the values are read
    # through a memoryview rather than converted to a list.
    return memoryview(best.ravel())


def _steps(grid, upper, costs):
    """Extra cost of each step per layer and turn, -1 where it leaves the grid or is barred."""
    rows, columns = grid.rows, grid.columns
    blank = [-1] * rows
    found = []
    for layer, cost in enumerate(costs):
        right = cost[rows:]
        right += blank
        left = blank + cost[:-rows]
        up = cost[1:]
        up.append(-1)
        up[rows - 1::rows] = [-1] * columns
        down = [-1] + cost[:-1]
        down[::rows] = [-1] * columns
        if layer:
            for column, track in enumerate(upper.tracks.tolist()):
                if not track:
                    up[column * rows:(column + 1) * rows] = blank
                    down[column * rows:(column + 1) * rows] = blank
        found.append((right, left, up, down))
    return found


def _search_layers(grid, upper, costs, via_costs, sources, targets, goals, steps=None):
    rows, columns = grid.rows, grid.columns
    size = rows * columns
    run, apart = upper.run, upper.apart
    (lower_right, lower_left, lower_up, lower_down), (upper_right, upper_left, upper_up, upper_down) = \
        steps or _steps(grid, upper, costs)
    estimate = _estimates(grid, goals, WEIGHT)
    spread = int(estimate.obj.max()) + 1
    push, pop = heapq.heappush, heapq.heappop
    bend, via, upper_step, limit, none = BEND, VIA, UPPER_STEP, EXPANSIONS, NONE
    far = 1 << 60

    # One label per point and layer (state = layer * size + node) keeps the
    # search small.  Each queue entry carries its own chain of states and
    # vias, because a later, cheaper label at a point may have other vias
    # behind it than the one a waiting entry was grown from.
    #
    # An entry leads with (cost + estimate) * spread + estimate, which sorts
    # as (cost + estimate, -cost) would in one comparison.  A state never
    # takes the same cost twice, so the state decides every remaining tie
    # and the fields after it are never compared.
    best = [far] * (2 * size)
    queue = []
    for layer, node, start in sources:
        state = layer * size + node
        if start < best[state]:
            best[state] = start
            guess = estimate[node]
            key = (start + guess) * spread + guess
            queue.append((key, state, start, NONE, (), (state, None)))
    heapq.heapify(queue)

    # Each layer's moves are written out in turn order (right, left, up,
    # down), with the via last.
    expansions = 0
    while queue:
        _, state, cost, direction, vias, chain = pop(queue)
        if best[state] < cost:
            continue
        expansions += 1
        if expansions > limit:
            return None

        if state < size:
            node = state
            if targets[node]:
                path = []
                while chain:
                    step, chain = chain
                    path.append((step // size,) + divmod(step % size, rows))
                return path[::-1]
            base = cost + 1
            turned = base if direction == none else base + bend

            # Metal1 moves
            extra = lower_right[node]
            if extra >= 0:
                after = node + rows
                total = (base if direction == 0 else turned) + extra
                if total < best[after]:
                    best[after] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, after, total, 0, vias, (after, chain)))
            extra = lower_left[node]
            if extra >= 0:
                after = node - rows
                total = (base if direction == 1 else turned) + extra
                if total < best[after]:
                    best[after] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, after, total, 1, vias, (after, chain)))
            extra = lower_up[node]
            if extra >= 0:
                after = node + 1
                total = (base if direction == 2 else turned) + extra
                if total < best[after]:
                    best[after] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, after, total, 2, vias, (after, chain)))
            extra = lower_down[node]
            if extra >= 0:
                after = node - 1
                total = (base if direction == 3 else turned) + extra
                if total < best[after]:
                    best[after] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, after, total, 3, vias, (after, chain)))

            # via up
            extra = via_costs[node]
            if extra < 0:
                continue
            column, row = divmod(node, rows)
            for other_column, other_row in vias:
                if -apart < other_column - column < apart and -apart < other_row - row < apart:
                    break
            else:
                total = cost + via + extra
                following = node + size
                if total < best[following]:
                    best[following] = total
                    guess = estimate[node]
                    key = (total + guess) * spread + guess
                    push(queue, (key, following, total, none, vias + ((column, row),), (following, chain)))
            continue

        node = state - size
        base = cost + upper_step
        turned = base if direction == none else base + bend

        # Metal2 moves, never straight back and vertical on the tracks only
        if direction != 1:
            extra = upper_right[node]
            if extra >= 0:
                after = node + rows
                total = (base if direction == 0 else turned) + extra
                following = after + size
                if total < best[following]:
                    best[following] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, following, total, 0, vias, (following, chain)))
        if direction != 0:
            extra = upper_left[node]
            if extra >= 0:
                after = node - rows
                total = (base if direction == 1 else turned) + extra
                following = after + size
                if total < best[following]:
                    best[following] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, following, total, 1, vias, (following, chain)))
        if direction != 3:
            extra = upper_up[node]
            if extra >= 0:
                after = node + 1
                total = (base if direction == 2 else turned) + extra
                following = after + size
                if total < best[following]:
                    best[following] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, following, total, 2, vias, (following, chain)))
        if direction != 2:
            extra = upper_down[node]
            if extra >= 0:
                after = node - 1
                total = (base if direction == 3 else turned) + extra
                following = after + size
                if total < best[following]:
                    best[following] = total
                    guess = estimate[after]
                    key = (total + guess) * spread + guess
                    push(queue, (key, following, total, 3, vias, (following, chain)))

        # via down, a full run from the via up on the same track
        extra = via_costs[node]
        if extra < 0:
            continue
        column, row = divmod(node, rows)
        for other_column, other_row in vias:
            if -apart < other_column - column < apart and -apart < other_row - row < apart:
                break
        else:
            if vias and vias[-1][0] == column and -run < vias[-1][1] - row < run:
                continue
            total = cost + via + extra
            if total < best[node]:
                best[node] = total
                guess = estimate[node]
                key = (total + guess) * spread + guess
                push(queue, (key, node, total, none, vias + ((column, row),), (node, chain)))
    return None


@contextlib.contextmanager
def _collector_paused():
    """Hold off the cycle collector, which would scan every queue entry of a long search over and over."""
    enabled = gc.isenabled()
    gc.disable()
    try:
        yield
    finally:
        if enabled:
            gc.enable()


def _bounds(mask):
    points = numpy.argwhere(mask)
    (c0, r0), (c1, r1) = points.min(axis=0), points.max(axis=0)
    return int(c0), int(c1), int(r0), int(r1)


def _flat(mask):
    return mask.ravel().tolist()


def _cut(grid, via_costs, box, margin):
    """Block the vias strictly within margin around box, as Grid.mark would."""
    c0, c1, r0, r1 = (int(value) for value in grid.span(box, margin, margin))
    if c1 > c0 and r1 > r0:
        blocked = [-1] * (r1 - r0)
        for column in range(c0, c1):
            via_costs[column * grid.rows + r0:column * grid.rows + r1] = blocked


# ----------------------------------------------------------------------------
# Two-layer board
# ----------------------------------------------------------------------------
# Drawn metal of other nets is a hard keepout.  Routed metal of other nets
# is counted per grid point and only raises the cost there, and the rounds
# of _negotiate reroute the nets that still overlap until none does.

KINDS = ("lower", "upright", "lying", "upper", "top", "cut")


@dataclass
class Wiring:
    items: list
    rects: list
    lower: list
    upper: list
    vias: list
    failed: bool = False


class Board:
    def __init__(self, grid, upper):
        self.grid = grid
        self.upper = upper
        shape = (grid.columns, grid.rows)
        self.drawn = {kind: numpy.zeros(shape, numpy.int32) for kind in KINDS[:3]}
        self.routed = {kind: numpy.zeros(shape, numpy.int32) for kind in KINDS}
        self.history = {kind: numpy.zeros(shape, numpy.int64) for kind in ("lower", "upper", "via")}
        across, along = upper.lower
        self.upright_outside = grid.beyond(grid.space // 2 + across)
        self.lying_outside = grid.beyond(grid.space // 2 + along)
        self.upper_hard = upper.outside.copy()
        self.top_hard = upper.land_outside.copy()
        for box in upper.reserved:
            space = upper.clearance(box)
            grid.mark(self.upper_hard, box, space + upper.half)
            grid.mark(self.top_hard, box, space + upper.upper[0], space + upper.upper[1])
        self.off_track = numpy.broadcast_to(~upper.tracks[:, None], shape)

    def rects(self, layer, box):
        """The spans each kind of keepout takes around one box."""
        grid, upper = self.grid, self.upper
        if layer == LOWER:
            space = grid.clearance(box)
            across, along = upper.lower
            return [("lower",) + grid.span(box, space + grid.half, space + grid.half),
                    ("upright",) + grid.span(box, space + across, space + along),
                    ("lying",) + grid.span(box, space + along, space + across)]
        if layer == UPPER:
            space = upper.clearance(box)
            return [("upper",) + grid.span(box, space + upper.half, space + upper.half),
                    ("top",) + grid.span(box, space + upper.upper[0], space + upper.upper[1])]
        reach = upper.via_space + upper.via
        return [("cut",) + grid.span(box, reach, reach)]

    @staticmethod
    def count(totals, rects, sign):
        for kind, c0, c1, r0, r1 in rects:
            if c1 > c0 and r1 > r0:
                totals[kind][c0:c1, r0:r1] += sign


def _wire_net(board, net, terminals, drawn, others, upper_others, present, cell):
    """Route a net within WINDOW of its terminals first, and over the whole cell if that fails."""
    grid = board.grid
    left = min(shape.box[0] for shape in terminals) - WINDOW
    right = max(shape.box[2] for shape in terminals) + WINDOW
    window = (grid.xs < left) | (grid.xs > right)
    if window.any():
        found = _wire_within(board, net, terminals, drawn, others, upper_others, present, cell, window)
        if found is not None and not found.failed:
            return found
    return _wire_within(board, net, terminals, drawn, others, upper_others, present, cell, None)


def _wire_within(board, net, terminals, drawn, others, upper_others, present, cell, window):
    grid, upper = board.grid, board.upper

    # hard keepouts of the other nets' drawn metal
    Board.count(board.drawn, drawn, -1)
    lower_hard = grid.outside | (board.drawn["lower"] > 0)
    upright_hard = board.upright_outside | (board.drawn["upright"] > 0)
    lying_hard = board.lying_outside | (board.drawn["lying"] > 0)
    Board.count(board.drawn, drawn, 1)
    for shape in terminals:
        if not (grid.inside(shape.box) & ~lower_hard).any():
            raise RhbdError(f"{cell}: net {net}: no route grid point inside its "
                            f"{shape.role} at {tuple(v / 1000 for v in shape.box)}")
    reach = [grid.inside(shape.box) & ~lower_hard for shape in terminals]
    goals = [_bounds(cells) for cells in reach]

    # extra costs of the other nets' routed metal
    routed, history = board.routed, board.history
    lower_cost = numpy.where(lower_hard, -1, routed["lower"] * present + history["lower"])
    upper_cost = numpy.where(board.upper_hard, -1, routed["upper"] * present + history["upper"])
    if window is not None:
        lower_cost[window, :] = -1
        upper_cost[window, :] = -1
    upright = numpy.where(upright_hard, 1 << 20, routed["upright"])
    lying = numpy.where(lying_hard, 1 << 20, routed["lying"])
    standing = upright <= lying
    via_hard = board.off_track | (upright_hard & lying_hard) | board.top_hard
    via_base = numpy.where(via_hard, -1,
                           (numpy.minimum(upright, lying) + routed["top"] + routed["cut"]) * present
                           + history["via"])
    costs = (_flat(lower_cost), _flat(upper_cost))
    lower_flat, upper_flat = costs
    via_flat = _flat(via_base)
    steps = None

    items = []
    lower_nodes, upper_nodes, vias = [], [], []
    lower_tree = reach[0].copy()
    upper_tree = numpy.zeros_like(lower_tree)
    joined = [0]
    while len(joined) < len(reach):
        waiting = numpy.zeros_like(lower_tree)
        for index, cells in enumerate(reach):
            if index not in joined:
                waiting |= cells
        if (lower_tree & waiting).any():
            path = [(0,) + tuple(int(v) for v in numpy.argwhere(lower_tree & waiting)[0])]
        else:
            sources = [(0, node, lower_flat[node]) for node in numpy.flatnonzero(lower_tree).tolist()]
            sources += [(1, node, upper_flat[node]) for node in numpy.flatnonzero(upper_tree).tolist()]
            targets = [goals[index] for index in range(len(reach)) if index not in joined]
            steps = steps or _steps(grid, upper, costs)
            with _collector_paused():
                path = _search_layers(grid, upper, costs, via_flat, sources, waiting.ravel().tobytes(),
                                      targets, steps)
            if path is None:
                return None
        end = path[-1][1:]
        for index, cells in enumerate(reach):
            if index not in joined and cells[end]:
                joined.append(index)
                lower_tree |= cells

        # wires of each layer and the vias where the layer changes
        start = 0
        for index in range(1, len(path) + 1):
            if index < len(path) and path[index][0] == path[start][0]:
                continue
            piece = [node[1:] for node in path[start:index]]
            on_upper = path[start][0] == 1
            for node in piece:
                (upper_tree if on_upper else lower_tree)[node] = True
                (upper_nodes if on_upper else lower_nodes).append(node[0] * grid.rows + node[1])
            if len(piece) > 1:
                layer, half = (UPPER, upper.half) if on_upper else (LOWER, grid.half)
                items += [(layer, box) for box in _segments(grid, piece, half)]
            if index < len(path):
                column, row = path[index][1:]
                x, y = int(grid.xs[column]), int(grid.ys[row])
                upright_landing = bool(standing[column, row])
                vias.append((column * grid.rows + row, upright_landing))
                items += [(CUT, upper.cut(x, y)), (LOWER, upper.landing(x, y, upright_landing)),
                          (UPPER, upper.top(x, y))]
                _cut(grid, via_flat, upper.cut(x, y), upper.via_space + upper.via)
            start = index

    # Metal1 area of the pieces that hold a via landing, then the gaps and
    # notches that landings wider than a wire leave within the net
    failed = False
    own = [shape.box for shape in terminals] + [box for layer, box in items if layer == LOWER]
    if vias:
        landings = [upper.landing(int(grid.xs[node // grid.rows]), int(grid.ys[node % grid.rows]), upright)
                    for node, upright in vias]
        patches = fill(grid, upper.lower_area, own, landings, others)
        failed = patches is None
        own += patches or []
        items += [(LOWER, box) for box in patches or []]
    lower_fillers = close(own, grid.space, 2 * grid.half, lambda box: _clear(grid, box, others))
    upper_fillers = close([box for layer, box in items if layer == UPPER], upper.space, 2 * upper.half,
                          lambda box: _clear_upper(upper, box, upper.reserved + upper_others))
    failed = failed or lower_fillers is None or upper_fillers is None
    items += [(LOWER, box) for box in lower_fillers or []] + [(UPPER, box) for box in upper_fillers or []]

    rects = [rect for layer, box in items for rect in board.rects(layer, box)]
    return Wiring(items, rects, lower_nodes, upper_nodes, vias, failed)


def _conflicts(board, wiring):
    """Grid points where the wiring overlaps the keepout of another net; the history there grows."""
    routed, history = board.routed, board.history
    Board.count(routed, wiring.rects, -1)
    found = []
    for kind, nodes, record in (("lower", wiring.lower, "lower"), ("upper", wiring.upper, "upper")):
        if nodes:
            points = numpy.array(sorted(set(nodes)), dtype=numpy.int64)
            hits = points[routed[kind].ravel()[points] > 0]
            history[record].ravel()[hits] += HISTORY
            found += hits.tolist()
    for node, upright_landing in wiring.vias:
        kinds = ("upright" if upright_landing else "lying", "top", "cut")
        if any(routed[kind].ravel()[node] > 0 for kind in kinds):
            history["via"].ravel()[node] += HISTORY
            found.append(node)

    # A net whose area patch or gap filler found no room counts as
    # overlapping at its vias, or along its wires where it has none.
    if wiring.failed:
        nodes = sorted({node for node, _ in wiring.vias}) or sorted(set(wiring.lower))
        history["via" if wiring.vias else "lower"].ravel()[nodes] += HISTORY
        found += nodes
    Board.count(routed, wiring.rects, 1)
    return found


def _negotiate(grid, upper, drawing, nets, order):
    board = Board(grid, upper)
    drawn = {}
    for shape in drawing.metal:
        rects = board.rects(LOWER, shape.box)
        drawn.setdefault(shape.net, []).extend(rects)
        Board.count(board.drawn, rects, 1)

    wirings = {}
    reroute = list(order)
    stalled = None
    present = PRESENT
    for round_index in range(ROUNDS):
        for net in reroute:
            old = wirings.pop(net, None)
            if old:
                Board.count(board.routed, old.rects, -1)
            routed_items = [item for wiring in wirings.values() for item in wiring.items]
            others = [shape.box for shape in drawing.metal if shape.net != net]
            others += [box for layer, box in routed_items if layer == LOWER]
            upper_others = [box for layer, box in routed_items if layer == UPPER]
            wiring = _wire_net(board, net, nets[net], drawn.get(net, []), others, upper_others, present,
                               drawing.cell)
            if wiring is None:
                raise RhbdError(f"{drawing.cell}: net {net} is left unrouted after {round_index + 1} rounds")
            wirings[net] = wiring
            Board.count(board.routed, wiring.rects, 1)
        pending = [net for net in order if _conflicts(board, wirings[net]) or wirings[net].failed]
        if not pending:
            return {net: wirings[net].items for net in order}

        # Nets that overlap round after round are often walled in by nets
        # that overlap nothing, so then every net is routed again.
        reroute = list(order) if pending == stalled else pending
        stalled = pending
        present = present * 3 // 2
    raise RhbdError(f"{drawing.cell}: net {pending[0]} is left unrouted after {ROUNDS} rounds")


# ----------------------------------------------------------------------------
# Metal area and gaps within one net
# ----------------------------------------------------------------------------

def _crowds(box, others, clearance):
    x0, y0, x1, y1 = box
    for ox0, oy0, ox1, oy1 in others:
        space = clearance((ox0, oy0, ox1, oy1))
        if x0 < ox1 + space and x1 > ox0 - space and y0 < oy1 + space and y1 > oy0 - space:
            return True
    return False


def _clear(grid, box, others):
    edge = grid.space // 2
    return edge <= box[0] and box[2] <= grid.width - edge and not _crowds(box, others, grid.clearance)


def _clear_upper(upper, box, others):
    edge = upper.space // 2
    x0, y0, x1, y1 = box
    inside = edge <= x0 and x1 <= upper.grid.width - edge and edge <= y0 and y1 <= upper.height - edge
    return inside and not _crowds(box, others, upper.clearance)


def _corners(box):
    return (box.left, box.bottom, box.right, box.top)


def _fillers(pair, least):
    """Candidate boxes over one gap: the facing stretch, that stretch at the least width, the whole pair."""
    whole = pair.bbox()
    first, second = pair.first.bbox(), pair.second.bbox()
    found = []
    if first.height() == 0 and second.height() == 0:
        low, high = max(first.left, second.left), min(first.right, second.right)
        if high > low:
            found.append((low, whole.bottom, high, whole.top))
            if high - low < least and whole.width() > high - low:
                low = max(whole.left, min(low, high - least))
                found.append((low, whole.bottom, min(whole.right, low + least), whole.top))
    elif first.width() == 0 and second.width() == 0:
        low, high = max(first.bottom, second.bottom), min(first.top, second.top)
        if high > low:
            found.append((whole.left, low, whole.right, high))
            if high - low < least and whole.height() > high - low:
                low = max(whole.bottom, min(low, high - least))
                found.append((whole.left, low, whole.right, min(whole.top, low + least)))
    found.append((whole.left, whole.bottom, whole.right, whole.top))
    return [box for box in found if box[2] > box[0] and box[3] > box[1]]


def close(boxes, space, least, clear):
    """Fillers over every gap or notch narrower than space between shapes of one net and layer.

    Each gap of the space check takes the first of its candidate fillers that
    keeps the least width and the space to every other net; None if a gap
    takes none or gaps remain after GAP_ROUNDS passes.
    """
    fillers = []
    for _ in range(GAP_ROUNDS):
        region = db.Region()
        for box in boxes + fillers:
            region.insert(db.Box(*box))
        region.merge()
        pairs = sorted(region.space_check(space).each(), key=lambda pair: _corners(pair.bbox()))
        if not pairs:
            return fillers
        for pair in pairs:
            for box in _fillers(pair, least):
                grown = region + db.Region(db.Box(*box))
                grown.merge()
                if clear(box) and grown.width_check(least).is_empty():
                    fillers.append(box)
                    region = grown
                    break
            else:
                return None
    return None


def _pieces(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    region.merge()
    return sorted((polygon for polygon in region.each()), key=lambda p: (p.bbox().left, p.bbox().bottom))


def fill(grid, least, own, landings, others):
    """Metal1 patches that bring every piece of one net holding a via landing up to the area least.

    A piece below it is given the shortest stretch of one of its landings, in
    20 nm steps, that keeps the Metal1 space to every other net; None if no
    stretch within PATCH_STEPS does.
    """
    patches = []
    for polygon in _pieces(own + landings):
        if polygon.area() >= least:
            continue
        region = db.Region(polygon)
        inner = [box for box in landings if not region.interacting(db.Region(db.Box(*box))).is_empty()]
        found = None
        for steps in range(1, PATCH_STEPS + 1):
            reach = steps * GRID
            for x0, y0, x1, y1 in inner:
                for patch in ((x0, y1, x1, y1 + reach), (x0, y0 - reach, x1, y0),
                              (x1, y0, x1 + reach, y1), (x0 - reach, y0, x0, y1)):
                    grown = region + db.Region(db.Box(*patch))
                    grown.merge()
                    if grown.area() >= least and _clear(grid, patch, others):
                        found = patch
                        break
                if found:
                    break
            if found:
                break
        if found is None:
            return None
        patches.append(found)
    return patches


# ----------------------------------------------------------------------------
# Net order
# ----------------------------------------------------------------------------

def route(drawing, rules, recipe, chosen=None):
    chosen = chosen or [LOWER]
    grid = Grid(drawing, rules)
    nets = {}
    for shape in drawing.metal:
        nets.setdefault(shape.net, []).append(shape)
    routed = [net for net, terminals in nets.items() if len(terminals) > 1]
    order = [net for net in recipe.route_order if net in routed] + sorted(
        (net for net in routed if net not in recipe.route_order),
        key=lambda net: (net in ("VDD", "VSS"), len(nets[net]), net))

    if UPPER in chosen:
        wires = _negotiate(grid, Upper(grid, drawing, rules, recipe), drawing, nets, order)
        for net in order:
            for layer, box in wires[net]:
                drawing.wire(net, box, "via" if layer == CUT else "wire", layer)
        return drawing

    # A net that fails is moved to the front and every net is routed again.
    # The retries are bounded by the net count, so the result depends on the
    # cell's inputs alone.
    for attempt in range(len(order) + 1):
        wires = {}
        failed = None
        for net in order:
            fixed = [shape.box for shape in drawing.metal if shape.net != net]
            routed_boxes = [box for other, boxes in wires.items() if other != net for box in boxes]
            found = _route_net(grid, net, nets[net], fixed, routed_boxes, drawing.cell)
            if found is None:
                failed = net
                break
            wires[net] = found
        if failed is None:
            for net in order:
                for box in wires[net]:
                    drawing.wire(net, box, "wire")
            return drawing
        if order[0] == failed:
            break
        order.remove(failed)
        order.insert(0, failed)
    raise RhbdError(f"{drawing.cell}: net {failed} is left unrouted after {attempt + 1} orders")
