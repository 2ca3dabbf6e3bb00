"""A row of CMOS inverters, nfets in a P+ ring and pfets above them in an nwell with an N+ ring."""

from dataclasses import dataclass

from ..geometry import Layout, Rect
from ..kit import GRID, KitError, check_kit
from ..layout.route import CLEARANCE as ACCESS_CLEARANCE, PADS as ACCESS_PADS
from ..records import INVERTER_N, INVERTER_P, SHORTEST_LOGIC_PFET
from .guard_ring import CLEARANCE, RING_WIDTH, GuardRing
from .transistor import WELL_ENCLOSURE, WELL_TO_SUBSTRATE_TAP, UnitTransistor, draw_device

# columns (nm): the output strap rises at OUTPUT_X from the column's left edge, the input strap
# from the gate pads, which are put in line
OUTPUT_X = 230
LANDING = 200
VIA = 260
STRAP = 320
STRAP_END = 30
COLUMN_SPACE = 200


@dataclass(frozen=True)
class InverterRow:
    """`count` inverters; nfet and pfet give width, length and fingers in um, such as a records.Group."""

    count: int
    nfet: object = INVERTER_N
    pfet: object = INVERTER_P
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if isinstance(self.count, bool) or not isinstance(self.count, int) or self.count < 1:
            raise KitError(f"an inverter row needs a whole number of inverters, one at least, "
                           f"not {self.count!r}")
        object.__setattr__(self, "nfet", _device(self.nfet, "nfet", self.kit))
        object.__setattr__(self, "pfet", _device(self.pfet, "pfet", self.kit))
        if self.pfet.length < SHORTEST_LOGIC_PFET:
            raise KitError(f"inverter pfet length {self.pfet.length} um is below the "
                           f"{SHORTEST_LOGIC_PFET} um that every logic pfet keeps")

    @property
    def name(self):
        return (f"inverter_row_{self.count}_{self.nfet.name.removeprefix('unit_')}"
                f"_{self.pfet.name.removeprefix('unit_')}")

    @property
    def inputs(self):
        return [f"in{index}" for index in range(self.count)]

    @property
    def outputs(self):
        return [f"out{index}" for index in range(self.count)]

    @property
    def ports(self):
        return self.inputs + self.outputs + ["vdd", "vss"]

    def netlist_context(self):
        def size(device):
            return {"width": device.width, "length": device.length, "fingers": device.fingers}

        return {"name": self.name, "ports": self.ports, "count": self.count,
                "nfet": size(self.nfet), "pfet": size(self.pfet)}

    def layout(self):
        return _draw(self)


def _device(size, kind, kit):
    if size is None:
        raise KitError(f"the inverter {kind} is missing")
    if getattr(size, "kind", kind) != kind:
        raise KitError(f"the {kind} of an inverter cannot be of kind {size.kind!r}")
    try:
        width, length, fingers = size.width, size.length, size.fingers
    except AttributeError as error:
        raise KitError(f"the inverter {kind} must give width, length and fingers, "
                       f"not {size!r}") from error
    return UnitTransistor(kind, width, length, fingers, kit)


# layout

def _snap(value):
    return int(value) - int(value) % GRID


def _via(x, y):
    return Rect(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def _place(layout, transistor, x, y, column_x):
    """One device with its drain bus run left to the output strap; returns its pins."""
    pins = draw_device(layout, transistor, x, y)
    bus = pins["d"]
    landing = Rect(min(bus.x0, column_x + OUTPUT_X - LANDING), bus.y0, bus.x1, bus.y1)
    layout.paint("metal1", landing)
    return {"out": landing, "in": pins["g"], "s": pins["s"]}


def _column(nfet, pfet):
    """x of each device in its column, and the column pitch.

    The pitch keeps a via stack on an input's gate pad clear of the next column's metal1 and
    output strap, which is where camref.layout.route looks for a landing.
    """
    gates = {}
    for transistor in (nfet, pfet):
        gates[transistor.kind] = draw_device(Layout("scratch"), transistor, 0, 0)["g"].center[0]
    gate_x = _snap(max(gates.values()))
    offsets = {kind: gate_x - _snap(x) for kind, x in gates.items()}

    scratch = Layout("scratch")
    for transistor in (nfet, pfet):
        _place(scratch, transistor, offsets[transistor.kind], 0, 0)
    left = min(rect.x0 for rect in scratch.on("metal1"))
    box = scratch.bbox()
    pitch = max(gate_x + ACCESS_PADS["metal1"] // 2 + ACCESS_CLEARANCE["metal1"] - left,
                gate_x - OUTPUT_X + STRAP // 2 + ACCESS_PADS["metal2"] // 2 + ACCESS_CLEARANCE["metal2"],
                box.width + COLUMN_SPACE)
    return offsets, gate_x, _snap(pitch + GRID - 1)


def _row(layout, transistor, count, pitch, offset, y):
    return [_place(layout, transistor, column * pitch + offset, y, column * pitch)
            for column in range(count)]


def _ring(tap, x0, x1, box, kit):
    return GuardRing(tap, (x0 / 1000, box.y0 / 1000, x1 / 1000, box.y1 / 1000), kit)


def _top_side(ring, lower):
    """The metal1 of a ring's upper side, from the lower side that GuardRing.draw returns."""
    outer = ring.outer
    return Rect(lower.x0, outer.y0 + outer.y1 - lower.y1, lower.x1, outer.y0 + outer.y1 - lower.y0)


def _draw(row):
    offsets, gate_x, pitch = _column(row.nfet, row.pfet)

    # both rows span the same x, so the rings line up
    scratch = Layout("scratch")
    _row(scratch, row.nfet, row.count, pitch, offsets["nfet"], 0)
    nfet_box = scratch.bbox()
    scratch = Layout("scratch")
    _row(scratch, row.pfet, row.count, pitch, offsets["pfet"], 0)
    pfet_box = scratch.bbox()
    x0, x1 = min(nfet_box.x0, pfet_box.x0), max(nfet_box.x1, pfet_box.x1)

    # P+ ring, the well's spacing from it, then the N+ ring and the pfets
    ptap = _ring("ptap", x0, x1, nfet_box, row.kit)
    well_y0 = ptap.outer.y1 + WELL_TO_SUBSTRATE_TAP
    pfet_y = well_y0 + WELL_ENCLOSURE + RING_WIDTH + CLEARANCE - pfet_box.y0
    ntap = _ring("ntap", x0, x1, pfet_box.moved(0, pfet_y), row.kit)

    layout = Layout(row.name)
    nfets = _row(layout, row.nfet, row.count, pitch, offsets["nfet"], 0)
    pfets = _row(layout, row.pfet, row.count, pitch, offsets["pfet"], pfet_y)

    # sources down to the lower side of their own ring, painted before the ring's cuts
    for pins, ring in [(pins, ptap) for pins in nfets] + [(pins, ntap) for pins in pfets]:
        source = pins["s"]
        layout.paint("metal1", Rect(source.x0, ring.outer.y0 + RING_WIDTH // 2, source.x1, source.y1))
    layout.shapes.insert(0, ("nwell", ntap.outer.grown(WELL_ENCLOSURE)))
    vss = ptap.draw(layout)
    vdd = _top_side(ntap, ntap.draw(layout))

    # input and output straps on metal2, via1 painted last
    vias = []
    for column, (nfet, pfet) in enumerate(zip(nfets, pfets)):
        for x, low, high in ((column * pitch + OUTPUT_X, nfet["out"], pfet["out"]),
                             (column * pitch + gate_x, nfet["in"], pfet["in"])):
            ends = [_via(x, _snap(pin.center[1])) for pin in (low, high)]
            layout.paint("metal2", Rect(x - STRAP // 2, ends[0].y0 - STRAP_END,
                                        x + STRAP // 2, ends[1].y1 + STRAP_END))
            vias += ends
    for via in vias:
        layout.paint("via1", via)

    for name, pins in zip(row.inputs, nfets):
        layout.label(name, "metal1", pins["in"])
    for name, pins in zip(row.outputs, nfets):
        layout.label(name, "metal1", pins["out"])
    layout.label("vdd", "metal1", vdd)
    layout.label("vss", "metal1", vss)
    return layout
