"""Drawing steps that the unit transistor, the guard ring and the other cells share."""

from ..geometry import Rect
from ..kit import to_nm

# sky130 rules with a little margin (nm)
CUT = 170
DIFF_CUT_ENCLOSURE = 60
CUT_TO_GATE = 60
POLY_ENDCAP = 150
POLY_CUT_ENCLOSURE = 80
POLY_CUT_TO_DIFF = 250
LI_CUT_EXTENSION = 80
M1_CUT_SIDE = 30
M1_CUT_END = 60
M1_SPACE = 200
BUS = 300
PAD = 350
TAP_HEIGHT = 410
WELL_ENCLOSURE = 250
WELL_TO_SUBSTRATE_TAP = 450

KINDS = {
    "nfet": {"device": "nfet_01v8", "diff": "ndiff", "contact": "ndiffc",
             "tap": "psd", "tap_contact": "psc", "well": None},
    "pfet": {"device": "pfet_01v8", "diff": "pdiff", "contact": "pdiffc",
             "tap": "nsd", "tap_contact": "nsc", "well": "nwell"},
}


def draw_device(layout, transistor, x, y, gate_gap=250):
    """Paint the fingers with their source, drain and gate wiring; return the pin rectangles.

    The diffusion's lower left corner sits at (x, y).  Sources run down to a bus under the
    device, drains up to a bus above the gate strap, and the gate leaves on a pad to the right.
    """
    kind = KINDS[transistor.kind]
    width = to_nm(transistor.width, "width")
    length = to_nm(transistor.length, "length")
    fingers = transistor.fingers
    pitch = CUT + 2 * CUT_TO_GATE + length

    diff = Rect(x, y, x + 2 * DIFF_CUT_ENCLOSURE + CUT + fingers * pitch, y + width)
    layout.paint(kind["diff"], diff)

    # gates and their poly strap
    gates = []
    for finger in range(fingers):
        gate_x0 = x + DIFF_CUT_ENCLOSURE + CUT + CUT_TO_GATE + finger * pitch
        gates.append(Rect(gate_x0, y - POLY_ENDCAP, gate_x0 + length, y + width + POLY_CUT_TO_DIFF))
    cut_y0 = y + width + POLY_CUT_TO_DIFF
    strap_x0 = min(gates[0].x0, int(gates[0].center[0]) - CUT // 2 - POLY_CUT_ENCLOSURE)
    strap_x1 = max(gates[-1].x1, int(gates[-1].center[0]) + CUT // 2 + POLY_CUT_ENCLOSURE)
    strap = Rect(strap_x0, cut_y0 - POLY_CUT_ENCLOSURE, strap_x1, cut_y0 + CUT + POLY_CUT_ENCLOSURE)
    for gate in gates:
        layout.paint("poly", gate)
    layout.paint("poly", strap)

    # gate contacts on li, out to a metal1 pad right of the diffusion
    pad_cut_x0 = diff.x1 + gate_gap
    layout.paint("li", Rect(strap_x0, cut_y0, pad_cut_x0 + CUT, cut_y0 + CUT))
    for gate in gates:
        center = int(gate.center[0])
        cut_x0 = center - CUT // 2 - (center - CUT // 2) % 5
        layout.paint("pc", Rect(cut_x0, cut_y0, cut_x0 + CUT, cut_y0 + CUT))
    pad_cut = Rect(pad_cut_x0, cut_y0, pad_cut_x0 + CUT, cut_y0 + CUT)
    pad = Rect(pad_cut.x0 - (PAD - CUT) // 2, pad_cut.y0 - (PAD - CUT) // 2,
               pad_cut.x1 + (PAD - CUT) // 2, pad_cut.y1 + (PAD - CUT) // 2)
    layout.paint("metal1", pad)
    layout.paint("mcon", pad_cut)

    # source and drain columns, alternating from the left
    source_bus = Rect(diff.x0, y - POLY_ENDCAP - M1_SPACE - BUS, diff.x1, y - POLY_ENDCAP - M1_SPACE)
    drain_y0 = pad.y1 + M1_SPACE
    drain_bus = Rect(diff.x0, drain_y0, diff.x1, drain_y0 + BUS)
    for column in range(fingers + 1):
        cut_x0 = x + DIFF_CUT_ENCLOSURE + column * pitch
        cut = Rect(cut_x0, y + DIFF_CUT_ENCLOSURE, cut_x0 + CUT, y + width - DIFF_CUT_ENCLOSURE)
        layout.paint("li", Rect(cut.x0, cut.y0 - LI_CUT_EXTENSION, cut.x1, cut.y1 + LI_CUT_EXTENSION))
        if column % 2 == 0:
            wire = Rect(cut.x0 - M1_CUT_SIDE, source_bus.y0, cut.x1 + M1_CUT_SIDE, cut.y1 + M1_CUT_END)
        else:
            wire = Rect(cut.x0 - M1_CUT_SIDE, cut.y0 - M1_CUT_END, cut.x1 + M1_CUT_SIDE, drain_bus.y1)
        layout.paint("metal1", wire)
        layout.paint(kind["contact"], cut)
        layout.paint("mcon", cut)

    source_bus = _bus_over(layout, source_bus, [c for i, c in enumerate(_columns(diff, x, pitch, fingers)) if i % 2 == 0])
    drain_bus = _bus_over(layout, drain_bus, [c for i, c in enumerate(_columns(diff, x, pitch, fingers)) if i % 2 == 1])
    return {"diff": diff, "d": drain_bus, "g": pad, "s": source_bus,
            "body_row": source_bus.y0 - M1_SPACE - BUS,
            "bbox": layout.bbox()}


def _columns(diff, x, pitch, fingers):
    return [x + DIFF_CUT_ENCLOSURE + column * pitch for column in range(fingers + 1)]


def _bus_over(layout, bus, column_x0s):
    """A metal1 bus joining the given columns, no wider than they span."""
    rect = Rect(column_x0s[0] - M1_CUT_SIDE, bus.y0, column_x0s[-1] + CUT + M1_CUT_SIDE, bus.y1)
    layout.paint("metal1", rect)
    return rect


def draw_tap_row(layout, kind, top, x0=None, x1=None):
    """A tap strip for the body of `kind` whose top edge is at `top`; returns its metal1."""
    spec = KINDS[kind]
    if x0 is None or x1 is None:
        box = layout.bbox(["ndiff", "pdiff"])
        x0 = box.x0 if x0 is None else x0
        x1 = max(box.x1, x0 + 1000) if x1 is None else x1
    tap = Rect(x0, top - TAP_HEIGHT, x1, top)
    cut = Rect(tap.x0 + 100, tap.y0 + 120, tap.x1 - 100, tap.y0 + 120 + CUT)
    layout.paint(spec["tap"], tap)
    layout.paint("li", Rect(cut.x0 - LI_CUT_EXTENSION, cut.y0, cut.x1 + LI_CUT_EXTENSION, cut.y1))
    metal = Rect(cut.x0 - M1_CUT_END, cut.y0 - M1_CUT_SIDE, cut.x1 + M1_CUT_END, cut.y1 + M1_CUT_SIDE)
    layout.paint("metal1", metal)
    layout.paint(spec["tap_contact"], cut)
    layout.paint("mcon", cut)
    return metal
