"""One net's metal on one layer, merged so that no gap under the spacing rule is left in it.

Two pieces of one net that stand closer than the spacing rule are an error all the same, and so
is a notch narrower than the rule in one piece. `merged` closes both at once: free space that no
square of side `spacing` fits into is painted over (a morphological closing), two corners that
face each other across a diagonal gap under the rule get a bridge, and holes under the least hole
area are filled. The closing never adds metal within `spacing` of metal that kept `spacing` from
the net's own, so another net that was clear of this one stays clear of it; a bridge reaches a
little past the two corners that it joins, so the router checks the nets apart once merged.

The work is done on a compressed grid: the coordinates of the rectangles, and those moved by the
spacing, cut the plane into points, open intervals and the cells between them.
"""

import math

import numpy as np
from scipy import ndimage

from ..geometry import Rect

GRID = 5
ROUNDS = 12


class MergeError(ValueError):
    pass


def merged(rects, spacing, width, hole=0):
    """Rectangles whose union is that of `rects` with every gap under `spacing` painted over.

    `width` is the layer's least width, which a bridge between two corners keeps, and `hole`
    the least area (nm2) of a hole in the metal; smaller holes are filled.
    """
    for value in (spacing, width):
        if value <= 0 or value % GRID:
            raise MergeError(f"spacing and width must be positive multiples of {GRID} nm")
    out = []
    # pieces further apart than twice the spacing never share a fill
    for cluster in _clusters(list(rects), 2 * spacing):
        out += _close(cluster, spacing, width, hole)
    return out


def _clusters(rects, reach):
    """The rectangles in groups, each joined through gaps of at most `reach`."""
    parent = list(range(len(rects)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    size = max(reach, 2000)
    bins = {}
    for index, rect in enumerate(rects):
        grown = rect.grown(reach)
        for bx in range(grown.x0 // size, grown.x1 // size + 1):
            for by in range(grown.y0 // size, grown.y1 // size + 1):
                bins.setdefault((bx, by), []).append(index)
    for members in bins.values():
        for position, index in enumerate(members):
            for other in members[position + 1:]:
                if find(index) != find(other) and _gap(rects[index], rects[other]) <= reach:
                    parent[find(index)] = find(other)
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(find(index), []).append(rect)
    return list(groups.values())


def _gap(first, second):
    """The larger of the x and y gaps between two rectangles, 0 where they touch."""
    return max(first.x0 - second.x1, second.x0 - first.x1, first.y0 - second.y1,
               second.y0 - first.y1, 0)


def _close(rects, spacing, width, hole):
    for _ in range(ROUNDS):
        xs, ys, cells = _closing(rects, spacing)
        if hole:
            cells = _fill_holes(cells, xs, ys, hole)
        bridges = _pinches(cells, xs, ys, spacing, width)
        rects = _rects(cells, xs, ys)
        if not bridges:
            return rects
        rects += bridges
    raise MergeError(f"corners still {spacing} nm or less apart after {ROUNDS} rounds of bridges")


def _closing(rects, spacing):
    """The grid and the cells (True for metal) of the closing of the union of `rects`."""
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    window = box.grown(2 * spacing)
    xs = np.unique([value for rect in rects for value in (rect.x0, rect.x1, rect.x0 - spacing,
                                                           rect.x1 + spacing)]
                   + [window.x0, window.x1])
    ys = np.unique([value for rect in rects for value in (rect.y0, rect.y1, rect.y0 - spacing,
                                                           rect.y1 + spacing)]
                   + [window.y0, window.y1])
    index_x = {value: index for index, value in enumerate(xs.tolist())}
    index_y = {value: index for index, value in enumerate(ys.tolist())}

    # Elements: 2k is the point xs[k], 2k + 1 the open interval (xs[k], xs[k + 1]). A square
    # [q, q + s] x [q, q + s] is free where its inside misses every rectangle, so its corner q
    # must stay out of the open box (x0 - s, x1) x (y0 - s, y1) of each.
    good = np.ones((2 * len(xs) - 1, 2 * len(ys) - 1), dtype=bool)
    for rect in rects:
        good[2 * index_x[rect.x0 - spacing] + 1: 2 * index_x[rect.x1],
             2 * index_y[rect.y0 - spacing] + 1: 2 * index_y[rect.y1]] = False
    counts = np.zeros((good.shape[0] + 1, good.shape[1] + 1), dtype=np.int32)
    counts[1:, 1:] = good.cumsum(axis=0, dtype=np.int32).cumsum(axis=1, dtype=np.int32)

    # a cell is free where a free square holds its middle: some free corner lies in
    # [middle - s, middle] on both axes
    low_x, high_x = _reach(xs, spacing)
    low_y, high_y = _reach(ys, spacing)
    inside = (counts[np.ix_(high_x + 1, high_y + 1)] - counts[np.ix_(low_x, high_y + 1)]
              - counts[np.ix_(high_x + 1, low_y)] + counts[np.ix_(low_x, low_y)])
    return xs, ys, inside == 0


def _reach(values, spacing):
    """For the middle m of each interval: the first and last element that meets [m - s, m]."""
    middles = (values[:-1] + values[1:]) / 2
    start = middles - spacing
    at = np.searchsorted(values, start, side="left")
    clipped = np.minimum(at, len(values) - 1)
    low = np.where(values[clipped] == start, 2 * at, 2 * at - 1)
    low = np.clip(low, 0, 2 * len(values) - 2)
    # the middle is never a coordinate, so the last element is the interval that holds it
    high = 2 * (np.searchsorted(values, middles, side="right") - 1) + 1
    return low, high


def _fill_holes(cells, xs, ys, least):
    """Cells with holes smaller than `least` (nm2) filled."""
    labels, count = ndimage.label(~cells)
    if count == 0:
        return cells
    areas = np.outer(np.diff(xs), np.diff(ys)).astype(np.float64)
    sizes = ndimage.sum(areas, labels, index=np.arange(1, count + 1))
    border = set(np.unique(np.concatenate([labels[0, :], labels[-1, :], labels[:, 0],
                                           labels[:, -1]])).tolist())
    small = [label for label in range(1, count + 1)
             if label not in border and sizes[label - 1] < least]
    if not small:
        return cells
    return cells | np.isin(labels, small)


def _pinches(cells, xs, ys, spacing, width):
    """Bridges between corners of the metal that face each other across a diagonal gap under
    `spacing`, where the box between them is free."""
    padded = np.pad(cells, 1)
    # the cells round grid point (i, j): lower left, lower right, upper left, upper right
    ll, lr = padded[:-1, :-1], padded[1:, :-1]
    ul, ur = padded[:-1, 1:], padded[1:, 1:]
    bridges = []
    # metal at the lower left of one corner and the upper right of the other, then the mirror
    for near, far, sign in (((ll & ~lr & ~ul), (ur & ~ul & ~lr), 1),
                            ((lr & ~ll & ~ur), (ul & ~ll & ~ur), -1)):
        starts = np.argwhere(near)
        ends = np.argwhere(far)
        if not len(starts) or not len(ends):
            continue
        size = spacing
        bins = {}
        for i, j in ends.tolist():
            bins.setdefault((int(xs[i]) // size, int(ys[j]) // size), []).append((i, j))
        metal = np.zeros((cells.shape[0] + 1, cells.shape[1] + 1), dtype=np.int32)
        metal[1:, 1:] = cells.cumsum(axis=0, dtype=np.int32).cumsum(axis=1, dtype=np.int32)
        for i, j in starts.tolist():
            x, y = int(xs[i]), int(ys[j])
            for bx in range(x // size - 1, x // size + 2):
                for by in range(y // size - 1, y // size + 2):
                    for ei, ej in bins.get((bx, by), ()):
                        ex, ey = int(xs[ei]), int(ys[ej])
                        dx, dy = (ex - x) * sign, ey - y
                        if dx < 0 or dy < 0 or dx * dx + dy * dy >= spacing * spacing:
                            continue
                        # the cells strictly between the two corners must be free
                        i0, i1 = sorted((i, ei))
                        if (metal[i1, ej] - metal[i0, ej] - metal[i1, j] + metal[i0, j]) != 0:
                            continue
                        bridges.append(_bridge(min(x, ex), y, max(x, ex), ey, width))
    return list(dict.fromkeys(bridges))


def _bridge(x0, y0, x1, y1, width):
    """A rectangle at least `width` across over the box between two corners, reaching into both."""
    reach_x = max(GRID, math.ceil((width - (x1 - x0)) / 2 / GRID) * GRID)
    reach_y = max(GRID, math.ceil((width - (y1 - y0)) / 2 / GRID) * GRID)
    return Rect(x0 - reach_x, y0 - reach_y, x1 + reach_x, y1 + reach_y)


def _rects(cells, xs, ys):
    """The metal cells as rectangles: runs along y in each column, joined across columns."""
    out = []
    open_runs = {}
    xs = xs.tolist()
    ys = ys.tolist()
    for i in range(cells.shape[0] + 1):
        runs = set()
        if i < cells.shape[0]:
            column = cells[i]
            edges = np.flatnonzero(np.diff(np.concatenate(([0], column.view(np.int8), [0]))))
            runs = set(zip(edges[0::2].tolist(), edges[1::2].tolist()))
        for run in list(open_runs):
            if run not in runs:
                start = open_runs.pop(run)
                out.append(Rect(xs[start], ys[run[0]], xs[i], ys[run[1]]))
        for run in runs:
            open_runs.setdefault(run, i)
    return out
