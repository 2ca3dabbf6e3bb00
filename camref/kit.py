"""SKY130 facts that the generators and benches rely on."""

import os
from pathlib import Path

KIT = "sky130A"

# nm; every coordinate must land on the manufacturing grid
GRID = 5

# smallest drawn sizes of the devices we use (um)
# The kit's xhigh_po PCell allows l = 0.5, but its body is then 0.34 um long and fails Magic's
# P+ poly.1a width rule, so we start at 0.51.
DEVICE_MINIMUM = {
    "nfet_01v8": {"width": 0.42, "length": 0.15},
    "pfet_01v8": {"width": 0.42, "length": 0.15},
    "res_xhigh_po_0p35": {"width": 0.35, "length": 0.51},
}


class KitError(ValueError):
    """A kit, device or size that the generators cannot draw."""


def check_kit(kit):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: camref draws only for {KIT}")
    return kit


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({path})")
    return path


def magicrc():
    path = pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise KitError(f"missing Magic start-up file {path}")
    return path


def to_nm(value_um, name):
    """Microns to whole nanometres on the grid, refusing off-grid values."""
    if value_um is None:
        raise KitError(f"{name} is missing")
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise KitError(f"{name} must be a number, not {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise KitError(f"{name} = {value_um} um is off the {GRID} nm grid")
    return nm
