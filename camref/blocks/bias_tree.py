"""Eight cascoded 1:1 sinks of one input current, sized from camref/sizes.toml [bias_tree]."""

from dataclasses import dataclass, field

from .. import records
from ..cells import GateArray
from ..cells.gate_array import centred_pattern
from ..geometry import Layout
from ..kit import KitError, check_kit
from ..layout.route import Router
from ..netlist import render, subckt_ports
from ..records import Group, SizingError
from .parts import Part, land_pins, nets_of, subcircuits

OUTPUTS = 8
PORTS = ["vdd", "vss", "iin"] + [f"out[{index}]" for index in range(OUTPUTS - 1, -1, -1)]

# letter of each branch in both rows: A takes the input, B to I the outputs 0 to 7
INPUT = "a"
LETTERS = [chr(ord("b") + index) for index in range(OUTPUTS)]

# floorplan (nm): the rows kept this far apart, and the ports on metal3 above the top row
GAP = 10000
PORT_MARGIN = 3000
PORT_PITCH = 3000


def output(index):
    return f"out[{index}]"


def middle(letter):
    """The node between a branch's bottom drain and top source."""
    return "mid_in" if letter == INPUT else f"mid{LETTERS.index(letter)}"


@dataclass(frozen=True)
class BiasTree:
    bottom: Group
    top: Group
    kit: str = "sky130A"
    name: str = field(default="bias_tree", init=False)

    def __post_init__(self):
        check_kit(self.kit)
        for label, group in (("bottom", self.bottom), ("top", self.top)):
            if not isinstance(group, Group) or group.kind != "nfet":
                raise KitError(f"bias tree {label} must be an nfet group, not {group!r}")
        # every finger size against the model bins, and each pattern, before anything is drawn
        self.rows

    @classmethod
    def from_sizes(cls, sizes=None, kit="sky130A"):
        sizes = records.load() if sizes is None else sizes
        if "bias_tree" not in sizes:
            raise SizingError("the sizes have no [bias_tree] table; run the bias tree's sizing "
                              "step with --write")
        return cls(sizes["bias_tree"]["bottom"], sizes["bias_tree"]["top"], kit=kit)

    @property
    def ports(self):
        return list(PORTS)

    @property
    def rows(self):
        """The bottom gate array on vss and the top one with a source for every branch."""
        rows = []
        for label, group, sources in (("bottom", self.bottom, "common"),
                                      ("top", self.top, "separate")):
            try:
                pattern = centred_pattern(OUTPUTS + 1, group.fingers)
            except KitError as error:
                raise KitError(f"bias tree {label}: {error}") from None
            rows.append(GateArray(group.kind, group.width, group.length, pattern, sources,
                                  self.kit))
        return rows

    @property
    def parts(self):
        """Both rows, with the tree's net on each of their ports."""
        bottom, top = self.rows
        bottom_nets = {"g": "iin", "s": "vss", "b": "vss"}
        top_nets = {"g": "iin", "b": "vss"}
        for letter in [INPUT] + LETTERS:
            bottom_nets[f"d_{letter}"] = middle(letter)
            top_nets[f"s_{letter}"] = middle(letter)
        top_nets[f"d_{INPUT}"] = "iin"
        for index, letter in enumerate(LETTERS):
            top_nets[f"d_{letter}"] = output(index)
        return [Part("bottom", bottom, bottom_nets), Part("top", top, top_nets)]

    def netlist(self):
        parts = self.parts
        text = render("bias_tree.spice.j2", outputs=OUTPUTS, bottom=self.bottom, top=self.top,
                      subcircuits=subcircuits(parts), parts=parts)
        if subckt_ports(text, self.name) != PORTS:
            raise KitError(f"{self.name} template ports differ from {PORTS}")
        return text

    def layout(self):
        layout = Layout(self.name)
        parts = {part.name: part for part in self.parts}
        drawn = {name: part.cell.layout() for name, part in parts.items()}

        # the top row left of the bottom row, next to the drain of each branch's first unit,
        # both rows on one centre line
        drawn_top, drawn_bottom = drawn["top"].bbox(), drawn["bottom"].bbox()
        level = (drawn_top.height - drawn_bottom.height) // 2
        level -= level % 5
        placed = {"top": layout.place_corner(drawn["top"], "top", 0, 0),
                  "bottom": layout.place_corner(drawn["bottom"], "bottom",
                                                drawn_top.width + GAP, level)}

        # straps from every pin, and the ports in a line above the top row: each output and
        # the input over its drain pin, the supplies to their left
        router = Router(layout)
        land_pins(router, parts.values(), placed)
        top = placed["top"]
        height = top.bbox.y1 + PORT_MARGIN
        columns = {"iin": top.pin(f"d_{INPUT}").rect.center[0]}
        for index, letter in enumerate(LETTERS):
            columns[output(index)] = top.pin(f"d_{letter}").rect.center[0]
        left = min(columns.values())
        columns["vss"] = left - PORT_PITCH
        columns["vdd"] = left - 2 * PORT_PITCH
        pads = {}
        for port in PORTS:
            x = int(columns[port])
            pads[port] = router.terminal(port, x - x % 5, height)
        # The outputs go first, straight up to their ports. Routed after the middles, whose
        # straps cross the top row, they took five orders of the nets and three times as long.
        order = ([output(index) for index in range(OUTPUTS)] + ["iin"]
                 + [middle(letter) for letter in [INPUT] + LETTERS] + ["vss"])
        joined = nets_of(parts.values())
        router.route([net for net in order if net in joined])
        for port in PORTS:
            layout.label(port, "metal3", pads[port])
        return layout
