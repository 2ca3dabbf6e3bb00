"""A guard ring on its own, round an empty box, as a cell of its own."""

from dataclasses import dataclass

from ..geometry import Layout
from ..kit import KitError, check_kit, to_nm
from .guard_ring import MINIMUM_OPENING, GuardRing
from .drawing import WELL_ENCLOSURE, WELL_TO_SUBSTRATE_TAP, draw_tap_row
from .transistor import _tag

TAPS = {"nfet": "ptap", "pfet": "ntap"}

# tap as Magic writes it to GDS for sky130A
TAP_GDS = (65, 44)


@dataclass(frozen=True)
class RingCell:
    """The ring that a unit transistor of `kind` gets, round a box of width by length um.

    The box is what the ring clears, as for GuardRing: the tap's inner edge lies 0.3 um
    outside it. The N+ ring of a pfet sits in its nwell with a substrate tap row below.
    """

    kind: str
    width: float
    length: float
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if self.kind not in TAPS:
            raise KitError(f"unknown transistor kind {self.kind!r} (nfet for a P+ ring, "
                           f"pfet for an N+ ring)")
        for name in ("width", "length"):
            if to_nm(getattr(self, name), name) < MINIMUM_OPENING:
                raise KitError(f"ring {name} {getattr(self, name)} um is below the "
                               f"{MINIMUM_OPENING / 1000:g} um that a ring's box needs")

    @property
    def tap(self):
        return TAPS[self.kind]

    @property
    def ring(self):
        return GuardRing(self.tap, (0, 0, self.width, self.length), self.kit)

    @property
    def name(self):
        return f"ring_{self.tap}_w{_tag(self.width)}_l{_tag(self.length)}"

    @property
    def ports(self):
        return ["b", "vss"] if self.kind == "pfet" else ["b"]

    def netlist_context(self):
        return {"name": self.name, "ports": self.ports, "tap": self.tap,
                "width": self.width, "length": self.length}

    def layout(self):
        layout = Layout(self.name)
        ring = self.ring
        layout.label("b", "metal1", ring.draw(layout))
        if self.kind == "pfet":
            well = ring.outer.grown(WELL_ENCLOSURE)
            layout.shapes.insert(0, ("nwell", well))
            tap = draw_tap_row(layout, "nfet", well.y0 - WELL_TO_SUBSTRATE_TAP, well.x0, well.x1)
            layout.label("vss", "metal1", tap)
        return layout


def check_gds(ring, path):
    """Stand-in for LVS on a lone ring, which has no device to match; returns a failure or None.

    The GDS must hold exactly one closed tap ring, whose opening is the one drawn, and the
    ring's ports as its only labels.
    """
    try:
        import klayout.db as db
    except ImportError:
        return "the klayout module cannot be imported"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return f"cannot read {path}: {str(error).splitlines()[0]}"
    tops = layout.top_cells()
    if len(tops) != 1:
        return f"{path} has {len(tops)} top cells"
    top = tops[0]

    openings = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*TAP_GDS))).merged().each():
        for hole in range(polygon.holes()):
            points = [(point.x, point.y) for point in polygon.each_point_hole(hole)]
            openings.append(tuple(round(value * layout.dbu * 1000) for value in
                                  (min(x for x, _ in points), min(y for _, y in points),
                                   max(x for x, _ in points), max(y for _, y in points))))
    inner = ring.ring.inner
    drawn = (inner.x0, inner.y0, inner.x1, inner.y1)
    if openings != [drawn]:
        return f"closed tap rings with openings {openings} nm, where one of {drawn} nm is drawn"

    texts = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                texts.append(shapes.shape().text.string)
            shapes.next()
    if sorted(texts) != sorted(ring.ports):
        return f"labels {sorted(texts)}, where the ports are {ring.ports}"
    return None
