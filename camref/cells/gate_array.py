"""Devices on one gate with a drain each, interdigitated in one row between end dummies."""

from dataclasses import dataclass

from ..geometry import Layout
from ..kit import KitError, to_nm
from .finger_row import check_pattern, draw_row
from .transistor import UnitTransistor, _tag

# fingers a letter of the pattern
UNIT_FINGERS = 2

SOURCES = ("common", "separate")


def centred_pattern(devices, fingers):
    """A row of `devices` equal devices of `fingers` fingers each, mirrored about its middle.

    Device A stands on both sides of the middle and the others follow outwards in order, so
    every device shares A's centroid. Each side needs a whole unit of every device.
    """
    if isinstance(devices, bool) or not isinstance(devices, int) or not 2 <= devices <= 26:
        raise KitError(f"a centred gate array needs 2 to 26 devices, not {devices!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1 \
            or fingers % (2 * UNIT_FINGERS):
        raise KitError(f"a centred gate array needs a multiple of {2 * UNIT_FINGERS} fingers a "
                       f"device, one unit on each side of the middle, not {fingers!r}")
    half = "".join(chr(ord("A") + index) for index in range(devices)) * (fingers // (2 * UNIT_FINGERS))
    return half[::-1] + half


@dataclass(frozen=True)
class GateArray:
    """Devices A, B, C, ... share the gate, and each has its own drain.

    Each letter of `pattern` is one unit of two fingers of width/length (um) round its own
    drain column, as in the mirror, so a device has twice as many fingers as it has letters.
    With common sources the row is one diffusion whose end dummies are tied to s.  With
    separate sources every unit is an island of its own, and the dummy islands are tied to b.
    """

    kind: str
    width: float
    length: float
    pattern: str
    sources: str = "common"
    kit: str = "sky130A"

    def __post_init__(self):
        UnitTransistor(self.kind, self.width, self.length, 1, self.kit)
        check_pattern(self.pattern, "gate array")
        if self.sources not in SOURCES:
            raise KitError(f"gate array sources must be 'common' or 'separate', not {self.sources!r}")

    @property
    def separate(self):
        return self.sources == "separate"

    @property
    def device(self):
        return UnitTransistor(self.kind, self.width, self.length, 1, self.kit).device

    @property
    def letters(self):
        return sorted(set(self.pattern))

    @property
    def fingers(self):
        """Fingers of device A, two a letter, as a size's fingers count them."""
        return UNIT_FINGERS * self.pattern.count("A")

    @property
    def name(self):
        name = f"array_{self.kind}_w{_tag(self.width)}_l{_tag(self.length)}_{self.pattern.lower()}"
        return name + "_split" if self.separate else name

    @property
    def ports(self):
        if self.separate:
            ports = ["g"] + [port for letter in self.letters
                             for port in (self.source(letter), self.drain(letter))]
        else:
            ports = ["g", "s"] + [self.drain(letter) for letter in self.letters]
        return ports + ["b", "vss"] if self.kind == "pfet" else ports + ["b"]

    def drain(self, letter):
        return f"d_{letter.lower()}"

    def source(self, letter):
        return f"s_{letter.lower()}" if self.separate else "s"

    def netlist_context(self):
        devices = [{"letter": letter, "drain": self.drain(letter), "source": self.source(letter),
                    "fingers": 2 * self.pattern.count(letter)} for letter in self.letters]
        return {"name": self.name, "ports": self.ports, "device": self.device,
                "width": self.width, "length": self.length, "pattern": self.pattern,
                "sources": self.sources, "devices": devices,
                "dummy": "b" if self.separate else "s", "dummies": 2}

    def layout(self):
        layout = Layout(self.name)
        row = draw_row(layout, self.kind, self.kit, to_nm(self.width, "width"),
                       to_nm(self.length, "length"), self.pattern, self.separate)
        layout.label("g", "metal1", row.pad)
        if not self.separate:
            layout.label("s", "metal1", row.source)
        for letter in self.letters:
            if self.separate:
                layout.label(self.source(letter), "metal1", row.sources[letter])
            layout.label(self.drain(letter), "metal1", row.drains[letter])
        layout.label("b", "metal1", row.body)
        if row.substrate is not None:
            layout.label("vss", "metal1", row.substrate)
        return layout
