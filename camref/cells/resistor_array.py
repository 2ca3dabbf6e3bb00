"""Binary-weighted res_xhigh_po_0p35 string with end dummies and a bypass nfet per segment."""

from dataclasses import dataclass, field

from .. import records
from ..geometry import Layout, Rect
from ..kit import DEVICE_MINIMUM, KitError, check_kit, to_nm
from .guard_ring import GuardRing
from .transistor import BUS, M1_SPACE, POLY_ENDCAP, UnitTransistor, _tag, draw_device

DEVICE = "res_xhigh_po_0p35"

# strips (nm); the 2.16 um heads are xpc, as the kit's extend rule on xpc asks
STRIP_WIDTH = 350
STRIP_SPACE = 480
PITCH = STRIP_WIDTH + STRIP_SPACE
HEAD = 2160

# Magic extracts l as the drawn body plus 0.16 um, so the body is drawn that much shorter
LENGTH_DELTA = 160

# end pads
PAD_SIDE = 60
PAD_END = 40
MCON_SIDE = 90
MCON_END = 100

# tracks, risers and switch row
VIA = 260
VIA_OVERHANG = 40
WIRE = 260
TRACK = 300
TRACK_PITCH = 500
TRACK_OFFSET = 700
SWITCH_CLEARANCE = 1000
SWITCH_GAP = 400
DRAIN_SPACE = 200
SOURCE_BUS_DROP = POLY_ENDCAP + M1_SPACE + BUS

# ring, kept a micron off the poly on top of its own clearance
RING_MARGIN = 700
RING_OVERLAP = 200


def fine_switch():
    """The fine string's own bypass nfet, from camref/sizes.toml."""
    switch = records.load()["fine"]["switch"]
    return UnitTransistor(switch.kind, switch.width, switch.length, switch.fingers)


@dataclass(frozen=True)
class ResistorArray:
    """`bits` segments of `strips * 2**i` strips each, bypassed by `switch`.

    Lengths are in um. The string runs from pin bottom through segment 0 up to pin top, and a
    high gate g<i> shorts segment i. The switch is a UnitTransistor or any nfet size with
    width, length and fingers (a records.Group), the fine string's own when left out, and None
    only for a plain resistor of one bit.
    """

    strip_length: float
    bits: int
    switch: object = field(default_factory=fine_switch)
    strips: int = 1
    strip_width: float = 0.35
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        minimum = DEVICE_MINIMUM[DEVICE]
        to_nm(self.strip_width, "strip_width")
        if self.strip_width != minimum["width"]:
            raise KitError(f"sky130_fd_pr__{DEVICE} is {minimum['width']} um wide, "
                           f"not {self.strip_width} um")
        to_nm(self.strip_length, "strip_length")
        if self.strip_length < minimum["length"]:
            raise KitError(f"{DEVICE} strip_length {self.strip_length} um is below the kit "
                           f"minimum of {minimum['length']} um")
        for name in ("bits", "strips"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise KitError(f"{name} must be a whole number of at least 1, not {value!r}")
        if self.switch is None:
            if self.bits > 1:
                raise KitError(f"a resistor array of {self.bits} bits needs its bypass switch; "
                               f"only a one-bit array can go without")
            return
        if not isinstance(self.switch, UnitTransistor):
            object.__setattr__(self, "switch", _switch(self.switch, self.kit))
        if self.switch.kind != "nfet":
            raise KitError(f"the bypass switch must be an nfet, not {self.switch!r}")
        if self.switch.kit != self.kit:
            raise KitError(f"switch drawn for {self.switch.kit}, array for {self.kit}")

    @property
    def name(self):
        name = f"res_array_b{self.bits}_u{self.strips}_l{_tag(self.strip_length)}"
        if self.switch is not None:
            name += "_" + self.switch.name.removeprefix("unit_")
        return name

    @property
    def gates(self):
        return [f"g{bit}" for bit in range(self.bits)] if self.switch is not None else []

    @property
    def ports(self):
        return ["top", "bottom", *self.gates, "vss"]

    @property
    def segments(self):
        """Strip count of each segment, bottom first."""
        return [self.strips * 2 ** bit for bit in range(self.bits)]

    @property
    def nodes(self):
        """Nets between the segments, bottom first."""
        return ["bottom", *(f"n{bit}" for bit in range(1, self.bits)), "top"]

    def netlist_context(self):
        segments = [{"strips": count, "low": self.nodes[bit], "high": self.nodes[bit + 1],
                     "gate": self.gates[bit] if self.switch is not None else None}
                    for bit, count in enumerate(self.segments)]
        return {"name": self.name, "ports": self.ports, "device": DEVICE,
                "length": self.strip_length, "segments": segments,
                "switch": self.switch.netlist_context() if self.switch is not None else None}

    def layout(self):
        layout = Layout(self.name)
        row = _draw_strips(layout, self)
        gates = _draw_switches(layout, self, row) if self.switch is not None else []
        box = layout.bbox().grown(RING_MARGIN)
        ring = GuardRing("ptap", tuple(value / 1000 for value in (box.x0, box.y0, box.x1, box.y1)),
                         self.kit)
        body = ring.draw(layout)
        _tie_dummies(layout, row["dummies"], ring)

        layout.label("top", "metal1", row["pads"][-1]["finish"])
        layout.label("bottom", "metal1", row["pads"][0]["start"])
        for name, pad in zip(self.gates, gates):
            layout.label(name, "metal1", pad)
        layout.label("vss", "metal1", body)
        return layout


def _switch(size, kit):
    try:
        kind, width, length, fingers = size.kind, size.width, size.length, size.fingers
    except AttributeError:
        raise KitError(f"the bypass switch must give kind, width, length and fingers, such as "
                       f"a records.Group, not {size!r}") from None
    if kind != "nfet":
        raise KitError(f"the bypass switch must be an nfet, not a {kind}")
    return UnitTransistor(kind, width, length, fingers, kit)


def _draw_strip(layout, column, body):
    """One strip in `column` of the row; returns its bottom and top metal1 pads."""
    x0 = column * PITCH
    x1 = x0 + STRIP_WIDTH
    layout.paint("xpolyres", Rect(x0, HEAD, x1, HEAD + body))
    pads = []
    for y0 in (0, HEAD + body):
        layout.paint("xpc", Rect(x0, y0, x1, y0 + HEAD))
        layout.paint("mcon", Rect(x0 + MCON_SIDE, y0 + MCON_END, x1 - MCON_SIDE, y0 + HEAD - MCON_END))
        pads.append(layout.paint("metal1", Rect(x0 + PAD_SIDE, y0 + PAD_END, x1 - PAD_SIDE,
                                                y0 + HEAD - PAD_END)))
    return pads


def _draw_strips(layout, array):
    """Dummies and string strips in one row, joined into a serpentine."""
    body = to_nm(array.strip_length, "strip_length") - LENGTH_DELTA
    count = sum(array.segments)
    dummies = [_draw_strip(layout, 0, body), _draw_strip(layout, count + 1, body)]

    # An odd LSB segment starts at the bottom and an even one at the top. Either way every
    # node above the bottom one then falls on a bridge along the top edge.
    first_up = array.strips % 2 == 1
    pads = []
    for strip in range(count):
        bottom, top = _draw_strip(layout, strip + 1, body)
        up = (strip % 2 == 0) == first_up
        pads.append({"start": bottom if up else top, "finish": top if up else bottom})

    # bridges
    for strip in range(count - 1):
        finish, start = pads[strip]["finish"], pads[strip + 1]["start"]
        layout.paint("metal1", Rect(finish.x0, finish.y0, start.x1, start.y1))

    # last strip of every segment but the top one
    joints = []
    total = 0
    for segment in array.segments[:-1]:
        total += segment
        joints.append(total - 1)
    return {"pads": pads, "dummies": dummies, "joints": joints, "top": 2 * HEAD + body}


def _via(layout, x, y):
    """A via1 centred on (x, y); Magic gives it its own metal1 and metal2."""
    return layout.paint("via1", Rect(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def _riser(layout, x, y0, track):
    """A metal1 riser from a pad at `x` up to a via on the track at height `track`."""
    wire = layout.paint("metal1", Rect(x - WIRE // 2, y0, x + WIRE // 2,
                                       track + VIA // 2 + VIA_OVERHANG))
    _via(layout, x, track)
    return wire


def _draw_switches(layout, array, row):
    """Bypass nfets in a row above the strips, wired to the segment nodes; returns gate pads."""
    bits = array.bits
    pads = row["pads"]

    # Tracks go n_0, top node, then n_1 upwards. The top node's riser may stand under the
    # switch row, and in this order only the n_0 drop (S_0's source) reaches below its track.
    order = [0, bits, *range(1, bits)]
    track_y = {node: row["top"] + TRACK_OFFSET + rank * TRACK_PITCH
               for rank, node in enumerate(order)}
    taps = {node: [] for node in range(bits + 1)}

    # n_0 rises in metal2 over strip 0, since its pad may sit on the bottom edge
    start = pads[0]["start"]
    x, y = int(start.center[0]), int(start.center[1])
    layout.paint("metal1", _via(layout, x, y).grown(VIA_OVERHANG))
    taps[0].append(layout.paint("metal2", Rect(x - WIRE // 2, y - VIA // 2 - VIA_OVERHANG,
                                               x + WIRE // 2, track_y[0] + TRACK // 2)))

    # risers from the top bridges
    risers = []
    for node, strip in enumerate(row["joints"], start=1):
        finish, following = pads[strip]["finish"], pads[strip + 1]["start"]
        risers.append(_riser(layout, (finish.x0 + following.x1) // 2, finish.y0, track_y[node]))
        taps[node].append(risers[-1])
    finish = pads[-1]["finish"]
    top_riser = _riser(layout, int(finish.center[0]), finish.y0, track_y[bits])
    taps[bits].append(top_riser)

    # switch row right of the risers, and clear of the top riser where S_0's source drops
    switch_y = max(track_y.values()) + TRACK // 2 + SWITCH_CLEARANCE + SOURCE_BUS_DROP
    x = max([riser.x1 for riser in risers], default=start.x1) + SWITCH_GAP
    if x < top_riser.x1 + SWITCH_GAP and x + WIRE > top_riser.x0 - SWITCH_GAP:
        x = top_riser.x1 + SWITCH_GAP
    gates = []
    for bit in range(bits):
        device = draw_device(layout, array.switch, x, switch_y)
        source, drain, gate = device["s"], device["d"], device["g"]

        # source straight down, drain round the right of the gate pad
        drop = layout.paint("metal1", Rect(source.x0, track_y[bit] - VIA // 2 - VIA_OVERHANG,
                                           source.x0 + WIRE, source.y1))
        _via(layout, int(drop.center[0]), track_y[bit])
        taps[bit].append(drop)
        drain_x = gate.x1 + DRAIN_SPACE
        layout.paint("metal1", Rect(drain.x0, drain.y0, drain_x + WIRE, drain.y1))
        drop = layout.paint("metal1", Rect(drain_x, track_y[bit + 1] - VIA // 2 - VIA_OVERHANG,
                                           drain_x + WIRE, drain.y1))
        _via(layout, int(drop.center[0]), track_y[bit + 1])
        taps[bit + 1].append(drop)

        gates.append(gate)
        x = drain_x + WIRE + SWITCH_GAP - (source.x0 - x)

    # tracks
    for node, wires in taps.items():
        x0 = min(wire.x0 for wire in wires) - VIA_OVERHANG
        x1 = max(wire.x1 for wire in wires) + VIA_OVERHANG
        layout.paint("metal2", Rect(x0, track_y[node] - TRACK // 2, x1, track_y[node] + TRACK // 2))
    return gates


def _tie_dummies(layout, dummies, ring):
    """Both pads of each dummy out sideways onto the ring's metal1."""
    left, right = dummies
    for pad in left:
        layout.paint("metal1", Rect(ring.inner.x0 - RING_OVERLAP, pad.y0, pad.x1, pad.y1))
    for pad in right:
        layout.paint("metal1", Rect(pad.x0, pad.y0, ring.inner.x1 + RING_OVERLAP, pad.y1))
