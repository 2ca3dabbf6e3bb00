"""MIM capacitor sky130_fd_pr__cap_mim_m3_1: a metal3 bottom plate, capm, and a metal4 top plate."""

import re
from dataclasses import dataclass

from ..geometry import Layout, Rect
from ..kit import KitError, check_kit, pdk_root, to_nm
from .transistor import _tag

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["top", "bottom"]

# the kit's PCell range for W and L (um); capm.1 alone would allow 1 um
SMALLEST = 2.0
LARGEST = 30.0

# nm. The bottom plate reaches well past capm, so that metal3 kept 0.4 um from the plate
# (met3.3d beside wide metal) also clears capm by the 1.34 um of capm.11.
PLATE_MARGIN = 1050
CONTACT_INSET = 80
WIDE_SPACING = 400
# The router lands its own pad on the port up to a search step off centre, so the port's pad
# keeps more than met3.3d from the plate.
PAD_GAP = WIDE_SPACING + 100
PAD = 490
VIA = 320
TAB = 1500
KEEPOUT = 100

# sky130 GDS layer of capm, for the checks that read a layout
CAPM_GDS = (89, 44)


@dataclass(frozen=True)
class MimCapacitor:
    """One capm plate of width (along x) by length (along y) um, on the 5 nm grid."""

    width: float
    length: float
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        for name in ("width", "length"):
            value = getattr(self, name)
            to_nm(value, name)
            if not SMALLEST <= value <= LARGEST:
                raise KitError(f"{DEVICE} {name} {value} um is outside the kit's range of "
                               f"{SMALLEST:g} to {LARGEST:g} um")

    @property
    def device(self):
        return DEVICE

    @property
    def name(self):
        return f"mim_w{_tag(self.width)}_l{_tag(self.length)}"

    @property
    def ports(self):
        return list(PORTS)

    def netlist_context(self):
        return {"name": self.name, "ports": self.ports, "device": DEVICE,
                "width": self.width, "length": self.length}

    @property
    def keepout(self):
        """The bottom plate grown so that metal3 kept the router's clearance from it keeps
        met3.3d's 0.4 um beside wide metal."""
        capm = Rect(0, 0, to_nm(self.width, "width"), to_nm(self.length, "length"))
        return capm.grown(PLATE_MARGIN + KEEPOUT)

    def capacitance(self, corner="typical"):
        """The kit's figure in farads from its area and perimeter densities at `corner`."""
        area, perimeter, shrink = densities(corner, self.kit)
        width, length = self.width - shrink, self.length - shrink
        return area * width * length + perimeter * 2 * (width + length)

    def layout(self):
        layout = Layout(self.name)
        width = to_nm(self.width, "width")
        length = to_nm(self.length, "length")
        capm = Rect(0, 0, width, length)
        plate = capm.grown(PLATE_MARGIN)
        middle = length // 2 - (length // 2) % 5

        # bottom plate, with a tab out to the left for its port
        layout.paint("metal3", plate)
        bottom = Rect(plate.x0 - TAB, middle - PAD // 2, plate.x0 + PAD, middle + PAD - PAD // 2)
        layout.paint("metal3", bottom)

        # The top plate is one metal4 strip across the middle of capm, out to its port's pad
        # right of the bottom plate. Magic adds metal4-over-metal3 overlap capacitance under
        # capm as well as the device, so metal4 over the whole plate would read about 5% high.
        pad_x0 = plate.x1 + PAD_GAP
        top = Rect(pad_x0, middle - PAD // 2, pad_x0 + PAD, middle + PAD - PAD // 2)
        layout.paint("metal4", Rect(capm.x0, top.y0, top.x1, top.y1))
        layout.paint("metal3", top)
        layout.paint("mimcap", capm)

        # contacts last, or the metal painted after them would replace them
        inset = (PAD - VIA) // 2
        layout.paint("mimcc", Rect(CONTACT_INSET, middle - VIA // 2, capm.x1 - CONTACT_INSET,
                                   middle + VIA - VIA // 2))
        layout.paint("via3", Rect(top.x0 + inset, top.y0 + inset, top.x1 - inset, top.y1 - inset))

        layout.label("top", "metal3", top)
        layout.label("bottom", "metal3", Rect(bottom.x0, bottom.y0, bottom.x0 + PAD, bottom.y1))
        return layout


# kit densities

_CORNER_FILES = {
    "typical": "res_typical__cap_typical__lin.spice",
    "high": "res_high__cap_high__lin.spice",
    "low": "res_low__cap_low__lin.spice",
}


def densities(corner="typical", kit="sky130A"):
    """camimc (F/um2), cpmimc (F/um) and the drawn-to-real shrink (um) of W and L at `corner`.

    The model takes w + m3_dw + tol_m3 as the plate's width, and the same for l.
    """
    check_kit(kit)
    if corner not in _CORNER_FILES:
        raise KitError(f"unknown capacitor corner {corner!r} (typical, high or low)")
    folder = pdk_root() / kit / "libs.tech" / "ngspice"
    lin = _values(folder / "r+c" / _CORNER_FILES[corner])
    plain = _values(folder / "r+c" / _CORNER_FILES[corner].replace("__lin", ""))
    model = _values(folder / "sky130_fd_pr__model__r+c.model.spice")
    try:
        area, perimeter = lin["camimc"], lin["cpmimc"]
        shrink = -(model["m3_dw"] + plain.get("tol_m3", 0.0)) * 1e6
    except KeyError as error:
        raise KitError(f"the kit's {corner} capacitor files give no {error.args[0]}") from None
    return area, perimeter, shrink


def _values(path):
    if not path.is_file():
        raise KitError(f"missing kit model file {path}")
    values = {}
    pattern = r"\b(camimc|cpmimc|m3_dw|tol_m3)\s*=\s*'?\s*([-+0-9.eE]+)\s*(u?)"
    for name, number, micro in re.findall(pattern, path.read_text()):
        values.setdefault(name, float(number) * (1e-6 if micro else 1.0))
    return values
