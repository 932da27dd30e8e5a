# ----------------------------------------------------------------------------
# route.py  Metal1 maze router on a fixed grid
# ----------------------------------------------------------------------------
import heapq

import numpy

from rhbd import RhbdError
from rhbd.layout.place import GRID, nm

BEND = 8
MOVES = ((1, 0), (-1, 0), (0, 1), (0, -1))


class Grid:
    def __init__(self, drawing, rules):
        kit = rules.kit
        self.half = nm(rules["metal"]["wire_width"]) // 2
        self.space = nm(kit["M1_b"])
        self.wide_space = nm(kit["M1_e"])
        self.wide = nm(kit["M1_e_w"])
        self.x0 = 0
        self.y0 = nm(rules["rails"]["vss_y"][0])
        self.columns = drawing.width // GRID + 1
        self.rows = (nm(rules["rails"]["vdd_y"][1]) - self.y0) // GRID + 1
        self.xs = numpy.arange(self.columns) * GRID + self.x0
        self.ys = numpy.arange(self.rows) * GRID + self.y0
        edge = self.space // 2 + self.half
        self.outside = numpy.ones((self.columns, self.rows), dtype=bool)
        inner = (self.xs >= edge) & (self.xs <= drawing.width - edge)
        self.outside[inner, :] = False

    def covered(self, box, margin):
        x0, y0, x1, y1 = box
        cols = (self.xs > x0 - margin) & (self.xs < x1 + margin)
        rows = (self.ys > y0 - margin) & (self.ys < y1 + margin)
        return numpy.outer(cols, rows)

    def inside(self, box):
        x0, y0, x1, y1 = box
        cols = (self.xs - self.half >= x0) & (self.xs + self.half <= x1)
        rows = (self.ys - self.half >= y0) & (self.ys + self.half <= y1)
        return numpy.outer(cols, rows)

    def keepout(self, box):
        x0, y0, x1, y1 = box
        space = self.wide_space if min(x1 - x0, y1 - y0) > self.wide else self.space
        return self.covered(box, space + self.half)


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


def _segments(grid, path):
    def heading(a, b):
        return (b[0] - a[0], b[1] - a[1])

    boxes = []
    start = 0
    for index in range(1, len(path)):
        last = index + 1 == len(path)
        if last or heading(path[index - 1], path[index]) != heading(path[index], path[index + 1]):
            xs = sorted((int(grid.xs[path[start][0]]), int(grid.xs[path[index][0]])))
            ys = sorted((int(grid.ys[path[start][1]]), int(grid.ys[path[index][1]])))
            boxes.append((xs[0] - grid.half, ys[0] - grid.half, xs[1] + grid.half, ys[1] + grid.half))
            start = index
    return boxes


def _route_net(grid, net, terminals, fixed, routed, cell):
    blocked = grid.outside.copy()
    for box in fixed:
        blocked |= grid.keepout(box)

    # A terminal walled in by drawn metal is a layout error; one walled in by
    # wires of other nets only asks for another net order.
    reach = []
    for shape in terminals:
        if not (grid.inside(shape.box) & ~blocked).any():
            raise RhbdError(f"{cell}: net {net}: no route grid point inside its "
                            f"{shape.role} at {tuple(v / 1000 for v in shape.box)}")
    for box in routed:
        blocked |= grid.keepout(box)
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


def route(drawing, rules, recipe):
    grid = Grid(drawing, rules)
    nets = {}
    for shape in drawing.metal:
        nets.setdefault(shape.net, []).append(shape)
    routed = [net for net, terminals in nets.items() if len(terminals) > 1]

    # A net that fails is moved to the front and every net is routed again.
    # The retries are bounded by the net count, so the result depends on the
    # cell's inputs alone.
    order = [net for net in recipe.route_order if net in routed] + sorted(
        (net for net in routed if net not in recipe.route_order),
        key=lambda net: (net in ("VDD", "VSS"), len(nets[net]), net))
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
