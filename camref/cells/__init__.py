"""The primitive cells that camref builds and signs off, in build order."""

from .. import sizing
from .guard_ring import GuardedTransistor, GuardRing
from .resistor_array import ResistorArray
from .transistor import UnitTransistor

# per-finger W and L in um: the long diode and mirror sizes, and a minimum-length switch
_TRANSISTORS = [
    UnitTransistor("nfet", 1, 4),
    UnitTransistor("nfet", 4, 8),
    UnitTransistor("nfet", 2, 0.15, 4),
    UnitTransistor("pfet", 1, 4),
    UnitTransistor("pfet", 4, 8),
    UnitTransistor("pfet", 3.75, 8, 2),
]

# the fine string, its 3-bit study configuration and the reference resistor
_SIZES = sizing.load()
_STRIP = _SIZES["reference"]["strip_length"]
_FINE_SWITCH = _SIZES["fine"]["switch"]
_SWITCH = UnitTransistor(_FINE_SWITCH.kind, _FINE_SWITCH.width, _FINE_SWITCH.length,
                         _FINE_SWITCH.fingers)
_RESISTORS = [
    ResistorArray(_STRIP, _SIZES["fine"]["bits"], _SWITCH),
    ResistorArray(_STRIP, 3, _SWITCH),
    ResistorArray(_STRIP, 1, None, strips=_SIZES["reference"]["strips"]),
]

CELLS = _TRANSISTORS + [GuardedTransistor(transistor) for transistor in _TRANSISTORS] + _RESISTORS

TEMPLATES = {
    UnitTransistor: "unit_transistor.spice.j2",
    GuardedTransistor: "guard_ring.spice.j2",
    ResistorArray: "resistor_array.spice.j2",
}


def template(cell):
    return TEMPLATES[type(cell)]


def by_name(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"no primitive cell named {name!r}")


__all__ = ["CELLS", "GuardRing", "GuardedTransistor", "ResistorArray", "UnitTransistor", "by_name",
           "template"]
