"""Rows of gate fingers on shared or separate diffusion, and the metal1/metal2 wiring they need."""

from dataclasses import dataclass

from ..geometry import Rect
from .guard_ring import GuardRing
from .transistor import (CUT, CUT_TO_GATE, DIFF_CUT_ENCLOSURE, KINDS, LI_CUT_EXTENSION,
                         M1_CUT_END, M1_CUT_SIDE, POLY_CUT_ENCLOSURE, POLY_ENDCAP, TAP_HEIGHT,
                         WELL_ENCLOSURE, WELL_TO_SUBSTRATE_TAP, draw_tap_row)

# sky130 rules with a little margin (nm)
DIFF_SPACE = 270
POLY_SPACE = 210
VIA = 260
VIA_ENCLOSURE = 30
VIA_PAD = VIA + 2 * VIA_ENCLOSURE
BUS = VIA_PAD
BUS_SPACE = 200
BUS_PITCH = BUS + BUS_SPACE
TRUNK_SPACE = 300

CONTACTS = ("ndiffc", "pdiffc", "nsc", "psc", "pc", "mcon", "via1")


def gate_pitch(length):
    return CUT + 2 * CUT_TO_GATE + length


def island_width(length, gates):
    return 2 * DIFF_CUT_ENCLOSURE + CUT + gates * gate_pitch(length)


@dataclass(frozen=True)
class Island:
    """One diffusion with its contact columns (the cuts, left to right) and gate poly."""

    diff: Rect
    columns: tuple
    gates: tuple


def draw_island(layout, kind, width, length, gates, x, y):
    """Paint `gates` fingers on one diffusion whose lower left corner is (x, y), sizes in nm.

    Every column gets its diffusion contact, li and a metal1 cover.  The gates stop at their
    end caps; poly_contact() extends the ones it reaches.
    """
    pitch = gate_pitch(length)
    diff = layout.paint(KINDS[kind]["diff"], Rect(x, y, x + island_width(length, gates), y + width))

    columns = []
    for column in range(gates + 1):
        x0 = x + DIFF_CUT_ENCLOSURE + column * pitch
        cut = Rect(x0, y + DIFF_CUT_ENCLOSURE, x0 + CUT, y + width - DIFF_CUT_ENCLOSURE)
        layout.paint("li", Rect(cut.x0, cut.y0 - LI_CUT_EXTENSION, cut.x1, cut.y1 + LI_CUT_EXTENSION))
        layout.paint("metal1", Rect(cut.x0 - M1_CUT_SIDE, cut.y0 - M1_CUT_END,
                                    cut.x1 + M1_CUT_SIDE, cut.y1 + M1_CUT_END))
        layout.paint(KINDS[kind]["contact"], cut)
        layout.paint("mcon", cut)
        columns.append(cut)

    fingers = []
    for finger in range(gates):
        x0 = x + DIFF_CUT_ENCLOSURE + CUT + CUT_TO_GATE + finger * pitch
        fingers.append(layout.paint("poly", Rect(x0, y - POLY_ENDCAP, x0 + length, y + width + POLY_ENDCAP)))
    return Island(diff, tuple(columns), tuple(fingers))


def poly_contact(layout, gate, center_x, y0):
    """A poly pad joined to `gate` with its contact centred on `center_x`, bottom edge y0.

    The li over the contact is widened sideways only, so that it keeps clear of the column
    li below it.  Returns the contact.
    """
    cut = Rect(center_x - CUT // 2, y0, center_x - CUT // 2 + CUT, y0 + CUT)
    pad = cut.grown(POLY_CUT_ENCLOSURE)
    layout.paint("poly", Rect(gate.x0, min(gate.y0, pad.y0), gate.x1, max(gate.y1, pad.y1)))
    layout.paint("poly", pad.union(Rect(gate.x0, pad.y0, gate.x1, pad.y1)))
    layout.paint("li", Rect(cut.x0 - LI_CUT_EXTENSION, cut.y0, cut.x1 + LI_CUT_EXTENSION, cut.y1))
    layout.paint("pc", cut)
    return cut


def wire(layout, cut, to_y):
    """A vertical metal1 wire over a column or contact, stretched to height to_y."""
    rect = Rect(cut.x0 - M1_CUT_SIDE, min(cut.y0 - M1_CUT_END, to_y),
                cut.x1 + M1_CUT_SIDE, max(cut.y1 + M1_CUT_END, to_y))
    return layout.paint("metal1", rect)


def via(layout, center_x, center_y):
    """via1 with metal1 and metal2 landing pads; returns the metal1 pad."""
    half = VIA // 2
    cut = Rect(center_x - half, center_y - half, center_x - half + VIA, center_y - half + VIA)
    pad = cut.grown(VIA_ENCLOSURE)
    layout.paint("metal1", pad)
    layout.paint("metal2", pad)
    layout.paint("via1", cut)
    return pad


def tap_strip(layout, kind, center_y, x0, x1):
    """A body tap centred on a bus between the via pads at x0 and x1.

    The contacts stop short of the pads, because Magic does not stack via1 on mcon.
    """
    spec = KINDS[kind]
    half = VIA_PAD // 2
    layout.paint(spec["tap"], Rect(x0 - half, center_y - TAP_HEIGHT // 2, x1 + half, center_y + TAP_HEIGHT // 2))
    cut = Rect(x0 + half + 100, center_y - CUT // 2, x1 - half - 100, center_y - CUT // 2 + CUT)
    layout.paint("li", Rect(cut.x0 - LI_CUT_EXTENSION, cut.y0, cut.x1 + LI_CUT_EXTENSION, cut.y1))
    layout.paint("metal1", Rect(x0 - half, cut.y0 - M1_CUT_SIDE, x1 + half, cut.y1 + M1_CUT_SIDE))
    layout.paint(spec["tap_contact"], cut)
    layout.paint("mcon", cut)


def bus(layout, x0, x1, y0):
    return layout.paint("metal2", Rect(x0, y0, x1, y0 + BUS))


def center(rect):
    """Centre of a rectangle, rounded down to the 5 nm grid."""
    x, y = (int(value) for value in rect.center)
    return x - x % 5, y - y % 5


def contacts_last(layout):
    """Move every contact to the end of the paint order.

    Magic replaces a contact tile by whatever is painted over it later, so the routing
    layers are painted first.
    """
    routing = [shape for shape in layout.shapes if shape[0] not in CONTACTS]
    contacts = [shape for shape in layout.shapes if shape[0] in CONTACTS]
    layout.shapes[:] = routing + contacts


def guard(layout, kind, kit):
    """Close a ring of the body's tap type round everything drawn so far.

    A pfet row gets its nwell round the ring and a substrate tap below the well.  Returns
    the ring, its metal1 for the body label and the substrate tap's metal1 (None for nfets).
    """
    box = layout.bbox()
    tap = "ptap" if kind == "nfet" else "ntap"
    ring = GuardRing(tap, tuple(value / 1000 for value in (box.x0, box.y0, box.x1, box.y1)), kit)
    body = ring.draw(layout)
    substrate = None
    if kind == "pfet":
        well = ring.outer.grown(WELL_ENCLOSURE)
        layout.shapes.insert(0, ("nwell", well))
        substrate = draw_tap_row(layout, "nfet", well.y0 - WELL_TO_SUBSTRATE_TAP,
                                 x0=well.x0, x1=well.x1)
    return ring, body, substrate
