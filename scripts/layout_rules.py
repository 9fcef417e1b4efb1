import numpy as np

EPSILON = 1e-6   # um; a line exactly at a rule's width is not wider than it


# TIE DISTANCE
def tie_distance(areas, ties, step=0.1):
    """Largest distance in um from any point of the boxes in areas to the nearest box in ties."""
    if not ties:
        raise ValueError("no tie to measure to")
    ties = np.array(ties, dtype=float)
    worst = 0.0
    for x0, y0, x1, y1 in areas:
        check(x0, y0, x1, y1)
        xs = np.unique(np.append(np.arange(x0, x1, step), x1))
        ys = np.unique(np.append(np.arange(y0, y1, step), y1))
        px, py = (grid.ravel()[:, None] for grid in np.meshgrid(xs, ys))
        dx = np.maximum(np.maximum(ties[:, 0] - px, px - ties[:, 2]), 0)
        dy = np.maximum(np.maximum(ties[:, 1] - py, py - ties[:, 3]), 0)
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst


# WIDE-LINE SPACING
def wide_spacing(shapes, width, run):
    """Least space in um beside a box wider than width, to another shape over a common run above run.

    shapes holds one list of boxes for each merged shape on the layer. None when no such pair exists.
    """
    for shape in shapes:
        for box in shape:
            check(*box)
    least = None
    for index, shape in enumerate(shapes):
        for x0, y0, x1, y1 in shape:
            if min(x1 - x0, y1 - y0) <= width + EPSILON:
                continue
            for other, boxes in enumerate(shapes):
                if other == index:
                    continue
                for u0, v0, u1, v1 in boxes:
                    for common, space in ((min(x1, u1) - max(x0, u0), max(v0 - y1, y0 - v1)),
                                          (min(y1, v1) - max(y0, v0), max(u0 - x1, x0 - u1))):
                        if common > run + EPSILON and space >= 0 and (least is None or space < least):
                            least = space
    return least


def check(x0, y0, x1, y1):
    if not x1 > x0 or not y1 > y0:
        raise ValueError(f"empty box {(x0, y0, x1, y1)}")
