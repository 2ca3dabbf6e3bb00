"""Rectangles and labels in nanometres, collected per cell before any tool sees them."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Label:
    name: str
    layer: str
    rect: Rect


# orientation: x and y of a child's unit vectors in the parent, and Magic's getcell argument
ORIENTATIONS = {
    "N": ((1, 0), (0, 1), ""),
    "S": ((-1, 0), (0, -1), "180"),
    "FN": ((-1, 0), (0, 1), "h"),
    "FS": ((1, 0), (0, -1), "v"),
}


@dataclass(frozen=True)
class Instance:
    """A built cell placed in a parent: child point p lands on orientation(p) + (x, y)."""

    cell: "Layout"
    name: str
    x: int
    y: int
    orientation: str = "N"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"unknown orientation {self.orientation!r} of {self.name} "
                             f"(one of {', '.join(ORIENTATIONS)})")

    def point(self, x, y):
        (xx, xy), (yx, yy), _ = ORIENTATIONS[self.orientation]
        return x * xx + y * yx + self.x, x * xy + y * yy + self.y

    def transform(self, rect):
        x0, y0 = self.point(rect.x0, rect.y0)
        x1, y1 = self.point(rect.x1, rect.y1)
        return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    @property
    def bbox(self):
        return self.transform(self.cell.bbox())

    def on(self, layer):
        """The child's shapes on `layer`, its own instances' included, in parent coordinates."""
        return [self.transform(rect) for rect in self.cell.on(layer)]

    def pin(self, port):
        for label in self.cell.labels:
            if label.name == port:
                return Label(label.name, label.layer, self.transform(label.rect))
        raise KeyError(f"{self.cell.name} has no port {port!r} (instance {self.name})")


@dataclass
class Layout:
    """Shapes of one cell in paint order, its placed cells, and its port labels in port order."""

    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    # labelled nets that are not ports, for probes of the extracted netlist
    probes: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def label(self, name, layer, rect):
        if any(label.name == name for label in self.labels):
            raise ValueError(f"port {name} labelled twice in {self.name}")
        self.labels.append(Label(name, layer, rect))

    def probe(self, name, layer, rect):
        if any(label.name == name for label in self.labels + self.probes):
            raise ValueError(f"net {name} labelled twice in {self.name}")
        self.probes.append(Label(name, layer, rect))

    def place(self, cell, name, x, y, orientation="N"):
        if any(instance.name == name for instance in self.instances):
            raise ValueError(f"instance {name} placed twice in {self.name}")
        instance = Instance(cell, name, x, y, orientation)
        self.instances.append(instance)
        return instance

    def place_corner(self, cell, name, left, bottom, orientation="N"):
        """Place `cell` so that its box's lower left corner lands on (left, bottom)."""
        box = Instance(cell, name, 0, 0, orientation).bbox
        return self.place(cell, name, left - box.x0, bottom - box.y0, orientation)

    def on(self, layer):
        own = [rect for shape_layer, rect in self.shapes if shape_layer == layer]
        return own + [rect for instance in self.instances for rect in instance.on(layer)]

    def bbox(self, layers=None):
        rects = [rect for layer, rect in self.shapes if layers is None or layer in layers]
        if layers is None:
            rects += [instance.bbox for instance in self.instances]
        if not rects:
            raise ValueError(f"{self.name} has no shapes")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    @property
    def ports(self):
        return [label.name for label in self.labels]
