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


@dataclass
class Layout:
    """Shapes of one cell in paint order, with its port labels in port order."""

    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def label(self, name, layer, rect):
        if any(label.name == name for label in self.labels):
            raise ValueError(f"port {name} labelled twice in {self.name}")
        self.labels.append(Label(name, layer, rect))

    def on(self, layer):
        return [rect for shape_layer, rect in self.shapes if shape_layer == layer]

    def bbox(self, layers=None):
        rects = [rect for layer, rect in self.shapes if layers is None or layer in layers]
        if not rects:
            raise ValueError(f"{self.name} has no shapes")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    @property
    def ports(self):
        return [label.name for label in self.labels]
