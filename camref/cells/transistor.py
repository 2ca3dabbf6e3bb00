"""Unit nfet_01v8 and pfet_01v8: fingers side by side on one diffusion, every pin on metal1."""

from dataclasses import dataclass

from ..geometry import Layout
from ..kit import DEVICE_MINIMUM, KitError, check_kit, to_nm
from ..model_bins import check_size
# the rules and drawing steps, which the other cells still import from here
from .drawing import (BUS, CUT, CUT_TO_GATE, DIFF_CUT_ENCLOSURE, KINDS, LI_CUT_EXTENSION,
                      M1_CUT_END, M1_CUT_SIDE, M1_SPACE, PAD, POLY_CUT_ENCLOSURE,
                      POLY_CUT_TO_DIFF, POLY_ENDCAP, TAP_HEIGHT, WELL_ENCLOSURE,
                      WELL_TO_SUBSTRATE_TAP, draw_device, draw_tap_row)
from .guard_ring import draw_ringed


@dataclass(frozen=True)
class UnitTransistor:
    """One device of `fingers` equal fingers; width and length are per finger, in um."""

    kind: str
    width: float
    length: float
    fingers: int = 1
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if self.kind not in KINDS:
            raise KitError(f"unknown transistor kind {self.kind!r} (nfet or pfet)")
        minimum = DEVICE_MINIMUM[self.device]
        for name in ("width", "length"):
            value = getattr(self, name)
            to_nm(value, name)
            if value < minimum[name]:
                raise KitError(f"{self.device} {name} {value} um is below the kit minimum "
                               f"of {minimum[name]} um")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise KitError(f"fingers must be a whole number of at least 1, not {self.fingers!r}")
        check_size(self.device, self.width, self.length, self.kit)

    @property
    def device(self):
        return KINDS[self.kind]["device"]

    @property
    def name(self):
        return f"unit_{self.kind}_w{_tag(self.width)}_l{_tag(self.length)}_f{self.fingers}"

    @property
    def ports(self):
        return ["d", "g", "s", "b", "vss"] if self.kind == "pfet" else ["d", "g", "s", "b"]

    def netlist_context(self):
        return {"name": self.name, "ports": self.ports, "device": self.device,
                "width": self.width, "length": self.length, "fingers": self.fingers}

    def layout(self):
        return draw_ringed(Layout(self.name), self)


def _tag(value):
    return f"{value:g}".replace(".", "p")
