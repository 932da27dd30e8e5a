# ----------------------------------------------------------------------------
# latchup.py  tie Activ reach to the nearest contact
# ----------------------------------------------------------------------------
import numpy

from rhbd import RhbdError
from rhbd.layout.place import GRID

STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _paint(mask, boxes, x0, y0, whole=False):
    """Mark the pixels whose centres lie inside each box, or with whole, those wholly inside."""
    columns, rows = mask.shape
    inner = 0 if whole else GRID // 2
    outer = GRID if whole else GRID // 2
    for box in boxes:
        c0 = max(0, -(-(box[0] - x0 - inner) // GRID))
        c1 = min(columns, (box[2] - x0 - outer) // GRID + 1)
        r0 = max(0, -(-(box[1] - y0 - inner) // GRID))
        r1 = min(rows, (box[3] - y0 - outer) // GRID + 1)
        if c1 > c0 and r1 > r0:
            mask[c0:c1, r0:r1] = True


def _shift(mask, dx, dy):
    moved = numpy.zeros_like(mask)
    columns, rows = mask.shape
    moved[max(dx, 0):columns + min(dx, 0), max(dy, 0):rows + min(dy, 0)] = \
        mask[max(-dx, 0):columns - max(dx, 0), max(-dy, 0):rows - max(dy, 0)]
    return moved


def tie_reach(drawing, limit):
    """Greatest distance in um from any tie Activ point to a contact, walked inside the Activ.

    Steps are taken along x and y on the route grid, which can only overstate
    the true distance. Tie Activ is every Activ box that no GatPoly crosses.
    """
    gates = drawing.boxes.get("GatPoly", [])
    ties = [box for box in drawing.boxes.get("Activ", [])
            if not any(_overlaps(box, gate) for gate in gates)]
    if not ties:
        return 0.0
    x0 = min(box[0] for box in ties) // GRID * GRID
    y0 = min(box[1] for box in ties) // GRID * GRID
    x1 = max(box[2] for box in ties)
    y1 = max(box[3] for box in ties)
    shape = (-(-(x1 - x0) // GRID), -(-(y1 - y0) // GRID))

    tie = numpy.zeros(shape, dtype=bool)
    _paint(tie, ties, x0, y0)
    reached = numpy.zeros(shape, dtype=bool)
    _paint(reached, drawing.boxes.get("Cont", []), x0, y0, whole=True)
    reached &= tie

    # Contacts take only the pixels wholly inside them, and each step is
    # counted to the far edge of the pixel, so the reach is never understated.
    frontier = reached.copy()
    steps = 0
    bound = int(limit * 1000) // GRID + 2
    while frontier.any() and steps <= bound:
        grown = numpy.zeros_like(frontier)
        for dx, dy in STEPS:
            grown |= _shift(frontier, dx, dy)
        frontier = grown & tie & ~reached
        reached |= frontier
        if frontier.any():
            steps += 1

    stray = tie & ~reached
    if stray.any():
        column, row = numpy.argwhere(stray)[0]
        x = (x0 + column * GRID + GRID // 2) / 1000
        y = (y0 + row * GRID + GRID // 2) / 1000
        raise RhbdError(f"{drawing.cell}: tie Activ at ({x:.2f}, {y:.2f}) um lies more than "
                        f"{limit} um from a contact (LU.d, LU.d1)")
    reach = steps * GRID / 1000
    if reach > limit + 1e-9:
        raise RhbdError(f"{drawing.cell}: tie Activ reaches {reach:.2f} um from a contact, "
                        f"more than {limit} um (LU.d, LU.d1)")
    return reach
