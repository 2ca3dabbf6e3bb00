"""Start-up branch of the current reference: capacitor, kick and sense nfets in one P+ ring."""

from dataclasses import dataclass

from ..geometry import Layout, Rect
from ..kit import KitError, check_kit
from ..records import Group
from .finger_row import contacts_last, guard
from .transistor import BUS, CUT, M1_CUT_SIDE, UnitTransistor, _tag, draw_device

PORTS = ["vdd", "vss", "kick", "sense"]
ROLES = ("capacitor", "kick", "sense")

# from one device's gate pad to the next diffusion (nm)
DEVICE_GAP = 800


@dataclass(frozen=True)
class StartupCell:
    """The capacitor MSC, kick MS1 and sense MS2, each nfet fingers of width and length (um).

    Each is a records.Group, or any size with kind, width, length and fingers, which is kept
    as a Group.
    """

    capacitor: Group
    kick: Group
    sense: Group
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        for role in ROLES:
            group = getattr(self, role)
            if not isinstance(group, Group):
                group = _group(role, group)
                object.__setattr__(self, role, group)
            if group.kind != "nfet":
                raise KitError(f"{role} must be an nfet group, not {group!r}")
            self.transistor(role)

    def transistor(self, role):
        group = getattr(self, role)
        return UnitTransistor("nfet", group.width, group.length, group.fingers, self.kit)

    @property
    def name(self):
        tags = []
        for letter, role in zip("cks", ROLES):
            group = getattr(self, role)
            fingers = f"f{group.fingers}" if group.fingers > 1 else ""
            tags.append(f"{letter}{_tag(group.width)}x{_tag(group.length)}{fingers}")
        return "startup_" + "_".join(tags)

    @property
    def ports(self):
        return list(PORTS)

    def netlist_context(self):
        return {"name": self.name, "ports": self.ports, "capacitor": self.capacitor,
                "kick": self.kick, "sense": self.sense}

    def layout(self):
        layout = Layout(self.name)

        # MS1, MSC and MS2 left to right, so that st crosses no other net
        pins = {}
        x = 0
        for role in ("kick", "capacitor", "sense"):
            pins[role] = draw_device(layout, self.transistor(role), x, 0)
            x = pins[role]["g"].x1 + DEVICE_GAP
        kick, capacitor, sense = pins["kick"], pins["capacitor"], pins["sense"]

        # st: a row over both drains, down the capacitor's first source column to its source
        # bus, and across to the kick gate
        top = max(capacitor["d"].y0, sense["d"].y0)
        row = layout.paint("metal1", Rect(capacitor["s"].x0, top, sense["d"].x1, top + BUS))
        for drain in (capacitor["d"], sense["d"]):
            layout.paint("metal1", Rect(drain.x0, drain.y0, drain.x1, row.y1))
        riser = layout.paint("metal1", Rect(capacitor["s"].x0, capacitor["s"].y0,
                                            capacitor["s"].x0 + CUT + 2 * M1_CUT_SIDE,
                                            max(row.y1, kick["g"].y1)))
        layout.paint("metal1", Rect(kick["g"].x0, kick["g"].y0, riser.x1, kick["g"].y1))

        # the ring is vss and the body, and the kick and sense sources drop onto it
        _, body, _ = guard(layout, "nfet", self.kit)
        for source in (kick["s"], sense["s"]):
            layout.paint("metal1", Rect(source.x0, body.y0, source.x1, source.y1))

        layout.label("vdd", "metal1", capacitor["g"])
        layout.label("vss", "metal1", body)
        layout.label("kick", "metal1", kick["d"])
        layout.label("sense", "metal1", sense["g"])
        contacts_last(layout)
        return layout


def _group(role, size):
    try:
        return Group(size.width, size.length, size.fingers, size.kind)
    except AttributeError:
        raise KitError(f"{role} must be an nfet group, or a size with kind, width, length "
                       f"and fingers, not {size!r}") from None
