"""The primitive cells that camref builds and signs off, in build order."""

from .. import sizing
from .diode_stack import DiodeStack, TransmissionGate
from .guard_ring import GuardedTransistor, GuardRing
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

_SIZES = sizing.load()

# the coarse stack, the medium bank, and one coarse diode with its gate on its own
_STACKS = [
    DiodeStack("series", [_SIZES["coarse"]["diode"]] * _SIZES["coarse"]["diodes"]),
    DiodeStack("parallel", _SIZES["medium"]["parallel"], _SIZES["medium"]["cs"]),
    DiodeStack("series", [_SIZES["coarse"]["diode"]]),
]

CELLS = _TRANSISTORS + [GuardedTransistor(transistor) for transistor in _TRANSISTORS] + _STACKS

TEMPLATES = {
    UnitTransistor: "unit_transistor.spice.j2",
    GuardedTransistor: "guard_ring.spice.j2",
    DiodeStack: "diode_stack.spice.j2",
}


def template(cell):
    return TEMPLATES[type(cell)]


def by_name(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"no primitive cell named {name!r}")


__all__ = ["CELLS", "DiodeStack", "GuardRing", "GuardedTransistor", "TransmissionGate", "UnitTransistor",
           "by_name", "template"]
