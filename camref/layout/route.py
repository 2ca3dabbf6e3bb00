"""Straps between the pins of placed cells, on metal2 and metal3."""

import heapq
from collections import defaultdict

from ..geometry import Instance, Rect
from .merge import merged

# via stack from a child's pin up to metal3 (nm); Magic draws each cut inside its contact.
# The metal3 pad of a stack is as large as met3's least area, because a strap may leave it
# on metal2.
VIA1 = 260
VIA2 = 280
PADS = {"metal1": 320, "metal2": 380, "metal3": 490}

# kept from any other shape of the child, a little over each layer's spacing rule
CLEARANCE = {"metal1": 200, "metal2": 200, "metal3": 320}
CUTS = {"metal1": ("mcon", "via1"), "metal2": ("via1", "via2"), "metal3": ("via2",)}
STACK = {"metal1": ("metal1", "metal2", "metal3"), "metal2": ("metal2", "metal3"),
         "metal3": ("metal3",)}
CUT_CLEARANCE = 200
SEARCH_STEP = 20

# strap grid: wires and the via pads between the two layers
LAYERS = ("metal2", "metal3")
WIRE = 300
VIA_PAD = 380
PITCH = 760
# a net's runs keep GAP between the edges of squares of REACH round any grid point that
# another net holds on the same layer: a stack's metal3 pad and a via pad, or less
REACH = PADS["metal3"] // 2 + VIA_PAD // 2
GAP = 320
SEPARATION = REACH + GAP
VIA_COST = 3000
# the rules that a net's merged metal keeps: spacing, least width and least hole area (nm2)
MERGED = ("metal1", "metal2", "metal3")
SPACING = {"metal1": 140, "metal2": 140, "metal3": 300}
WIDTH = {"metal1": 140, "metal2": 140, "metal3": 300}
HOLE = {"metal1": 140000, "metal2": 140000, "metal3": 200000}
# least gap between two cuts' areas as Magic draws them (a cut and its enclosure)
CUT_SPACING = {"via1": 60, "via2": 120}
ATTEMPTS = 12
# metal3 runs across and metal2 up and down, where either has the choice
WRONG_WAY = 2.0


class RouteError(ValueError):
    pass


def _square(x, y, side):
    half = side // 2
    return Rect(x - half, y - half, x - half + side, y - half + side)


def _touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def connected(rects, seed):
    """The rectangles joined to `seed` through touching ones, seed's own included."""
    found = [seed]
    left = list(rects)
    grew = True
    while grew:
        grew = False
        for rect in list(left):
            if any(_touches(rect, member) for member in found):
                found.append(rect)
                left.remove(rect)
                grew = True
    return found


def _pin(cell, port):
    if isinstance(cell, Instance):
        return cell.pin(port)
    for label in cell.labels:
        if label.name == port:
            return label
    raise KeyError(port)


def access_point(cell, port, avoid=None):
    """A point on `port` where a via stack up to metal3 lands clear of every other shape.

    `cell` is a Layout, or an Instance for parent coordinates. The stack's pad on the pin's
    own layer may reach past the pin's metal, so long as it keeps its clearance from metal
    that is not joined to the pin. The pads above keep their clearance from every other
    shape on their layers, and from the rectangles of `avoid` (layer to list). The point
    nearest the label's centre wins. Returns (x, y) and the pin's layer.
    """
    name = cell.name if isinstance(cell, Instance) else cell.name
    try:
        label = _pin(cell, port)
    except KeyError:
        raise RouteError(f"{name} has no port {port!r}") from None
    if label.layer not in STACK:
        raise RouteError(f"{name}: port {port} is on {label.layer}, not metal1 to metal3")

    # the pin's metal, followed up through the cuts that stand on it
    shapes = {layer: cell.on(layer) for layer in ("metal1", "metal2", "metal3", "mcon", "via1", "via2")}
    own = {label.layer: connected(shapes[label.layer], label.rect)}
    layers = STACK[label.layer]
    for lower, upper, cut in zip(layers, layers[1:], ("via1", "via2")[3 - len(layers):]):
        cuts = [rect for rect in shapes[cut] if any(_touches(rect, m) for m in own[lower])]
        own[upper] = []
        for seed in (rect for rect in shapes[upper] if any(_overlaps(rect, c) for c in cuts)):
            if seed not in own[upper]:
                own[upper] += [rect for rect in connected(shapes[upper], seed)
                               if rect not in own[upper]]
    obstacles = {}
    for layer in layers:
        others = [rect for rect in shapes[layer] if rect not in own[layer]]
        for cut in CUTS[layer]:
            if cut == "mcon" and layer != label.layer:
                continue
            others += [rect for rect in shapes[cut] if not any(_touches(rect, m) for m in own[layer])]
        obstacles[layer] = others + list((avoid or {}).get(layer, []))
    area = label.rect
    for rect in (rect for rects in own.values() for rect in rects):
        area = area.union(rect)
    reach = max(PADS.values()) + max(CLEARANCE.values())
    near = {layer: [rect for rect in others if _overlaps(rect, area.grown(reach))]
            for layer, others in obstacles.items()}
    near_cuts = {cut: [rect for rect in shapes[cut] if _overlaps(rect, area.grown(reach))]
                 for cut in ("via1", "via2")}

    # on the pin's own layer first, then on its metal above, where a cut of the cell is in the way
    center_x, center_y = (int(value) for value in label.rect.center)
    for start in layers:
        pin = own[start]
        stack = STACK[start]
        # a stacked cut must not merge with one of the cell's, whatever its net
        cuts = {"via1": VIA1, "via2": VIA2}
        cuts = {cut: side for cut, side in cuts.items()
                if (cut == "via1" and start == "metal1") or (cut == "via2" and start != "metal3")}
        for rects in (([label.rect] if start == label.layer else []), pin):
            candidates = set()
            for rect in rects:
                for x in range(rect.x0 - rect.x0 % SEARCH_STEP, rect.x1 + 1, SEARCH_STEP):
                    for y in range(rect.y0 - rect.y0 % SEARCH_STEP, rect.y1 + 1, SEARCH_STEP):
                        candidates.add((x, y))
            for x, y in sorted(candidates, key=lambda point: (abs(point[0] - center_x)
                                                               + abs(point[1] - center_y), point)):
                if not any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1 for rect in pin):
                    continue
                pads = {layer: _square(x, y, PADS[layer]) for layer in stack}
                kept = {layer: pad.grown(CLEARANCE[layer]) for layer, pad in pads.items()}
                if all(not _overlaps(kept[layer], rect) for layer in stack for rect in near[layer]) \
                        and all(_overlaps(pads[layer], rect) or not _overlaps(kept[layer], rect)
                                for layer in stack for rect in own[layer]) \
                        and all(not _overlaps(_square(x, y, side).grown(CUT_CLEARANCE), rect)
                                for cut, side in cuts.items() for rect in near_cuts[cut]):
                    return (x, y), start
    raise RouteError(f"{name}: no place on port {port} for a via stack to metal3")


class Router:
    """Straps the nets of a block on a grid of metal2 and metal3 over and between its cells.

    Each pin gets a via stack up to metal3 at its access point, and that point becomes a grid
    point of its own. A net may use a grid point only where no other net holds one within
    SEPARATION on the same layer, and metal2 keeps clear of every metal2 and via of the cells.
    """

    def __init__(self, layout, margin=3000, keepout=None):
        self.layout = layout
        self.margin = margin
        # layer: rectangles that the straps clear as they clear the cells' own shapes
        self.keepout = keepout or {}
        self.terminals = defaultdict(list)   # net: [(x, y, layer of the pin)]
        self.reserved = {layer: [] for layer in LAYERS}

    def _avoid(self, net):
        avoid = {}
        for other, points in self.terminals.items():
            if other == net:
                continue
            for x, y, layer in points:
                for pad_layer in STACK[layer]:
                    avoid.setdefault(pad_layer, []).append(_square(x, y, PADS[pad_layer]))
        return avoid

    def pin(self, net, instance, port):
        (x, y), layer = access_point(instance, port, self._avoid(net))
        self.terminals[net].append((x, y, layer))
        return x, y

    def terminal(self, net, x, y):
        """A block port on metal3 at (x, y), to be labelled by the caller."""
        self.terminals[net].append((x, y, "metal3"))
        return _square(x, y, PADS["metal3"])

    # grid
    def _lines(self, box):
        """Grid lines: one through every terminal, and the even pitch where none is near."""
        xs = {x for points in self.terminals.values() for x, _, _ in points}
        ys = {y for points in self.terminals.values() for _, y, _ in points}
        grid_x = [x for x in range(box.x0 - box.x0 % 5, box.x1, PITCH)
                  if all(abs(x - other) >= PITCH for other in xs)]
        grid_y = [y for y in range(box.y0 - box.y0 % 5, box.y1, PITCH)
                  if all(abs(y - other) >= PITCH for other in ys)]
        return sorted(set(grid_x) | xs), sorted(set(grid_y) | ys)

    def route(self, order=None):
        """Strap every net, in `order` first; returns the metal3 pads of each net's terminals."""
        layout = self.layout
        box = layout.bbox().grown(self.margin)
        xs, ys = self._lines(box)
        column = {x: i for i, x in enumerate(xs)}
        row = {y: j for j, y in enumerate(ys)}
        self._column, self._row = column, row

        # where metal2 may run and where a via may stand, clear of the cells' own shapes
        blocked = {}
        cells = {layer: layout.on(layer) + list(self.keepout.get(layer, ()))
                 for layer in ("metal2", "via1", "via2", "metal3")}
        for layer, clearance, pad, kinds in (
                ("metal2", CLEARANCE["metal2"], WIRE, ("metal2", "via1", "via2")),
                ("via", CLEARANCE["metal2"], VIA_PAD, ("metal2", "via1", "via2")),
                ("metal3", CLEARANCE["metal3"], WIRE, ("metal3", "via2")),
                ("via3", CLEARANCE["metal3"], VIA_PAD, ("metal3", "via2"))):
            shapes = [rect for kind in kinds for rect in cells[kind]]
            blocked[layer] = self._blocked(shapes, xs, ys, pad, clearance)
            if layer in LAYERS:
                # grid lines can stand over a pitch apart, so a run between two free points
                # may still pass over a narrow shape of a cell
                blocked[f"{layer} runs"] = self._blocked_runs(shapes, xs, ys, pad, clearance)

        # A net that finds no way is moved to the front and every net is strapped again.
        nets = list(order or []) + sorted(net for net in self.terminals if net not in (order or []))
        for _ in range(ATTEMPTS):
            failed, found = self._attempt(nets, xs, ys, column, row, blocked)
            if failed is None:
                break
            nets.remove(failed[0])
            nets.insert(0, failed[0])
        else:
            net, (x, y) = failed
            raise RouteError(f"{layout.name}: no strap for net {net} to ({x / 1000:.3f}, "
                             f"{y / 1000:.3f}) um in {ATTEMPTS} orders of the nets")
        trees, edges = found

        # Each net's metal is drawn whole on each layer, merged so that no gap or notch under the
        # spacing rule is left between its pieces, and then the cuts, clear of each other.
        pads = {}
        cuts = []
        drawn = {}
        for net in trees:
            metal = {layer: [] for layer in MERGED}
            own_cuts = {"via1": [], "via2": []}
            pads[net] = []
            for x, y, layer in self.terminals[net]:
                for pad_layer in STACK[layer]:
                    metal[pad_layer].append(_square(x, y, PADS[pad_layer]))
                if layer == "metal1":
                    own_cuts["via1"].append(_square(x, y, VIA1))
                if layer in ("metal1", "metal2"):
                    own_cuts["via2"].append(_square(x, y, VIA2))
                pads[net].append(_square(x, y, PADS["metal3"]))
            for (i, j, level), (i1, j1, level1) in edges[net]:
                x, y, x1, y1 = xs[i], ys[j], xs[i1], ys[j1]
                if level == level1:
                    metal[LAYERS[level]].append(Rect(min(x, x1) - WIRE // 2, min(y, y1) - WIRE // 2,
                                                     max(x, x1) + WIRE // 2, max(y, y1) + WIRE // 2))
                else:
                    metal["metal2"].append(_square(x, y, VIA_PAD))
                    metal["metal3"].append(_square(x, y, VIA_PAD))
                    own_cuts["via2"].append(_square(x, y, VIA2))
            drawn[net] = {}
            for layer, rects in metal.items():
                if rects:
                    drawn[net][layer] = merged(rects, SPACING[layer], WIDTH[layer], HOLE[layer])
                    for rect in drawn[net][layer]:
                        layout.paint(layer, rect)
            for cut, rects in own_cuts.items():
                cuts += [(cut, rect) for rect in _spread(rects, CUT_SPACING[cut])]
        _check_apart(layout.name, drawn)

        # Magic replaces a contact by whatever is painted over it later, so cuts go last
        for cut, rect in cuts:
            layout.paint(cut, rect)
        layout.shapes[:] = ([shape for shape in layout.shapes if shape[0] not in ("via1", "via2")]
                            + [shape for shape in layout.shapes if shape[0] in ("via1", "via2")])
        return pads

    def _attempt(self, nets, xs, ys, column, row, blocked):
        """Strap the nets in this order; the first that fails and where, or the trees and runs."""
        holders = {layer: defaultdict(list) for layer in LAYERS}

        def hold(layer, x, y, net):
            holders[layer][(x // SEPARATION, y // SEPARATION)].append((x, y, net))

        # every net's terminals hold their grid points from the start
        for net, points in self.terminals.items():
            for x, y, _ in points:
                for layer in LAYERS:
                    hold(layer, x, y, net)

        trees = {}
        edges = {}
        for net in nets:
            points = self.terminals[net]
            tree = {(column[points[0][0]], row[points[0][1]], 1)}
            edges[net] = []
            for x, y, _ in sorted(points[1:], key=lambda p: abs(p[0] - points[0][0]) + abs(p[1] - points[0][1])):
                target = (column[x], row[y], 1)
                if target in tree:
                    continue
                path = self._search(net, tree, target, xs, ys, blocked, holders)
                if path is None:
                    return (net, (x, y)), None
                for i, j, level in path:
                    hold(LAYERS[level], xs[i], ys[j], net)
                edges[net] += list(zip(path, path[1:]))
                tree.update(path)
            trees[net] = tree
        return None, (trees, edges)

    @staticmethod
    def _blocked(shapes, xs, ys, pad, clearance):
        """Grid points (i, j) whose square of side `pad` comes within `clearance` of a shape."""
        found = set()
        reach = pad // 2 + clearance
        for rect in shapes:
            lo = _first(xs, rect.x0 - reach)
            for i in range(lo, len(xs)):
                if xs[i] >= rect.x1 + reach:
                    break
                low = _first(ys, rect.y0 - reach)
                for j in range(low, len(ys)):
                    if ys[j] >= rect.y1 + reach:
                        break
                    found.add((i, j))
        return found

    @staticmethod
    def _blocked_runs(shapes, xs, ys, pad, clearance):
        """Runs between neighbouring grid points, (i, j, 1, 0) across or (i, j, 0, 1) up from
        (i, j), whose wire of width `pad` comes within `clearance` of a shape."""
        found = set()
        reach = pad // 2 + clearance
        for rect in shapes:
            # lines that pass the shape, and the runs along each that reach it
            for lines, along, low, high, run_low, run_high, up in (
                    (xs, ys, rect.x0, rect.x1, rect.y0, rect.y1, True),
                    (ys, xs, rect.y0, rect.y1, rect.x0, rect.x1, False)):
                for line in range(_first(lines, low - reach + 1), len(lines)):
                    if lines[line] >= high + reach:
                        break
                    for step in range(max(_first(along, run_low - reach + 1) - 1, 0), len(along) - 1):
                        if along[step] >= run_high + reach:
                            break
                        if along[step + 1] > run_low - reach:
                            found.add((line, step, 0, 1) if up else (step, line, 1, 0))
        return found

    def _search(self, net, tree, target, xs, ys, blocked, holders):
        """Cheapest path from the tree to `target` over grid points that `net` may use."""
        def free(layer, low_x, low_y, high_x, high_y):
            """No other net holds a point within SEPARATION of the run from (low_x, low_y) to
            (high_x, high_y)."""
            for bx in range(low_x // SEPARATION - 1, high_x // SEPARATION + 2):
                for by in range(low_y // SEPARATION - 1, high_y // SEPARATION + 2):
                    for x, y, holder in holders[layer].get((bx, by), ()):
                        if holder == net:
                            continue
                        dx = max(low_x - x, 0, x - high_x) - REACH
                        dy = max(low_y - y, 0, y - high_y) - REACH
                        if max(dx, 0) ** 2 + max(dy, 0) ** 2 < GAP ** 2:
                            return False
            return True

        # holders do not change during one search, so each point's and run's answer is kept
        answers = {}

        def clear(level, i, j, fi, fj):
            key = (level, i, j, fi, fj) if (i, j) <= (fi, fj) else (level, fi, fj, i, j)
            answer = answers.get(key)
            if answer is None:
                x0, x1 = sorted((xs[i], xs[fi]))
                y0, y1 = sorted((ys[j], ys[fj]))
                answer = answers[key] = free(LAYERS[level], x0, y0, x1, y1)
            return answer

        # runs out of the net's own terminals may pass the pin metal they stand on
        ends = {(self._column[x], self._row[y], 1) for x, y, _ in self.terminals[net]}
        goal_x, goal_y = xs[target[0]], ys[target[1]]
        columns, rows = len(xs), len(ys)
        points_blocked = [blocked[layer] for layer in LAYERS]
        runs_blocked = [blocked[f"{layer} runs"] for layer in LAYERS]
        vias_blocked = (blocked["via"], blocked["via3"])
        frontier = []
        cost = {}
        came = {}
        for node in tree:
            cost[node] = 0
            heapq.heappush(frontier, (abs(xs[node[0]] - goal_x) + abs(ys[node[1]] - goal_y), 0, node))
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if node == target:
                path = [node]
                while node in came:
                    node = came[node]
                    path.append(node)
                return path
            if spent > cost.get(node, float("inf")):
                continue
            i, j, level = node
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                ni, nj = i + di, j + dj
                if 0 <= ni < columns and 0 <= nj < rows:
                    length = abs(xs[ni] - xs[i]) + abs(ys[nj] - ys[j])
                    across = dj == 0
                    if across != (level == 1):
                        length *= WRONG_WAY
                    steps.append(((ni, nj, level), length))
            if (i, j) not in vias_blocked[0] and (i, j) not in vias_blocked[1]:
                steps.append(((i, j, 1 - level), VIA_COST))
            for following, length in steps:
                fi, fj, flevel = following
                if following != target:
                    if (fi, fj) in points_blocked[flevel]:
                        continue
                    if not clear(flevel, fi, fj, fi, fj):
                        continue
                if flevel == level and not clear(level, i, j, fi, fj):
                    continue
                if flevel == level and following != target and node not in ends \
                        and (min(i, fi), min(j, fj), abs(fi - i), abs(fj - j)) in runs_blocked[level]:
                    continue
                total = spent + length
                if total < cost.get(following, float("inf")):
                    cost[following] = total
                    came[following] = node
                    estimate = abs(xs[fi] - goal_x) + abs(ys[fj] - goal_y)
                    heapq.heappush(frontier, (total + estimate, total, following))
        return None


def _gap(first, second):
    """The x and y gaps between two rectangles, 0 where they overlap on that axis."""
    return (max(first.x0 - second.x1, second.x0 - first.x1, 0),
            max(first.y0 - second.y1, second.y0 - first.y1, 0))


def _spread(cuts, spacing):
    """The cuts less any that comes within `spacing` of one kept before it (overlaps included).

    Both stand in one net's merged metal on either side, since the pads round two cuts so close
    merge, so a cut left out loses no connection.
    """
    kept = []
    for cut in cuts:
        if all(max(_gap(cut, other)) >= spacing for other in kept):
            kept.append(cut)
    return kept


def _check_apart(name, drawn, size=2000):
    """Refuse two nets whose merged metal comes closer than the spacing rule on a layer."""
    for layer in MERGED:
        bins = {}
        for net, layers in drawn.items():
            for rect in layers.get(layer, ()):
                grown = rect.grown(SPACING[layer])
                for bx in range(grown.x0 // size, grown.x1 // size + 1):
                    for by in range(grown.y0 // size, grown.y1 // size + 1):
                        bins.setdefault((bx, by), []).append((net, rect))
        for members in bins.values():
            for index, (net, rect) in enumerate(members):
                for other, other_rect in members[index + 1:]:
                    if other == net:
                        continue
                    dx, dy = _gap(rect, other_rect)
                    if dx * dx + dy * dy < SPACING[layer] ** 2:
                        raise RouteError(f"{name}: nets {net} and {other} come within "
                                         f"{SPACING[layer]} nm on {layer} near "
                                         f"({rect.x0 / 1000:.3f}, {rect.y0 / 1000:.3f}) um")


def _first(values, least):
    """Index of the first of the sorted `values` that is at least `least`."""
    low, high = 0, len(values)
    while low < high:
        middle = (low + high) // 2
        if values[middle] < least:
            low = middle + 1
        else:
            high = middle
    return low
