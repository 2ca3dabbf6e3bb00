"""The primitive cells that camref builds and signs off, in build order."""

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

CELLS = _TRANSISTORS + [GuardedTransistor(transistor) for transistor in _TRANSISTORS]

TEMPLATES = {
    UnitTransistor: "unit_transistor.spice.j2",
    GuardedTransistor: "guard_ring.spice.j2",
}


def template(cell):
    return TEMPLATES[type(cell)]


def by_name(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"no primitive cell named {name!r}")


__all__ = ["CELLS", "GuardRing", "GuardedTransistor", "UnitTransistor", "by_name", "template"]
