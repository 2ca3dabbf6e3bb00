"""Weak-inversion diode stack: switched nfet_01v8 diodes in series (coarse) or in parallel (medium)."""

import hashlib
import re
from dataclasses import dataclass, field

from ..geometry import Layout, Rect
from ..kit import GRID, KitError, check_kit
from ..netlist import render
from .guard_ring import CLEARANCE, RING_WIDTH, GuardRing
from .transistor import WELL_ENCLOSURE, UnitTransistor, draw_device, _tag

TEMPLATE = "diode_stack.spice.j2"
ARRANGEMENTS = ("series", "parallel")

# logic pfets, the gates' own included, stay long to keep their leakage off the supply (um)
LOGIC_PFET_LENGTH = 0.5

# routing (nm): metal2 straps from each device pin down or up to a metal1 track between the rows
VIA = 260
STRAP = 320
STRAP_END = 30
STRAP_PITCH = STRAP + 140
VIA_LANDING = 200
SOURCE_STRAP_OFFSET = 300
DEVICE_GAP = 800
TRACK = 300
TRACK_PITCH = TRACK + 250
CHANNEL_CLEARANCE = 300
SEARCH_STEP = 50


@dataclass(frozen=True)
class TransmissionGate:
    """An nfet and a pfet of one finger each (um)."""

    n_width: float = 2
    n_length: float = 0.15
    p_width: float = 4
    p_length: float = 0.5
    kit: str = "sky130A"

    def __post_init__(self):
        # the devices refuse their own sizes
        UnitTransistor("nfet", self.n_width, self.n_length, 1, self.kit)
        UnitTransistor("pfet", self.p_width, self.p_length, 1, self.kit)
        if self.p_length < LOGIC_PFET_LENGTH:
            raise KitError(f"switch pfet length {self.p_length} um is below the "
                           f"{LOGIC_PFET_LENGTH} um that every logic pfet keeps")

    @property
    def nfet(self):
        return UnitTransistor("nfet", self.n_width, self.n_length, 1, self.kit)

    @property
    def pfet(self):
        return UnitTransistor("pfet", self.p_width, self.p_length, 1, self.kit)

    @property
    def text(self):
        return f"n{self.n_width:g}/{self.n_length:g} p{self.p_width:g}/{self.p_length:g}"


@dataclass(frozen=True)
class DiodeStack:
    """Switched diodes, bottom (series) or P1 (parallel) first; widths and lengths in um.

    Each diode is anything with width, length and fingers, such as a records.Group. A label
    names the cell for its role (the medium bank), so that a resizing keeps its name.
    """

    arrangement: str
    diodes: tuple
    cornerstone: object = None
    switch: TransmissionGate = field(default_factory=TransmissionGate)
    kit: str = "sky130A"
    label: str = None

    def __post_init__(self):
        check_kit(self.kit)
        if self.arrangement not in ARRANGEMENTS:
            raise KitError(f"unknown arrangement {self.arrangement!r} (series or parallel)")
        if self.diodes is None or isinstance(self.diodes, (str, bytes)):
            raise KitError(f"diodes must be a list of device sizes, not {self.diodes!r}")
        diodes = tuple(_diode(diode, self.kit, f"diode {index + 1}")
                       for index, diode in enumerate(self.diodes))
        if not diodes:
            raise KitError("a diode stack needs one switched diode at least")
        object.__setattr__(self, "diodes", diodes)

        if self.arrangement == "parallel":
            if self.cornerstone is None:
                raise KitError("a parallel bank needs its corner-stone diode")
            object.__setattr__(self, "cornerstone", _diode(self.cornerstone, self.kit, "cornerstone"))
        elif self.cornerstone is not None:
            raise KitError("a series stack has no corner-stone diode")

        if not isinstance(self.switch, TransmissionGate):
            raise KitError(f"switch must be a TransmissionGate, not {self.switch!r}")
        if self.switch.kit != self.kit:
            raise KitError(f"switch drawn for {self.switch.kit}, stack for {self.kit}")
        if self.label is not None and not re.fullmatch(r"[a-z][a-z0-9]*", str(self.label)):
            raise KitError(f"a stack's label must be a lower-case word, not {self.label!r}")

    @property
    def name(self):
        if self.label is not None:
            return f"diode_{self.arrangement}_{len(self.diodes)}_{self.label}"
        sizes = {(diode.width, diode.length, diode.fingers) for diode in self.diodes}
        if len(sizes) == 1 and self.cornerstone is None and self.switch == TransmissionGate(kit=self.kit):
            width, length, fingers = sizes.pop()
            return f"diode_{self.arrangement}_{len(self.diodes)}_w{_tag(width)}_l{_tag(length)}_f{fingers}"
        return f"diode_{self.arrangement}_{len(self.diodes)}_{self.digest}"

    @property
    def digest(self):
        """Six hex digits that stand for the sizes, the same on every run."""
        text = ";".join([self.arrangement, self.switch.text, _text(self.cornerstone)]
                        + [_text(diode) for diode in self.diodes])
        return hashlib.sha256(text.encode()).hexdigest()[:6]

    @property
    def bits(self):
        return len(self.diodes)

    @property
    def ports(self):
        return (["top", "bottom"] + [f"bit{index}" for index in range(self.bits)]
                + [f"bit{index}_n" for index in range(self.bits)] + ["vdd", "vss"])

    def netlist_context(self):
        def size(diode):
            return {"width": diode.width, "length": diode.length, "fingers": diode.fingers}

        return {"name": self.name, "ports": self.ports, "arrangement": self.arrangement,
                "diodes": [size(diode) for diode in self.diodes],
                "cornerstone": size(self.cornerstone) if self.cornerstone else None,
                "switch": {"n_width": self.switch.n_width, "n_length": self.switch.n_length,
                           "p_width": self.switch.p_width, "p_length": self.switch.p_length}}

    def layout(self):
        # nets come from the rendered template, so the drawing cannot disagree with it
        devices = instances(render(TEMPLATE, **self.netlist_context()), self.name)
        return _draw(self.name, self.ports, devices, self.kit)


def _diode(size, kit, what):
    if size is None:
        raise KitError(f"{what} is missing")
    if getattr(size, "kind", "nfet") != "nfet":
        raise KitError(f"{what} must be an nfet, not {size.kind!r}")
    try:
        width, length, fingers = size.width, size.length, size.fingers
    except AttributeError as error:
        raise KitError(f"{what} must give width, length and fingers, not {size!r}") from error
    return UnitTransistor("nfet", width, length, fingers, kit)


def _text(diode):
    return "-" if diode is None else f"{diode.width:g}/{diode.length:g}x{diode.fingers}"


# connectivity

@dataclass(frozen=True)
class Device:
    """One finger group of the netlist: a UnitTransistor and its d, g and s nets."""

    name: str
    transistor: UnitTransistor
    nets: tuple


def instances(text, name):
    """Finger groups of subcircuit `name`, in netlist order.

    Fingers of one group share their instance name up to the finger number and must agree in
    nets and size.
    """
    lines = text.replace("\n+", " ").splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.split()[:2] == [".subckt", name])
    except StopIteration:
        raise ValueError(f"no .subckt {name} in the netlist") from None
    groups = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if not words or not words[0].startswith("X"):
            continue
        if len(words) != 8:
            raise ValueError(f"cannot read device line {line!r}")
        instance, drain, gate, source, _, model, *sizes = words
        parameters = dict(word.split("=", 1) for word in sizes if "=" in word)
        if sorted(parameters) != ["l", "w"]:
            raise ValueError(f"cannot read device line {line!r}")
        key = (drain, gate, source, model, parameters["w"], parameters["l"])
        group = instance.rstrip("0123456789")
        if group in groups and groups[group][0] != key:
            raise ValueError(f"fingers of {group} differ in nets or size")
        groups.setdefault(group, [key, 0])[1] += 1

    devices = []
    for group, ((drain, gate, source, model, width, length), fingers) in groups.items():
        kind = model.removeprefix("sky130_fd_pr__").removesuffix("_01v8")
        transistor = UnitTransistor(kind, float(width), float(length), fingers)
        devices.append(Device(group, transistor, (drain, gate, source)))
    if not devices:
        raise ValueError(f"subcircuit {name} holds no devices")
    return devices


# layout

@dataclass(frozen=True)
class Tap:
    """Where a device pin meets its metal2 strap."""

    net: str
    x: int
    via: Rect
    landing: Rect = None


def _snap(value):
    return int(value) - int(value) % GRID


def _via(x, y):
    return Rect(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def _place(layout, device, x, y):
    """Paint one device at (x, y) into `layout` and return its taps."""
    pins = draw_device(layout, device.transistor, x, y)
    drain, gate, source = device.nets

    bus = pins["s"]
    source_x = x - SOURCE_STRAP_OFFSET
    source_y = _snap(bus.center[1])
    taps = [Tap(source, source_x, _via(source_x, source_y),
                Rect(source_x - VIA_LANDING, bus.y0, bus.x1, bus.y1))]

    # a one-finger drain bus is narrower than a via, so the landing widens it
    bus = pins["d"]
    drain_x = _snap(bus.center[0])
    drain_y = _snap(bus.center[1])
    taps.append(Tap(drain, drain_x, _via(drain_x, drain_y),
                    Rect(min(bus.x0, drain_x - VIA_LANDING), bus.y0,
                         max(bus.x1, drain_x + VIA_LANDING), bus.y1)))

    pad = pins["g"]
    gate_x, gate_y = (_snap(value) for value in pad.center)
    taps.append(Tap(gate, gate_x, _via(gate_x, gate_y)))
    return taps


def _footprint(device, x, y=0):
    """Bounding box of a device drawn at (x, y) with its landings, and its taps."""
    scratch = Layout("scratch")
    taps = _place(scratch, device, x, y)
    for tap in taps:
        if tap.landing:
            scratch.paint("metal1", tap.landing)
    box = scratch.bbox()
    return box, taps


def _crowded(tap, other):
    return abs(tap.x - other.x) < STRAP_PITCH and not (tap.x == other.x and tap.net == other.net)


def _row(devices, same, facing, rows):
    """x of each device, left to right, DEVICE_GAP from its neighbour.

    A strap keeps STRAP_PITCH from every strap of its own row, and from a strap of the facing
    row where the two reach the same height, which they do when the facing strap's track is
    not below its own.
    """
    positions = {}
    right = None
    for device in devices:
        x = 0
        if right is not None:
            x = right + DEVICE_GAP - _footprint(device, 0)[0].x0
        while True:
            box, taps = _footprint(device, x)
            if not any(_crowded(tap, other) for tap in taps for other in same) and \
                    not any(_crowded(tap, other) and rows[other.net] >= rows[tap.net]
                            for tap in taps for other in facing):
                break
            x += SEARCH_STEP
        positions[device.name] = x
        same = same + taps
        right = box.x1
    return positions, same


def _rows(ports, devices):
    """Track row of every net, counted up from the nfet row.

    Nets that mostly meet nfets go low and nets that mostly meet pfets go high, so that the
    straps of the two rows rarely reach the same height.
    """
    lean = {}
    for device in devices:
        sign = 1 if device.transistor.kind == "pfet" else -1
        for net in device.nets:
            lean[net] = lean.get(net, 0) + sign
    order = {net: index for index, net in enumerate(ports)}
    nets = sorted(lean, key=lambda net: (lean[net], order.get(net, len(order)), net))
    return {net: index for index, net in enumerate(nets)}


def _row_box(devices, positions, y):
    box = None
    for device in devices:
        drawn = _footprint(device, positions[device.name], y)[0]
        box = drawn if box is None else box.union(drawn)
    return box


def _ring(tap, box, kit):
    return GuardRing(tap, tuple(value / 1000 for value in (box.x0, box.y0, box.x1, box.y1)), kit)


def _tracks(rows, ports, straps, x0, x1, y0):
    """Metal1 tracks: pins run from x0 to x1, inner nets only as far as their straps."""
    tracks = {}
    for net, index in rows.items():
        bottom = y0 + index * TRACK_PITCH
        if net in ports:
            tracks[net] = Rect(x0, bottom, x1, bottom + TRACK)
        else:
            xs = [tap.x for tap in straps if tap.net == net]
            tracks[net] = Rect(min(xs) - VIA_LANDING, bottom, max(xs) + VIA_LANDING, bottom + TRACK)
    return tracks


def _draw(name, ports, devices, kit):
    nfets = [device for device in devices if device.transistor.kind == "nfet"]
    pfets = [device for device in devices if device.transistor.kind == "pfet"]

    # x of every device: nfets in netlist order, then pfets as far left as the straps allow
    rows = _rows(ports, devices)
    nfet_x, nfet_straps = _row(nfets, [], [], rows)
    pfet_x, pfet_straps = _row(pfets, [], nfet_straps, rows)

    # channel of tracks over the ptap ring, then the well and the pfet row
    nfet_box = _row_box(nfets, nfet_x, 0)
    pfet_box = _row_box(pfets, pfet_x, 0)
    ptap = _ring("ptap", nfet_box, kit)
    outside = CLEARANCE + RING_WIDTH + WELL_ENCLOSURE
    tracks = _tracks(rows, ports, nfet_straps + pfet_straps, min(ptap.outer.x0, pfet_box.x0 - outside),
                     max(ptap.outer.x1, pfet_box.x1 + outside), ptap.outer.y1 + CHANNEL_CLEARANCE)
    well_y0 = max(rect.y1 for rect in tracks.values()) + CHANNEL_CLEARANCE
    pfet_y = well_y0 + outside - pfet_box.y0

    layout = Layout(name)
    taps = []
    for device in nfets:
        taps += _place(layout, device, nfet_x[device.name], 0)
    for device in pfets:
        taps += _place(layout, device, pfet_x[device.name], pfet_y)
    ntap = _ring("ntap", _row_box(pfets, pfet_x, pfet_y), kit)
    layout.shapes.insert(0, ("nwell", ntap.outer.grown(WELL_ENCLOSURE)))
    bodies = {"vss": ptap.draw(layout), "vdd": ntap.draw(layout)}

    # straps: metal1 landings and tracks, metal2 between, via1 painted last
    for tap in taps:
        if tap.landing:
            layout.paint("metal1", tap.landing)
    for rect in tracks.values():
        layout.paint("metal1", rect)
    vias = []
    for tap in taps:
        end = _via(tap.x, _snap(tracks[tap.net].center[1]))
        low, high = sorted((tap.via, end), key=lambda rect: rect.y0)
        layout.paint("metal2", Rect(tap.x - STRAP // 2, low.y0 - STRAP_END,
                                    tap.x + STRAP // 2, high.y1 + STRAP_END))
        vias += [tap.via, end]
    for via in vias:
        layout.paint("via1", via)

    for port in ports:
        layout.label(port, "metal1", bodies[port] if port in bodies else tracks[port])
    return layout
