"""Straps between the pins of placed cells, on metal2 and metal3."""

from ..geometry import Rect

# via stack from a child's metal1 pin up to metal3 (nm); Magic draws each cut inside its contact
VIA1 = 260
VIA2 = 280
PADS = {"metal1": 320, "metal2": 380, "metal3": 380}

# kept from any other shape of the child, a little over each layer's spacing rule
CLEARANCE = {"metal1": 200, "metal2": 200, "metal3": 320}
CUTS = {"metal1": ("mcon", "via1"), "metal2": ("via1", "via2"), "metal3": ("via2",)}
STACK = {"metal1": ("metal1", "metal2", "metal3"), "metal2": ("metal2", "metal3"),
         "metal3": ("metal3",)}

SEARCH_STEP = 20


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


def access_point(layout, port):
    """A point on `port` where a via stack up to metal3 lands clear of every other shape.

    The stack's pad on the pin's own layer may reach past the pin's metal, so long as it keeps
    its clearance from metal that is not joined to the pin. The pads above keep their clearance
    from every shape of the cell on their layers, whatever its net. The point nearest the
    label's centre wins. Returns (x, y) in the cell's coordinates.
    """
    labels = [label for label in layout.labels if label.name == port]
    if not labels:
        raise RouteError(f"{layout.name} has no port {port!r}")
    label = labels[0]
    if label.layer not in STACK:
        raise RouteError(f"{layout.name}: port {port} is on {label.layer}, not metal1 to metal3")

    # the pin's metal, followed up through the cuts that stand on it
    own = {label.layer: connected(layout.on(label.layer), label.rect)}
    layers = STACK[label.layer]
    for lower, upper, cut in zip(layers, layers[1:], ("via1", "via2")[3 - len(layers):]):
        cuts = [rect for rect in layout.on(cut) if any(_touches(rect, m) for m in own[lower])]
        seeds = [rect for rect in layout.on(upper) if any(_overlaps(rect, c) for c in cuts)]
        own[upper] = []
        for seed in seeds:
            if seed not in own[upper]:
                own[upper] += [rect for rect in connected(layout.on(upper), seed)
                               if rect not in own[upper]]
    obstacles = {}
    for layer in layers:
        shapes = [rect for rect in layout.on(layer) if rect not in own[layer]]
        for cut in CUTS[layer]:
            if cut == "mcon" and layer != label.layer:
                continue
            shapes += [rect for rect in layout.on(cut)
                       if not any(_touches(rect, m) for m in own[layer])]
        obstacles[layer] = shapes
    pin = own[label.layer]

    area = label.rect
    for rect in pin:
        area = area.union(rect)
    reach = max(PADS.values()) + max(CLEARANCE.values())
    near = {layer: [rect for rect in shapes if _overlaps(rect, area.grown(reach))]
            for layer, shapes in obstacles.items()}

    center_x, center_y = (int(value) for value in label.rect.center)
    for rects in ([label.rect], pin):
        candidates = set()
        for rect in rects:
            for x in range(rect.x0 - rect.x0 % SEARCH_STEP, rect.x1 + 1, SEARCH_STEP):
                for y in range(rect.y0 - rect.y0 % SEARCH_STEP, rect.y1 + 1, SEARCH_STEP):
                    candidates.add((x, y))
        for x, y in sorted(candidates, key=lambda point: (abs(point[0] - center_x)
                                                           + abs(point[1] - center_y), point)):
            if not any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1 for rect in pin):
                continue
            if all(not _overlaps(_square(x, y, PADS[layer]).grown(CLEARANCE[layer]), rect)
                   for layer, shapes in near.items() for rect in shapes):
                return x, y
    raise RouteError(f"{layout.name}: no place on port {port} for a via stack to metal3")


def draw_stack(layout, layer, x, y):
    """Pads and cuts from `layer` up to metal3 at (x, y); returns the metal3 pad."""
    for pad_layer in STACK[layer]:
        layout.paint(pad_layer, _square(x, y, PADS[pad_layer]))
    if layer == "metal1":
        layout.paint("via1", _square(x, y, VIA1))
    if layer in ("metal1", "metal2"):
        layout.paint("via2", _square(x, y, VIA2))
    return _square(x, y, PADS["metal3"])
