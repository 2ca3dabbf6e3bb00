"""P+ ring (ptap in substrate) and N+ ring (ntap in nwell) drawn round a box."""

from dataclasses import dataclass

from ..geometry import Layout, Rect
from ..kit import KitError, check_kit, to_nm
from .drawing import CUT, WELL_ENCLOSURE, WELL_TO_SUBSTRATE_TAP, draw_device, draw_tap_row

TAPS = {
    "ptap": {"tap": "psd", "contact": "psc", "well": None, "device": "nfet"},
    "ntap": {"tap": "nsd", "contact": "nsc", "well": "nwell", "device": "pfet"},
}

# ring cross-section, inner edge outwards (nm)
CLEARANCE = 300
TAP_CUT_ENCLOSURE = 120
RING_WIDTH = 2 * TAP_CUT_ENCLOSURE + CUT
M1_CUT_SIDE = 30
MINIMUM_OPENING = 1000
# a single finger under this width (um) gets its gate pad this far (nm) from the diffusion
NARROW = 1
NARROW_GATE_GAP = 650


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring whose inner edge lies CLEARANCE outside `box` (x0, y0, x1, y1 in um)."""

    tap: str
    box: tuple
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if self.tap not in TAPS:
            raise KitError(f"unknown guard ring tap {self.tap!r} (ptap or ntap)")
        if self.box is None or len(self.box) != 4:
            raise KitError(f"guard ring box must be (x0, y0, x1, y1) in um, not {self.box!r}")
        x0, y0, x1, y1 = (to_nm(value, "box") for value in self.box)
        if x1 - x0 < MINIMUM_OPENING or y1 - y0 < MINIMUM_OPENING:
            raise KitError(f"guard ring box {self.box} is smaller than "
                           f"{MINIMUM_OPENING / 1000} um on a side")

    @property
    def inner(self):
        return Rect(*(to_nm(value, "box") for value in self.box)).grown(CLEARANCE)

    @property
    def outer(self):
        return self.inner.grown(RING_WIDTH)

    def draw(self, layout):
        """Paint the ring; return its metal1 ring's lower side for the label."""
        spec = TAPS[self.tap]
        inner, outer = self.inner, self.outer
        for side in _sides(outer, inner):
            layout.paint(spec["tap"], side)

        # li and metal1 follow the cut centre line all round
        cut_in = inner.grown(TAP_CUT_ENCLOSURE)
        cut_out = cut_in.grown(CUT)
        for side in _sides(cut_out, cut_in):
            layout.paint("li", side)
        for side in _sides(cut_out.grown(M1_CUT_SIDE), cut_in.grown(-M1_CUT_SIDE)):
            layout.paint("metal1", side)

        # cut strips stop short of the corners, where two arrays would meet
        for strip in _strips(cut_out, cut_in):
            layout.paint(spec["contact"], strip)
            layout.paint("mcon", strip)
        return Rect(cut_out.x0 - M1_CUT_SIDE, cut_out.y0 - M1_CUT_SIDE,
                    cut_out.x1 + M1_CUT_SIDE, cut_in.y0 + M1_CUT_SIDE)


def _sides(outer, inner):
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def _strips(outer, inner):
    corner = 400
    return [
        Rect(outer.x0 + corner, outer.y0, outer.x1 - corner, inner.y0),
        Rect(outer.x0 + corner, inner.y1, outer.x1 - corner, outer.y1),
        Rect(outer.x0, inner.y0 + corner, inner.x0, inner.y1 - corner),
        Rect(inner.x1, inner.y0 + corner, outer.x1, inner.y1 - corner),
    ]


@dataclass(frozen=True)
class GuardedTransistor:
    """A unit transistor inside the ring of its body's tap type."""

    transistor: "UnitTransistor"

    @property
    def tap(self):
        return "ptap" if self.transistor.kind == "nfet" else "ntap"

    @property
    def name(self):
        return f"ring_{self.tap}_{self.transistor.name.removeprefix('unit_')}"

    @property
    def ports(self):
        return self.transistor.ports

    def netlist_context(self):
        return {**self.transistor.netlist_context(), "name": self.name, "tap": self.tap}

    def layout(self):
        return draw_ringed(Layout(self.name), self.transistor)


def draw_ringed(layout, transistor):
    """Paint `transistor` inside the ring of its body's tap type and label its ports.

    A pfet's ring lies in an nwell drawn round it, and a substrate tap row under the well gives
    the vss port.
    """
    tap = "ptap" if transistor.kind == "nfet" else "ntap"
    # A lone narrow finger has its drain column next to the gate pad, so the pad moves out
    # far enough for a via stack on each pin to keep metal3's spacing.
    narrow = transistor.fingers == 1 and transistor.width < NARROW
    device = draw_device(layout, transistor, 0, 0, NARROW_GATE_GAP if narrow else 250)
    box = device["bbox"]
    ring = GuardRing(tap, tuple(value / 1000 for value in (box.x0, box.y0, box.x1, box.y1)),
                     transistor.kit)
    body = ring.draw(layout)
    layout.label("d", "metal1", device["d"])
    layout.label("g", "metal1", device["g"])
    layout.label("s", "metal1", device["s"])
    layout.label("b", "metal1", body)
    if tap == "ntap":
        well = ring.outer.grown(WELL_ENCLOSURE)
        layout.shapes.insert(0, ("nwell", well))
        substrate = draw_tap_row(layout, "nfet", well.y0 - WELL_TO_SUBSTRATE_TAP,
                                 x0=well.x0, x1=well.x1)
        layout.label("vss", "metal1", substrate)
    return layout
