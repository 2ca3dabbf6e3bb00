"""Which gate belongs to which device, read back from a camref Layout's own rectangles."""

from dataclasses import dataclass

CONDUCTORS = ("poly", "li", "metal1", "metal2", "psd", "nsd")
CONTACTS = {
    "pc": ("poly", "li"),
    "ndiffc": ("li",),
    "pdiffc": ("li",),
    "psc": ("psd", "li"),
    "nsc": ("nsd", "li"),
    "mcon": ("li", "metal1"),
    "via1": ("metal1", "metal2"),
}
DIFFUSIONS = ("ndiff", "pdiff")


class TraceError(ValueError):
    pass


def _touch(a, b):
    """Overlap or a shared edge; a shared corner alone does not connect."""
    dx = min(a.x1, b.x1) - max(a.x0, b.x0)
    dy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def _overlap(a, b):
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


class Nets:
    """Union of touching shapes on one layer and of the layers a contact joins."""

    def __init__(self, layout):
        self.shapes = [(layer, rect) for layer, rect in layout.shapes
                       if layer in CONDUCTORS or layer in CONTACTS]
        self.parent = list(range(len(self.shapes)))
        for i, (layer_i, rect_i) in enumerate(self.shapes):
            for j in range(i):
                layer_j, rect_j = self.shapes[j]
                if layer_i == layer_j and layer_i in CONDUCTORS and _touch(rect_i, rect_j):
                    self._join(i, j)
                elif layer_i in CONTACTS and layer_j in CONTACTS[layer_i] and _overlap(rect_i, rect_j):
                    self._join(i, j)
                elif layer_j in CONTACTS and layer_i in CONTACTS[layer_j] and _overlap(rect_i, rect_j):
                    self._join(i, j)

        self.names = {}
        for label in layout.labels:
            hits = [i for i, (layer, rect) in enumerate(self.shapes)
                    if layer == label.layer and _overlap(rect, label.rect)]
            if not hits:
                raise TraceError(f"label {label.name} lies on no {label.layer}")
            roots = {self._root(i) for i in hits}
            if len(roots) != 1:
                raise TraceError(f"label {label.name} covers {len(roots)} separate nets")
            root = roots.pop()
            if root in self.names:
                raise TraceError(f"labels {self.names[root]} and {label.name} are shorted")
            self.names[root] = label.name

    def _root(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def _join(self, i, j):
        self.parent[self._root(i)] = self._root(j)

    def net(self, layer, rect):
        """Name of the labelled net of the drawn shape (layer, rect)."""
        for i, shape in enumerate(self.shapes):
            if shape == (layer, rect):
                root = self._root(i)
                if root not in self.names:
                    raise TraceError(f"{layer} {rect} reaches no labelled pin")
                return self.names[root]
        raise TraceError(f"no {layer} {rect} in the layout")


@dataclass(frozen=True)
class Finger:
    channel: object
    gate: str
    left: str
    right: str


def fingers(layout):
    """Every gate over diffusion with the nets of its gate and of the columns either side."""
    nets = Nets(layout)
    diffs = [rect for layer, rect in layout.shapes if layer in DIFFUSIONS]
    cuts = [(layer, rect) for layer, rect in layout.shapes if layer in ("ndiffc", "pdiffc")]
    found = {}
    for poly in layout.on("poly"):
        for diff in diffs:
            if not _overlap(poly, diff):
                continue
            channel = type(poly)(max(poly.x0, diff.x0), max(poly.y0, diff.y0),
                                 min(poly.x1, diff.x1), min(poly.y1, diff.y1))
            beside = [(layer, cut) for layer, cut in cuts if _overlap(cut, diff)
                      and cut.y0 < channel.y1 and cut.y1 > channel.y0]
            left = max((item for item in beside if item[1].x1 <= channel.x0), key=lambda item: item[1].x1)
            right = min((item for item in beside if item[1].x0 >= channel.x1), key=lambda item: item[1].x0)
            # a gate and the poly that extends it to its contact cover the same channel
            found[channel] = Finger(channel, nets.net("poly", poly), nets.net(*left), nets.net(*right))
    if not found:
        raise TraceError(f"{layout.name} has no gate over diffusion")
    return sorted(found.values(), key=lambda finger: (finger.channel.y0, finger.channel.x0))


def centroids(found, device_of):
    """Channel-area centroid (x, y) in nm of each device that device_of(finger) names."""
    sums = {}
    for finger in found:
        device = device_of(finger)
        area = finger.channel.width * finger.channel.height
        x, y = finger.channel.center
        total = sums.setdefault(device, [0, 0, 0])
        total[0] += area
        total[1] += area * x
        total[2] += area * y
    return {device: (sx / area, sy / area) for device, (area, sx, sy) in sums.items()}


def check_ring(layout, kind):
    """Devices and metal2 lie inside the ring, and a pfet's ring in its nwell above the substrate tap."""
    tap, diff = ("psd", "ndiff") if kind == "nfet" else ("nsd", "pdiff")
    ring = layout.bbox([tap])
    inside = layout.bbox([diff, "poly", "metal2"])
    assert ring.x0 < inside.x0 and ring.y0 < inside.y0 and ring.x1 > inside.x1 and ring.y1 > inside.y1
    if kind == "pfet":
        well = layout.bbox(["nwell"])
        assert well.x0 < ring.x0 and well.y0 < ring.y0 and well.x1 > ring.x1 and well.y1 > ring.y1
        assert layout.bbox(["psd"]).y1 < well.y0
