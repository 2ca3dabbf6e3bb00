"""The nanoamp current reference, sized from camref/sizes.toml."""

from dataclasses import dataclass, field

from .. import records
from ..cells import CentroidPair, GateArray, ResistorArray, StartupCell
from ..geometry import Layout
from ..kit import KitError, check_kit
from ..layout.route import Router
from ..netlist import render, subckt_nets, subckt_ports
from ..records import CAPACITOR, CASCODE, KICK, SENSE, Group
from .parts import Part, land_pins, subcircuits

PORTS = ["vdd", "vss", "ibias", "iout"]


# the start-up devices' ports and the reference nets that they join, from which the netlist
# (and the layout's straps) are written: MS1's drain kicks pg, MS2's gate senses ng
STARTUP_NETS = {"vdd": "vdd", "vss": "vss", "kick": "pg", "sense": "ng"}

# on-state node voltages at tt against temperature, for .nodeset: the core leaves its zero
# state, and Newton needs no gmin stepping, once these nodes start within some 20 mV
ON_STATE = {"ng": (0.4593, -0.00084), "pg": (0.9114, 0.00185), "m3_x": (1.630, -0.00025),
            "m4_x": (1.630, -0.00025), "ma_x": (1.630, -0.00025), "mb_x": (1.630, -0.00025)}
SOURCE_AT_27 = 0.06825      # V across R, proportional to absolute temperature

# mirror branches left to right in the top and cascode rows: top drain, cascode drain
BRANCHES = {"a": ("m3_x", "pg"), "b": ("m4_x", "ng"), "c": ("ma_x", "ibias"), "d": ("mb_x", "iout")}

# the core pair's array for each ratio K, top row first: A is M1, B the K units of M2
CORE_ROWS = {8: ("BBB", "BAB", "BBB")}

# floorplan (nm): cells kept this far apart, and the ports on metal3 left of them
GAP = 6000
PORT_MARGIN = 2500
ROUTE_ORDER = ["rs", "m3_x", "m4_x", "ma_x", "mb_x", "pg", "ng", "ibias", "iout", "vdd", "vss"]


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
        if self.ratio not in CORE_ROWS:
            raise KitError(f"the core pair is drawn for K = {', '.join(map(str, CORE_ROWS))}, "
                           f"not {self.ratio}")
        for label, group in (("mirror", self.mirror), ("cascode", self.cascode)):
            if isinstance(group, Group) and group.fingers % 4:
                raise KitError(f"{label} needs a multiple of 4 fingers for its ABCDDCBA rows, "
                               f"not {group.fingers}")
        for label, group, kind in (("core", self.core, "nfet"), ("mirror", self.mirror, "pfet"),
                                   ("cascode", self.cascode, "pfet"),
                                   ("capacitor", self.capacitor, "nfet"),
                                   ("kick", self.kick, "nfet"), ("sense", self.sense, "nfet")):
            if not isinstance(group, Group) or group.kind != kind:
                raise KitError(f"{label} must be a {kind} group, not {group!r}")

    @classmethod
    def from_sizes(cls, sizes=None, kit="sky130A"):
        sizes = records.load() if sizes is None else sizes
        reference = sizes["reference"]
        return cls(reference["ratio"], reference["strips"], reference["strip_length"],
                   reference["core"], reference["mirror"], kit=kit)

    @property
    def ports(self):
        return list(PORTS)

    @property
    def nodeset_nodes(self):
        return list(ON_STATE) + ["rs"]

    def checked_nodeset(self, netlist, path, temperature=27, within=None):
        """The on-state .nodeset for the reference at `path` in `netlist`, refused where the
        netlist lacks one of its nodes.

        Where the netlist holds the reference as a subcircuit the nodes are named inside it.
        An extracted block (subcircuit `within`) is flat, and there node ng of the instance
        xreference is the block's net xreference_ng. A .nodeset on a missing node is dropped
        without a word, which can leave the core in its zero state.
        """
        if f".subckt {self.name} " in netlist:
            nets = subckt_nets(netlist, self.name)
            names = {node: node for node in self.nodeset_nodes}
        elif within is not None:
            path, _, instance = path.rpartition(".")
            nets = subckt_nets(netlist, within)
            names = {node: f"{instance}_{node}" for node in self.nodeset_nodes}
        else:
            raise KitError(f"the netlist has no subcircuit {self.name}")
        missing = [name for name in names.values() if name not in nets]
        if missing:
            raise KitError(f"the netlist has no node {', '.join(missing)} for the reference's "
                           f"on-state .nodeset")
        return self.nodeset(path, temperature, names)

    @staticmethod
    def nodeset(path, temperature=27, names=None):
        """A .nodeset line for the on state of the reference instance at `path`; `names` maps
        a node to its name in a flat netlist."""
        values = {node: base + slope * (temperature - 27) for node, (base, slope) in ON_STATE.items()}
        values["rs"] = SOURCE_AT_27 * (temperature + 273.15) / 300.15
        names = names or {}
        return ".nodeset " + " ".join(f"v({path}.{names.get(node, node)})={value:.4f}"
                                      for node, value in values.items())

    @property
    def parts(self):
        """The placed primitives and the reference's net on each of their ports."""
        rows = "ABCDDCBA" * (self.mirror.fingers // 4)
        cascode_rows = "ABCDDCBA" * (self.cascode.fingers // 4)
        core = CentroidPair(self.core.kind, self.core.width, self.core.length,
                            CORE_ROWS[self.ratio], self.kit)
        resistor = ResistorArray(self.strip_length, 1, None, strips=self.strips, kit=self.kit)
        top = GateArray(self.mirror.kind, self.mirror.width, self.mirror.length, rows,
                        kit=self.kit)
        cascode = GateArray(self.cascode.kind, self.cascode.width, self.cascode.length,
                            cascode_rows, sources="separate", kit=self.kit)
        startup = StartupCell(self.capacitor, self.kick, self.sense, kit=self.kit)

        top_nets = {"g": "pg", "s": "vdd", "b": "vdd", "vss": "vss"}
        cascode_nets = {"g": "pg", "b": "vdd", "vss": "vss"}
        for letter, (middle, drain) in BRANCHES.items():
            top_nets[f"d_{letter}"] = middle
            cascode_nets[f"s_{letter}"] = middle
            cascode_nets[f"d_{letter}"] = drain
        return [
            Part("core", core, {"da": "ng", "ga": "ng", "sa": "vss",
                                "db": "pg", "gb": "ng", "sb": "rs", "b": "vss"}),
            Part("resistor", resistor, {"top": "rs", "bottom": "vss", "vss": "vss"}),
            Part("startup", startup, dict(STARTUP_NETS)),
            Part("cascode", cascode, cascode_nets),
            Part("top", top, top_nets),
        ]

    def netlist(self):
        parts = self.parts
        text = render("current_reference.spice.j2", ratio=self.ratio, strips=self.strips,
                      strip_length=f"{self.strip_length:g}", subcircuits=subcircuits(parts),
                      parts=parts)
        if subckt_ports(text, self.name) != PORTS:
            raise KitError(f"{self.name} template ports differ from {PORTS}")
        return text

    def layout(self):
        layout = Layout(self.name)
        parts = {part.name: part for part in self.parts}
        drawn = {name: part.cell.layout() for name, part in parts.items()}

        # core, resistor and start-up side by side, the cascode row and the top row above
        left = 0
        placed = {}
        for name in ("core", "resistor", "startup"):
            placed[name] = layout.place_corner(drawn[name], name, left, 0)
            left = placed[name].bbox.x1 + GAP
        bottom = max(instance.bbox.y1 for instance in placed.values()) + GAP
        placed["cascode"] = layout.place_corner(drawn["cascode"], "cascode", 0, bottom)
        bottom = placed["cascode"].bbox.y1 + GAP
        placed["top"] = layout.place_corner(drawn["top"], "top", 0, bottom)

        # straps from every pin, and the ports on metal3 at the left edge
        router = Router(layout)
        land_pins(router, parts.values(), placed)
        box = layout.bbox()
        heights = {"vdd": placed["top"].bbox.center[1], "ibias": placed["cascode"].bbox.y0,
                   "iout": placed["cascode"].bbox.y0 - GAP // 2, "vss": placed["core"].bbox.y0}
        pads = {}
        for port in PORTS:
            y = int(heights[port]) - int(heights[port]) % 5
            pads[port] = router.terminal(port, box.x0 - PORT_MARGIN, y)
        router.route(ROUTE_ORDER)
        for port in PORTS:
            layout.label(port, "metal3", pads[port])
        return layout
