"""Interdigitated 1:N current mirror, one row of fingers between two tied-off dummies."""

from dataclasses import dataclass

from ..geometry import Layout
from ..kit import to_nm
from .finger_row import check_pattern, draw_row
from .transistor import UnitTransistor, _tag

# fingers a letter of the pattern
UNIT_FINGERS = 2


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
        check_pattern(self.pattern, "mirror", "input device A", "output device")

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
    def fingers(self):
        """Fingers of device A, two a letter, as a size's fingers count them."""
        return UNIT_FINGERS * self.pattern.count("A")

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
        row = draw_row(layout, self.kind, self.kit, to_nm(self.width, "width"),
                       to_nm(self.length, "length"), self.pattern, tie="A")
        layout.label("in", "metal1", row.pad)
        for letter in self.outputs:
            layout.label(self.drain(letter), "metal1", row.drains[letter])
        layout.label("s", "metal1", row.source)
        layout.label("b", "metal1", row.body)
        if row.substrate is not None:
            layout.label("vss", "metal1", row.substrate)
        return layout
