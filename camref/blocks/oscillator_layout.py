"""The oscillator's floorplan: a guarded unit transistor a device, C_P beside them, and straps."""

from ..cells import GuardedTransistor, MimCapacitor, UnitTransistor
from ..geometry import Layout
from ..layout.route import Router
from .parts import Part, nets_of

# the capacitor's plates, as the netlist template joins them
CAPACITOR_NETS = {"top": "cp", "bottom": "vss"}
PROBES = ("vr1", "vbn", "cp")

# floorplan (nm)
CELL_GAP = 4000
ROW_LENGTH = 50000
ROW_GAP = 8000
CAPACITOR_GAP = 8000
PORT_MARGIN = 3000
PORT_PITCH = 3000


def device_cell(device, kit="sky130A"):
    group = device.group
    return GuardedTransistor(UnitTransistor(group.kind, group.width, group.length, group.fingers,
                                            kit))


def capacitor_cell(oscillator):
    return MimCapacitor(oscillator.capacitor.width, oscillator.capacitor.length, oscillator.kit)


def parts(oscillator):
    """A ring cell for every device, with the device's nets, and C_P."""
    found = []
    for device in oscillator.devices:
        cell = device_cell(device, oscillator.kit)
        nets = {"d": device.drain, "g": device.gate, "s": device.source, "b": device.body}
        if "vss" in cell.ports:
            nets["vss"] = "vss"
        found.append(Part(device.name.lower(), cell, nets))
    found.append(Part("cp", capacitor_cell(oscillator), dict(CAPACITOR_NETS)))
    return found


def cells(oscillator):
    """The distinct cells that the layout places, in the order of first use."""
    seen = {}
    for part in parts(oscillator):
        seen.setdefault(part.cell.name, part.cell)
    return list(seen.values())


def layout(oscillator):
    drawn_parts = parts(oscillator)
    by_name = {part.name: part for part in drawn_parts}
    drawn = {}
    for part in drawn_parts:
        if part.cell.name not in drawn:
            drawn[part.cell.name] = part.cell.layout()
    result = Layout(oscillator.name)

    # Each kind is folded into rows of at most ROW_LENGTH, nfets below and pfets above, in the
    # netlist's order but for the devices on cp, which come last. The rows that hold the end of
    # each list meet in the middle, so the devices on cp stand at their right ends, next to C_P.
    ordered = sorted(drawn_parts[:-1], key=lambda part: "cp" in part.nets.values())
    rows = {}
    for kind in ("nfet", "pfet"):
        rows[kind] = [[]]
        length = 0
        for part in (part for part in ordered if part.cell.transistor.kind == kind):
            width = drawn[part.cell.name].bbox().width
            if rows[kind][-1] and length + width > ROW_LENGTH:
                rows[kind].append([])
                length = 0
            rows[kind][-1].append(part)
            length += width + CELL_GAP
    stacked = rows["nfet"] + rows["pfet"][::-1]
    placed = {}
    right = 0
    bottom = 0
    for row in stacked:
        x = 0
        for part in row:
            placed[part.name] = result.place_corner(drawn[part.cell.name], part.name, x, bottom)
            x = placed[part.name].bbox.x1 + CELL_GAP
        right = max(right, x)
        bottom = max(placed[part.name].bbox.y1 for part in row) + ROW_GAP
    capacitor = by_name["cp"]
    capacitor_box = drawn[capacitor.cell.name].bbox()
    middle = placed[rows["nfet"][-1][-1].name].bbox.y1 + ROW_GAP // 2 - capacitor_box.height // 2
    middle = max(middle - middle % 5, 0)
    placed["cp"] = result.place_corner(drawn[capacitor.cell.name], "cp",
                                       right - CELL_GAP + CAPACITOR_GAP, middle)

    # metal3 straps keep wide-metal spacing from the bottom plate
    router = Router(result, keepout={"metal3": [placed["cp"].transform(capacitor.cell.keepout)]})
    # Gates land first: on a 0.42 um device the gate pad sits so close to the drain that a
    # drain stack placed first leaves the gate no room.
    for first in (True, False):
        for part in drawn_parts:
            for port in part.cell.ports:
                if (port == "g") == first:
                    router.pin(part.nets[port], placed[part.name], port)

    # the ports in a line above the pfet row, from its left end
    top = max(instance.bbox.y1 for instance in placed.values()) + PORT_MARGIN
    pads = {}
    for index, port in enumerate(oscillator.ports):
        pads[port] = router.terminal(port, index * PORT_PITCH, top)
    joined = nets_of(drawn_parts)
    strapped = router.route([net for net in ("cp", "clk", "clkb", "ref") if net in joined])
    for port in oscillator.ports:
        result.label(port, "metal3", pads[port])
    for net in PROBES:
        if net in strapped:
            result.probe(net, "metal3", strapped[net][0])
    return result
