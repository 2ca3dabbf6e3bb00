"""The programmable voltage generator and the block camref built on the current reference."""

from dataclasses import dataclass

from .. import records
from ..cells import DiodeStack, InverterRow, ResistorArray, UnitTransistor
from ..geometry import Layout, Rect
from ..kit import KitError, check_kit
from ..layout.route import Router
from ..netlist import render, subckt_ports
from ..records import INVERTER_N, INVERTER_P, SHORTEST_LOGIC_PFET, Group
from .current_reference import CurrentReference
from .parts import Part, land_pins, layout_of, subcircuits

# floorplan (nm): cells kept this far apart, and the ports on metal3 round them
GAP = 10000
PORT_MARGIN = 2500
PORT_PITCH = 3000

# the block's supplies on metal4 rails over the reference, each level with the generator's pin,
# and risers from the reference's pins in the column where they stand; the rails' left ends
# are the ports. A via3 contact is the cut with metal3's enclosure, and metal4 covers it by
# RAIL_END, a little over its enclosure, where a rail or riser ends on a pin.
SUPPLIES = ("vdd", "vss", "gen_vss")
RAIL = 2000
RAIL_SPACING = 500
RAIL_END = 250
VIA3 = 320


def bus(name, width):
    return [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]


@dataclass(frozen=True)
class Generator:
    bits: int
    strip_length: float
    switch: Group
    coarse: Group
    cs: Group
    parallel: tuple
    diodes: int = 3
    inverter_n: Group = INVERTER_N
    inverter_p: Group = INVERTER_P
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or self.bits < 1:
            raise KitError(f"the fine string needs one bit at least, not {self.bits!r}")
        if isinstance(self.diodes, bool) or not isinstance(self.diodes, int) or self.diodes < 0:
            raise KitError(f"coarse diodes must be a whole number, not {self.diodes!r}")
        if not isinstance(self.strip_length, (int, float)) or self.strip_length <= 0:
            raise KitError(f"strip length must be positive, not {self.strip_length!r}")
        if not self.parallel:
            raise KitError("the medium bank needs one parallel device at least")
        for label, group, kind in (("switch", self.switch, "nfet"), ("coarse", self.coarse, "nfet"),
                                   ("cs", self.cs, "nfet"),
                                   ("inverter_n", self.inverter_n, "nfet"),
                                   ("inverter_p", self.inverter_p, "pfet"),
                                   *((f"P{i + 1}", g, "nfet") for i, g in enumerate(self.parallel))):
            if not isinstance(group, Group) or group.kind != kind:
                raise KitError(f"{label} must be a {kind} group, not {group!r}")
        if self.diodes < 1:
            raise KitError("the coarse stack needs one diode at least")
        if self.inverter_p.length < SHORTEST_LOGIC_PFET:
            raise KitError(f"inverter pfet length {self.inverter_p.length} um is below "
                           f"{SHORTEST_LOGIC_PFET} um")

    @classmethod
    def from_sizes(cls, sizes=None, bits=None, kit="sky130A"):
        sizes = records.load() if sizes is None else sizes
        return cls(sizes["fine"]["bits"] if bits is None else bits,
                   sizes["reference"]["strip_length"], sizes["fine"]["switch"],
                   sizes["coarse"]["diode"], sizes["medium"]["cs"],
                   tuple(sizes["medium"]["parallel"]), sizes["coarse"]["diodes"], kit=kit)

    @property
    def name(self):
        return "generator"

    @property
    def medium_bits(self):
        return len(self.parallel)

    @property
    def code_ports(self):
        return bus("coarse", self.diodes) + bus("medium", self.medium_bits) + bus("fine", self.bits)

    @property
    def ports(self):
        return ["vdd", "vss", "gen_vss", "vref"] + self.code_ports

    @property
    def sections(self):
        """The primitive cells of the fine string, the coarse stack and the medium bank."""
        switch = UnitTransistor(self.switch.kind, self.switch.width, self.switch.length,
                                self.switch.fingers, self.kit)
        return (ResistorArray(self.strip_length, self.bits, switch, kit=self.kit),
                DiodeStack("series", [self.coarse] * self.diodes, kit=self.kit),
                DiodeStack("parallel", list(self.parallel), self.cs, kit=self.kit,
                           label="medium"))

    @property
    def code_bits(self):
        """(section, bit) of every code bit, in the inverter row's order."""
        return ([("coarse", bit) for bit in range(self.diodes)]
                + [("medium", bit) for bit in range(self.medium_bits)]
                + [("fine", bit) for bit in range(self.bits)])

    @property
    def parts(self):
        """The placed primitives and the generator's net on each of their ports."""
        fine, coarse, medium = self.sections
        inverters = InverterRow(len(self.code_bits), self.inverter_n, self.inverter_p, self.kit)
        inverter_nets = {"vdd": "vdd", "vss": "vss"}
        for index, (section, bit) in enumerate(self.code_bits):
            inverter_nets[f"in{index}"] = f"{section}[{bit}]"
            inverter_nets[f"out{index}"] = f"{section}_b[{bit}]"

        # a clear fine bit's complement closes its bypass switch
        fine_nets = {"top": "fine_top", "bottom": "gen_vss", "vss": "vss"}
        fine_nets.update({f"g{bit}": f"fine_b[{bit}]" for bit in range(self.bits)})
        stacks = []
        for section, cell, top, bottom, count in (("coarse", coarse, "coarse_top", "fine_top", self.diodes),
                                                  ("medium", medium, "vref", "coarse_top", self.medium_bits)):
            nets = {"top": top, "bottom": bottom, "vdd": "vdd", "vss": "vss"}
            for bit in range(count):
                nets[f"bit{bit}"] = f"{section}[{bit}]"
                nets[f"bit{bit}_n"] = f"{section}_b[{bit}]"
            stacks.append(Part(section, cell, nets))
        return [Part("fine", fine, fine_nets), *stacks, Part("inverters", inverters, inverter_nets)]

    def netlist(self):
        parts = self.parts
        text = render("generator.spice.j2", bits=self.bits, diodes=self.diodes,
                      medium_bits=self.medium_bits, subcircuits=subcircuits(parts), parts=parts)
        if subckt_ports(text, "generator") != self.ports:
            raise KitError("generator template ports differ from the generator's own list")
        return text

    def layout(self):
        layout = Layout(self.name)
        parts = {part.name: part for part in self.parts}
        drawn = {name: part.cell.layout() for name, part in parts.items()}

        # the fine string at the bottom, the inverters above its switches, the coarse stack to
        # their left and the medium bank to their right
        placed = {"fine": layout.place_corner(drawn["fine"], "fine", 0, 0)}
        fine = placed["fine"]
        bottom = fine.bbox.y1 + GAP
        switches = [fine.pin(f"g{bit}").rect for bit in range(self.bits)]
        middle = (switches[0].x0 + switches[-1].x1) // 2
        inverters = drawn["inverters"].bbox()
        left = middle - inverters.width // 2
        left -= left % 5
        placed["inverters"] = layout.place_corner(drawn["inverters"], "inverters", left, bottom)
        coarse_left = left - GAP - drawn["coarse"].bbox().width
        placed["coarse"] = layout.place_corner(drawn["coarse"], "coarse", coarse_left, bottom)
        placed["medium"] = layout.place_corner(drawn["medium"], "medium",
                                               placed["inverters"].bbox.x1 + GAP, bottom)

        # straps from every pin, the supplies and outputs on the left, the code on top
        router = Router(layout)
        land_pins(router, parts.values(), placed)
        box = layout.bbox()
        pads = {}
        for index, port in enumerate(["vref", "vdd", "vss", "gen_vss"]):
            pads[port] = router.terminal(port, box.x0 - PORT_MARGIN, box.y1 - index * 4 * PORT_PITCH)
        code_left = placed["inverters"].bbox.x0
        for index, port in enumerate(self.code_ports):
            pads[port] = router.terminal(port, code_left + index * PORT_PITCH, box.y1 + PORT_MARGIN)
        router.route([f"{section}_b[{bit}]" for section, bit in self.code_bits]
                     + [f"{section}[{bit}]" for section, bit in self.code_bits]
                     + ["fine_top", "coarse_top", "vref", "gen_vss"])
        for port in self.ports:
            layout.label(port, "metal3", pads[port])
        return layout


@dataclass(frozen=True)
class Block:
    """camref: output A of the reference biases the generator, output B leaves on iout."""

    reference: CurrentReference
    generator: Generator
    name: str = "camref"

    @classmethod
    def from_sizes(cls, sizes=None, bits=None, kit="sky130A"):
        sizes = records.load() if sizes is None else sizes
        return cls(CurrentReference.from_sizes(sizes, kit), Generator.from_sizes(sizes, bits, kit))

    @property
    def ports(self):
        return ["vdd", "vss", "gen_vss", "vref", "iout"] + self.generator.code_ports

    @property
    def parts(self):
        """The reference with output A on vref and B on iout, and the generator."""
        return [Part("reference", self.reference,
                     {"vdd": "vdd", "vss": "vss", "ibias": "vref", "iout": "iout"}),
                Part("generator", self.generator, {port: port for port in self.generator.ports})]

    def layout(self):
        layout = Layout(self.name)
        parts = {part.name: part for part in self.parts}
        drawn = {name: layout_of(part.cell) for name, part in parts.items()}

        # the reference left of the generator, bottoms aligned
        placed = {"reference": layout.place_corner(drawn["reference"], "reference", 0, 0)}
        placed["generator"] = layout.place_corner(drawn["generator"], "generator",
                                                  placed["reference"].bbox.x1 + GAP, 0)

        # the outputs on the left below the supplies' old places, and the code above the
        # generator's own pins, inside the box that the taller reference sets
        router = Router(layout)
        land_pins(router, parts.values(), placed, skip=SUPPLIES)
        box = layout.bbox()
        pads = self.rails(layout, placed)
        for index, port in enumerate(["vref", "iout"], start=len(SUPPLIES)):
            pads[port] = router.terminal(port, box.x0 - PORT_MARGIN,
                                         box.y1 - (index + 1) * 4 * PORT_PITCH)
        for port in self.generator.code_ports:
            inner = placed["generator"].pin(port).rect
            x = int(inner.center[0]) - int(inner.center[0]) % 5
            pads[port] = router.terminal(port, x, placed["generator"].bbox.y1 + PORT_MARGIN)
        router.route(["vref", "iout"])
        for port in self.ports:
            layout.label(port, "metal4" if port in SUPPLIES else "metal3", pads[port])
        return layout

    @staticmethod
    def rails(layout, placed):
        """Paint the supply rails and their via3 contacts; returns each rail's port square.

        gen_vss starts right of the vss riser, which it would otherwise cross.
        """
        reference, generator = placed["reference"], placed["generator"]
        column = int(reference.pin("vdd").rect.center[0])
        left = column - RAIL_END
        ports = {}
        for net in SUPPLIES:
            pin = generator.pin(net).rect
            right, level = map(int, pin.center)
            start = left + RAIL + RAIL_SPACING if net == "gen_vss" else left
            layout.paint("metal4", Rect(start, level - RAIL // 2, right + RAIL_END,
                                        level + RAIL // 2))
            contacts = [pin]
            if any(label.name == net for label in reference.cell.labels):
                own = reference.pin(net).rect
                if own.center[0] != column:
                    raise KitError(f"the reference's {net} pin stands out of its supply column")
                low, high = sorted((level, int(own.center[1])))
                layout.paint("metal4", Rect(left, low - RAIL_END, left + RAIL, high + RAIL_END))
                contacts.append(own)
            for contact in contacts:
                x, y = map(int, contact.center)
                layout.paint("via3", Rect(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2,
                                          y + VIA3 // 2))
            ports[net] = Rect(start, level - RAIL // 2, start + RAIL, level + RAIL // 2)
        return ports

    def netlist(self):
        generator = self.generator
        parts = self.parts
        text = render("camref.spice.j2", subcircuits=subcircuits(parts), parts=parts,
                      bits=generator.bits, diodes=generator.diodes, medium_bits=generator.medium_bits)
        if subckt_ports(text, "camref") != self.ports:
            raise KitError("camref template ports differ from the block's own list")
        return text
