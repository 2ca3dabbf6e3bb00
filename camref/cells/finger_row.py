"""Rows of gate fingers on shared or separate diffusion, and the metal1/metal2 wiring they need."""

from dataclasses import dataclass
from fractions import Fraction

from ..geometry import Rect
from ..kit import KitError
from .guard_ring import TAP_CUT_ENCLOSURE, GuardRing
from .transistor import (CUT, CUT_TO_GATE, DIFF_CUT_ENCLOSURE, KINDS, LI_CUT_EXTENSION,
                         M1_CUT_END, M1_CUT_SIDE, M1_SPACE, PAD, POLY_CUT_ENCLOSURE, POLY_ENDCAP,
                         TAP_HEIGHT, WELL_ENCLOSURE, WELL_TO_SUBSTRATE_TAP, draw_tap_row)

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

# a unit row's gate strap, dummy gate contacts and source bus, from its diffusion's edges (nm)
STRAP_CUT = POLY_ENDCAP + POLY_SPACE + POLY_CUT_ENCLOSURE
DUMMY_CUT = -(POLY_ENDCAP + POLY_SPACE + POLY_CUT_ENCLOSURE + CUT)
SOURCE_BUS = (DUMMY_CUT - M1_CUT_END, -(POLY_ENDCAP + M1_SPACE))
PAD_GAP = 250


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
        layout.paint("metal1", column_metal(cut))
        layout.paint(KINDS[kind]["contact"], cut)
        layout.paint("mcon", cut)
        columns.append(cut)

    fingers = []
    for finger in range(gates):
        x0 = x + DIFF_CUT_ENCLOSURE + CUT + CUT_TO_GATE + finger * pitch
        fingers.append(layout.paint("poly", Rect(x0, y - POLY_ENDCAP, x0 + length, y + width + POLY_ENDCAP)))
    return Island(diff, tuple(columns), tuple(fingers))


def column_metal(cut):
    """The metal1 that draw_island puts over a column's cut."""
    return Rect(cut.x0 - M1_CUT_SIDE, cut.y0 - M1_CUT_END, cut.x1 + M1_CUT_SIDE, cut.y1 + M1_CUT_END)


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


def buses(layout, columns, first_y, step, tie=None):
    """A metal2 bus for each letter's columns, the first centred at first_y and the next `step` on.

    `columns` maps each letter to its cuts, and tie = (letter, cut) takes one more cut onto that
    letter's bus.  Returns the metal1 wire of each letter's first column.
    """
    wires = {}
    for index, letter in enumerate(sorted(columns)):
        y = first_y + index * step
        xs = []
        for column in columns[letter]:
            wires.setdefault(letter, wire(layout, column, y))
            x = center(column)[0]
            via(layout, x, y)
            xs.append(x)
        if tie is not None and tie[0] == letter:
            x = center(tie[1])[0]
            wire(layout, tie[1], y)
            via(layout, x, y)
            xs.append(x)
        bus(layout, min(xs) - VIA_PAD // 2, max(xs) + VIA_PAD // 2, y - VIA_PAD // 2)
    return wires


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


def strap_to_ring(layout, ring, metal):
    """Metal1 from the rectangle `metal` sideways onto the nearer side of the ring's metal1."""
    if metal.center[0] < ring.inner.center[0]:
        return layout.paint("metal1", Rect(ring.inner.x0 - TAP_CUT_ENCLOSURE, metal.y0,
                                           metal.x0 + M1_CUT_SIDE, metal.y1))
    return layout.paint("metal1", Rect(metal.x1 - M1_CUT_SIDE, metal.y0,
                                       ring.inner.x1 + TAP_CUT_ENCLOSURE, metal.y1))


@dataclass(frozen=True)
class Row:
    """The metal of a drawn unit row that its cell labels.

    `source` is the common source bus (None when every device has its own source), and
    `sources` and `drains` hold the wire of each letter's first source and drain column.
    """

    pad: Rect
    source: Rect
    sources: dict
    drains: dict
    body: Rect
    substrate: Rect


def draw_row(layout, kind, kit, width, length, pattern, separate=False, tie=None):
    """Paint `pattern` as a row of units on one gate, between two end dummies, in its guard ring.

    Each letter is a unit of two fingers of width/length (nm) round its own drain column.  In a
    common row the units and the dummies share one diffusion and a metal1 source bus, and the
    dummies are tied to it.  With `separate`, each unit is an island (source, gate, drain, gate,
    source) whose sources run down to a metal2 bus of their letter, and the dummies are islands
    tied to the ring.  One poly strap takes the gates to a pad right of the row, each letter's
    drains go up to a metal2 bus of their own, and the bus of letter `tie` also reaches the pad.
    """
    if separate:
        islands = []
        x = 0
        for gates in [1] + [2] * len(pattern) + [1]:
            islands.append(draw_island(layout, kind, width, length, gates, x, 0))
            x = islands[-1].diff.x1 + DIFF_SPACE
        units = islands[1:-1]
        gates = [gate for unit in units for gate in unit.gates]
        dummies = [(island.gates[0], island.columns) for island in (islands[0], islands[-1])]
        drain_columns = [unit.columns[1] for unit in units]
        source_columns = [(column, letter) for unit, letter in zip(units, pattern)
                          for column in (unit.columns[0], unit.columns[2])]
        right = islands[-1].diff.x1
    else:
        island = draw_island(layout, kind, width, length, 2 * len(pattern) + 2, 0, 0)
        columns = island.columns
        gates = island.gates[1:-1]
        dummies = [(island.gates[0], columns[:1]), (island.gates[-1], columns[-1:])]
        drain_columns = [columns[2 + 2 * unit] for unit in range(len(pattern))]
        right = island.diff.x1

    def by_letter(cuts):
        grouped = {}
        for cut, letter in cuts:
            grouped.setdefault(letter, []).append(cut)
        return grouped

    # sources down to their buses
    source = None
    sources = {}
    if separate:
        sources = buses(layout, by_letter(source_columns), SOURCE_BUS[1] - VIA_PAD // 2, -BUS_PITCH)
    else:
        source = layout.paint("metal1", Rect(columns[0].x0 - M1_CUT_SIDE, SOURCE_BUS[0],
                                             columns[-1].x1 + M1_CUT_SIDE, SOURCE_BUS[1]))
        for column in columns:
            if column not in drain_columns:
                wire(layout, column, source.y0)

    # dummy gates to their own columns, on li
    for gate, tied in dummies:
        cut = poly_contact(layout, gate, center(gate)[0], DUMMY_CUT)
        for column in tied:
            layout.paint("li", Rect(column.x0, cut.y0, column.x1, column.y1))
            layout.paint("li", Rect(min(column.x0, cut.x0), cut.y0, max(column.x1, cut.x1), cut.y1))

    # common gate strap, out to a pad right of the row
    strap_y0 = width + STRAP_CUT
    cuts = [poly_contact(layout, gate, center(gate)[0], strap_y0) for gate in gates]
    layout.paint("poly", Rect(min(gates[0].x0, cuts[0].x0 - POLY_CUT_ENCLOSURE),
                              strap_y0 - POLY_CUT_ENCLOSURE,
                              max(gates[-1].x1, cuts[-1].x1 + POLY_CUT_ENCLOSURE),
                              strap_y0 + CUT + POLY_CUT_ENCLOSURE))
    pad_cut = Rect(right + PAD_GAP, strap_y0, right + PAD_GAP + CUT, strap_y0 + CUT)
    layout.paint("li", Rect(cuts[0].x0 - LI_CUT_EXTENSION, strap_y0,
                            pad_cut.x1 + LI_CUT_EXTENSION, strap_y0 + CUT))
    pad = layout.paint("metal1", pad_cut.grown((PAD - CUT) // 2))
    layout.paint("mcon", pad_cut)

    # drains up to their buses
    drains = buses(layout, by_letter(zip(drain_columns, pattern)),
                   pad.y1 + M1_SPACE + VIA_PAD // 2, BUS_PITCH,
                   None if tie is None else (tie, pad_cut))

    ring, body, substrate = guard(layout, kind, kit)
    if separate:
        for island, column in ((islands[0], 0), (islands[-1], -1)):
            strap_to_ring(layout, ring, column_metal(island.columns[column]))
    contacts_last(layout)
    return Row(pad, source, sources, drains, body, substrate)


def check_pattern(pattern, cell, first="device A", second="second device"):
    """Refuse a unit pattern that is empty, skips a letter, holds one device or is off-centre.

    `cell` names the generator in the messages, and `first` and `second` the roles of A and B.
    """
    if not isinstance(pattern, str) or not pattern:
        raise KitError(f"{cell} pattern must be a non-empty string of device letters, not {pattern!r}")
    stray = sorted(set(letter for letter in pattern if not "A" <= letter <= "Z"))
    if stray:
        raise KitError(f"{cell} pattern {pattern!r} holds {''.join(stray)!r}; use capital letters A, B, C, ...")
    letters = sorted(set(pattern))
    if letters[0] != "A":
        raise KitError(f"{cell} pattern {pattern!r} has no {first}")
    if len(letters) < 2:
        raise KitError(f"{cell} pattern {pattern!r} has no {second}")
    expected = [chr(ord("A") + index) for index in range(len(letters))]
    for letter, wanted in zip(letters, expected):
        if letter != wanted:
            raise KitError(f"{cell} pattern {pattern!r} names device {letter} but has no device "
                           f"{wanted}; devices are lettered A, B, C, ... without a gap")
    centroids = {letter: Fraction(sum(i for i, x in enumerate(pattern) if x == letter),
                                  pattern.count(letter)) for letter in letters}
    for letter in letters[1:]:
        if centroids[letter] != centroids["A"]:
            raise KitError(f"{cell} pattern {pattern!r}: device {letter} is centred at unit "
                           f"{float(centroids[letter]):g}, device A at {float(centroids['A']):g}; "
                           f"every device needs the centre of A, as in ABBA")
    return pattern
