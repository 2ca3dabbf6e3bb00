"""The nanoamp current reference, sized from camref/sizes.toml."""

from dataclasses import dataclass, field

from .. import sizing
from ..kit import KitError, check_kit
from ..netlist import render, subckt_ports
from ..sizing import CAPACITOR, CASCODE, KICK, SENSE, Group

PORTS = ["vdd", "vss", "ibias", "iout"]


# the start-up devices' ports and the reference nets that they join, from which the netlist
# (and the layout's straps) are written: MS1's drain kicks pg, MS2's gate senses ng
STARTUP_NETS = {"vdd": "vdd", "vss": "vss", "kick": "pg", "sense": "ng"}

# on-state node voltages at tt against temperature, for .nodeset: the core leaves its zero
# state, and Newton needs no gmin stepping, once these nodes start within some 20 mV
ON_STATE = {"ng": (0.4593, -0.00084), "pg": (0.9114, 0.00185), "m3_x": (1.630, -0.00025),
            "m4_x": (1.630, -0.00025), "ma_x": (1.630, -0.00025), "mb_x": (1.630, -0.00025)}
SOURCE_AT_27 = 0.06825      # V across R, proportional to absolute temperature


@dataclass(frozen=True)
class CurrentReference:
    ratio: int
    strips: int
    strip_length: float
    core: Group
    mirror: Group
    cascode: Group = CASCODE
    capacitor: Group = CAPACITOR
    kick: Group = KICK
    sense: Group = SENSE
    kit: str = "sky130A"
    name: str = field(default="current_reference", init=False)

    def __post_init__(self):
        check_kit(self.kit)
        for label, count in (("ratio", self.ratio), ("strips", self.strips)):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise KitError(f"{label} must be a whole number of at least 1, not {count!r}")
        if not isinstance(self.strip_length, (int, float)) or self.strip_length <= 0:
            raise KitError(f"strip length must be positive, not {self.strip_length!r}")
        for label, group, kind in (("core", self.core, "nfet"), ("mirror", self.mirror, "pfet"),
                                   ("cascode", self.cascode, "pfet"),
                                   ("capacitor", self.capacitor, "nfet"),
                                   ("kick", self.kick, "nfet"), ("sense", self.sense, "nfet")):
            if not isinstance(group, Group) or group.kind != kind:
                raise KitError(f"{label} must be a {kind} group, not {group!r}")

    @classmethod
    def from_sizes(cls, sizes=None, kit="sky130A"):
        sizes = sizing.load() if sizes is None else sizes
        reference = sizes["reference"]
        return cls(reference["ratio"], reference["strips"], reference["strip_length"],
                   reference["core"], reference["mirror"], kit=kit)

    @staticmethod
    def nodeset(path, temperature=27):
        """A .nodeset line for the on state of the reference instance at `path`."""
        values = {node: base + slope * (temperature - 27) for node, (base, slope) in ON_STATE.items()}
        values["rs"] = SOURCE_AT_27 * (temperature + 273.15) / 300.15
        return ".nodeset " + " ".join(f"v({path}.{node})={value:.4f}"
                                      for node, value in values.items())

    def netlist(self):
        text = render("current_reference.spice.j2", ratio=self.ratio, strips=self.strips,
                      strip_length=f"{self.strip_length:g}", core=self.core, mirror=self.mirror,
                      cascode=self.cascode, capacitor=self.capacitor, kick=self.kick,
                      sense=self.sense, startup=STARTUP_NETS)
        if subckt_ports(text, self.name) != PORTS:
            raise KitError(f"{self.name} template ports differ from {PORTS}")
        return text
