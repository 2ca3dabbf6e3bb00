"""Interdigitated 1:N current mirror, one row of fingers between two tied-off dummies."""

from dataclasses import dataclass
from fractions import Fraction

from ..geometry import Layout, Rect
from ..kit import KitError, to_nm
from .finger_row import (BUS_PITCH, POLY_SPACE, VIA_PAD, bus, center, contacts_last,
                         draw_island, guard, poly_contact, via, wire)
from .transistor import (CUT, LI_CUT_EXTENSION, M1_CUT_END, M1_CUT_SIDE, M1_SPACE, PAD,
                         POLY_CUT_ENCLOSURE, POLY_ENDCAP, UnitTransistor, _tag)

# rows above and below the diffusion, from its top and bottom edges (nm)
STRAP_CUT = POLY_ENDCAP + POLY_SPACE + POLY_CUT_ENCLOSURE
DUMMY_CUT = -(POLY_ENDCAP + POLY_SPACE + POLY_CUT_ENCLOSURE + CUT)
SOURCE_BUS = (DUMMY_CUT - M1_CUT_END, -(POLY_ENDCAP + M1_SPACE))
PAD_GAP = 250


@dataclass(frozen=True)
class Mirror:
    """Device A is the diode-connected input, B, C, ... are outputs sharing its gate and source.

    Each letter of `pattern` is one unit of two fingers of width/length (um) around its own
    drain column, so a device has twice as many fingers as it has letters.  With a source
    column on both sides of every unit, any pattern fits on one unbroken diffusion shared
    with the end dummies, and every finger sees the same diffusion round it.
    """

    kind: str
    width: float
    length: float
    pattern: str
    kit: str = "sky130A"

    def __post_init__(self):
        UnitTransistor(self.kind, self.width, self.length, 1, self.kit)
        check_pattern(self.pattern)

    @property
    def device(self):
        return UnitTransistor(self.kind, self.width, self.length, 1, self.kit).device

    @property
    def letters(self):
        return sorted(set(self.pattern))

    @property
    def outputs(self):
        return self.letters[1:]

    @property
    def name(self):
        return f"mirror_{self.kind}_w{_tag(self.width)}_l{_tag(self.length)}_{self.pattern.lower()}"

    @property
    def ports(self):
        ports = ["in"] + [f"out_{letter.lower()}" for letter in self.outputs] + ["s", "b"]
        return ports + ["vss"] if self.kind == "pfet" else ports

    def drain(self, letter):
        return "in" if letter == "A" else f"out_{letter.lower()}"

    def netlist_context(self):
        devices = [{"letter": letter, "drain": self.drain(letter),
                    "fingers": 2 * self.pattern.count(letter)} for letter in self.letters]
        return {"name": self.name, "ports": self.ports, "device": self.device,
                "width": self.width, "length": self.length, "pattern": self.pattern,
                "devices": devices, "dummies": 2}

    def layout(self):
        layout = Layout(self.name)
        width = to_nm(self.width, "width")
        units = len(self.pattern)

        # one diffusion: dummy, two fingers per letter, dummy
        island = draw_island(layout, self.kind, width, to_nm(self.length, "length"),
                             2 * units + 2, 0, 0)
        columns, gates = island.columns, island.gates
        drains = {2 + 2 * unit: letter for unit, letter in enumerate(self.pattern)}

        # sources down to their bus
        source_bus = layout.paint("metal1", Rect(columns[0].x0 - M1_CUT_SIDE, SOURCE_BUS[0],
                                                 columns[-1].x1 + M1_CUT_SIDE, SOURCE_BUS[1]))
        for index, column in enumerate(columns):
            if index not in drains:
                wire(layout, column, source_bus.y0)

        # dummy gates to the outer source column, on li
        for gate, column in ((gates[0], columns[0]), (gates[-1], columns[-1])):
            cut = poly_contact(layout, gate, center(gate)[0], DUMMY_CUT)
            layout.paint("li", Rect(column.x0, cut.y0, column.x1, column.y1))
            layout.paint("li", Rect(min(column.x0, cut.x0), cut.y0, max(column.x1, cut.x1), cut.y1))

        # common gate strap, out to a pad right of the diffusion
        strap_y0 = width + STRAP_CUT
        cuts = [poly_contact(layout, gate, center(gate)[0], strap_y0) for gate in gates[1:-1]]
        layout.paint("poly", Rect(min(gates[1].x0, cuts[0].x0 - POLY_CUT_ENCLOSURE),
                                  strap_y0 - POLY_CUT_ENCLOSURE,
                                  max(gates[-2].x1, cuts[-1].x1 + POLY_CUT_ENCLOSURE),
                                  strap_y0 + CUT + POLY_CUT_ENCLOSURE))
        pad_cut = Rect(island.diff.x1 + PAD_GAP, strap_y0, island.diff.x1 + PAD_GAP + CUT, strap_y0 + CUT)
        layout.paint("li", Rect(cuts[0].x0 - LI_CUT_EXTENSION, strap_y0,
                                pad_cut.x1 + LI_CUT_EXTENSION, strap_y0 + CUT))
        pad = layout.paint("metal1", pad_cut.grown((PAD - CUT) // 2))
        layout.paint("mcon", pad_cut)

        # a metal2 bus for each device's drains, A's tied down to the gate pad
        first_bus = pad.y1 + M1_SPACE + VIA_PAD // 2
        drain_wires = {}
        for index, letter in enumerate(self.letters):
            bus_y = first_bus + index * BUS_PITCH
            xs = []
            for column_index, column_letter in drains.items():
                if column_letter == letter:
                    column = columns[column_index]
                    drain_wires.setdefault(letter, wire(layout, column, bus_y))
                    x = center(column)[0]
                    via(layout, x, bus_y)
                    xs.append(x)
            if letter == "A":
                gate_x = center(pad_cut)[0]
                wire(layout, pad_cut, bus_y)
                via(layout, gate_x, bus_y)
                xs.append(gate_x)
            bus(layout, min(xs) - VIA_PAD // 2, max(xs) + VIA_PAD // 2, bus_y - VIA_PAD // 2)

        _, body, substrate = guard(layout, self.kind, self.kit)
        layout.label("in", "metal1", pad)
        for letter in self.outputs:
            layout.label(self.drain(letter), "metal1", drain_wires[letter])
        layout.label("s", "metal1", source_bus)
        layout.label("b", "metal1", body)
        if substrate is not None:
            layout.label("vss", "metal1", substrate)
        contacts_last(layout)
        return layout


def check_pattern(pattern):
    """Refuse a finger pattern that is empty, names a missing device or is off-centre."""
    if not isinstance(pattern, str) or not pattern:
        raise KitError(f"mirror pattern must be a non-empty string of device letters, not {pattern!r}")
    stray = sorted(set(letter for letter in pattern if not "A" <= letter <= "Z"))
    if stray:
        raise KitError(f"mirror pattern {pattern!r} holds {''.join(stray)!r}; use capital letters A, B, C, ...")
    letters = sorted(set(pattern))
    if letters[0] != "A":
        raise KitError(f"mirror pattern {pattern!r} has no input device A")
    if len(letters) < 2:
        raise KitError(f"mirror pattern {pattern!r} has no output device")
    expected = [chr(ord("A") + index) for index in range(len(letters))]
    for letter, wanted in zip(letters, expected):
        if letter != wanted:
            raise KitError(f"mirror pattern {pattern!r} names device {letter} but has no device "
                           f"{wanted}; outputs are named B, C, D, ... in order")
    centroids = {letter: Fraction(sum(i for i, x in enumerate(pattern) if x == letter),
                                  pattern.count(letter)) for letter in letters}
    for letter in letters[1:]:
        if centroids[letter] != centroids["A"]:
            raise KitError(f"mirror pattern {pattern!r}: device {letter} is centred at unit "
                           f"{float(centroids[letter]):g}, device A at {float(centroids['A']):g}")
    return pattern
