"""The primitive cells that camref builds and signs off, in build order."""

from .. import records
from .centroid_pair import CentroidPair
from .diode_stack import DiodeStack, TransmissionGate
from .gate_array import GateArray, centred_pattern
from .guard_ring import GuardedTransistor, GuardRing
from .inverter_row import InverterRow
from .mim_capacitor import MimCapacitor
from .mirror import Mirror
from .resistor_array import ResistorArray
from .startup import StartupCell
from .transistor import UnitTransistor
from .ring import RingCell
from .library import FAMILIES, make, primitive, write

# per-finger W and L in um: the long diode and mirror sizes, and a minimum-length switch
_TRANSISTORS = [
    UnitTransistor("nfet", 1, 4),
    UnitTransistor("nfet", 4, 8),
    UnitTransistor("nfet", 2, 0.15, 4),
    UnitTransistor("pfet", 1, 4),
    UnitTransistor("pfet", 4, 8),
    UnitTransistor("pfet", 3.75, 8, 2),
]

_SIZES = records.load()
_CORE = _SIZES["reference"]["core"]
_MIRROR = _SIZES["reference"]["mirror"]

# the reference's pfet mirror at 4 fingers a device, once 1:1 and once with the core mirror
# and both outputs on one gate; an nfet 1:2 at the core size covers the P+ ring and end outputs
_MIRRORS = [
    Mirror(_MIRROR.kind, _MIRROR.width, _MIRROR.length, "ABBA"),
    Mirror(_MIRROR.kind, _MIRROR.width, _MIRROR.length, "ABCDDCBA"),
    Mirror(_CORE.kind, _CORE.width, _CORE.length, "BABBAB"),
]

# the top and cascode rows of the reference's self-cascoded mirror, whose four branches have
# two units of two fingers each, and an nfet row at the diode size
_ARRAYS = [
    GateArray(_MIRROR.kind, _MIRROR.width, _MIRROR.length, "ABCDDCBA"),
    GateArray(records.CASCODE.kind, records.CASCODE.width, records.CASCODE.length, "ABCDDCBA",
              "separate"),
    GateArray("nfet", 1, 4, "ABBA"),
]

# the bias tree's bottom row on vss and its top row, the input A and the eight outputs on one
# gate, A in the middle of each row
_TREE = _SIZES["bias_tree"]
_TREE_DEVICES = 9
_ARRAYS += [
    GateArray(_TREE["bottom"].kind, _TREE["bottom"].width, _TREE["bottom"].length,
              centred_pattern(_TREE_DEVICES, _TREE["bottom"].fingers)),
    GateArray(_TREE["top"].kind, _TREE["top"].width, _TREE["top"].length,
              centred_pattern(_TREE_DEVICES, _TREE["top"].fingers), "separate"),
]

# the core pair at K = 8, a 1:1 pfet pair at the mirror size, and a 2 x 4 nfet pair
_PAIRS = [
    CentroidPair(_CORE.kind, _CORE.width, _CORE.length, ("BBB", "BAB", "BBB")),
    CentroidPair(_MIRROR.kind, _MIRROR.width, _MIRROR.length, ("AB", "BA")),
    CentroidPair("nfet", 1, 4, ("ABBA", "BAAB")),
]

# the fine string, its 3-bit study configuration and the reference resistor
_STRIP = _SIZES["reference"]["strip_length"]
_FINE_SWITCH = _SIZES["fine"]["switch"]
_SWITCH = UnitTransistor(_FINE_SWITCH.kind, _FINE_SWITCH.width, _FINE_SWITCH.length,
                         _FINE_SWITCH.fingers)
_RESISTORS = [
    ResistorArray(_STRIP, _SIZES["fine"]["bits"], _SWITCH),
    ResistorArray(_STRIP, 3, _SWITCH),
    ResistorArray(_STRIP, 1, None, strips=_SIZES["reference"]["strips"]),
]

# the coarse stack, the medium bank, and one coarse diode with its gate on its own
_STACKS = [
    DiodeStack("series", [_SIZES["coarse"]["diode"]] * _SIZES["coarse"]["diodes"]),
    DiodeStack("parallel", _SIZES["medium"]["parallel"], _SIZES["medium"]["cs"], label="medium"),
    DiodeStack("series", [_SIZES["coarse"]["diode"]]),
]

# complements of every code bit, of the 3-bit study configuration's, and one inverter
_CODE_BITS = _SIZES["coarse"]["diodes"] + len(_SIZES["medium"]["parallel"])
_INVERTERS = [
    InverterRow(_CODE_BITS + _SIZES["fine"]["bits"], records.INVERTER_N, records.INVERTER_P),
    InverterRow(_CODE_BITS + 3, records.INVERTER_N, records.INVERTER_P),
    InverterRow(1, records.INVERTER_N, records.INVERTER_P),
]

# the reference's own start-up branch, a smaller one, and one with twice the capacitor and a
# wider kick
_STARTUPS = [
    StartupCell(records.CAPACITOR, records.KICK, records.SENSE),
    StartupCell(records.Group(2.0, 2.0), records.Group(0.42, 0.5), records.Group(1.0, 4.0)),
    StartupCell(records.Group(4.0, 4.0, 2), records.Group(1.0, 1.0), records.Group(1.0, 8.0)),
]

# the kit's smallest and largest plate
_CAPACITORS = [MimCapacitor(2, 2), MimCapacitor(30, 30)]

CELLS = (_TRANSISTORS + [GuardedTransistor(transistor) for transistor in _TRANSISTORS]
         + _MIRRORS + _ARRAYS + _PAIRS + _RESISTORS + _STACKS + _INVERTERS + _STARTUPS
         + _CAPACITORS)

# the oscillator's device groups, each in its ring, and its C_P, where the catalogue lacks them
_OSCILLATOR = []
for _role, _entry in _SIZES.get("oscillator", {}).items():
    if _role == "capacitor":
        _OSCILLATOR.append(MimCapacitor(_entry["width"], _entry["length"]))
    else:
        _OSCILLATOR.append(GuardedTransistor(UnitTransistor(_entry.kind, _entry.width,
                                                            _entry.length, _entry.fingers)))
_KNOWN = {cell.name for cell in CELLS}
for _cell in _OSCILLATOR:
    if _cell.name not in _KNOWN:
        CELLS.append(_cell)
        _KNOWN.add(_cell.name)

TEMPLATES = {
    UnitTransistor: "unit_transistor.spice.j2",
    GuardedTransistor: "guard_ring.spice.j2",
    Mirror: "mirror.spice.j2",
    GateArray: "gate_array.spice.j2",
    CentroidPair: "centroid_pair.spice.j2",
    ResistorArray: "resistor_array.spice.j2",
    DiodeStack: "diode_stack.spice.j2",
    InverterRow: "inverter_row.spice.j2",
    StartupCell: "startup.spice.j2",
    MimCapacitor: "mim_capacitor.spice.j2",
    RingCell: "ring.spice.j2",
}


def template(cell):
    return TEMPLATES[type(cell)]


def by_name(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"no primitive cell named {name!r}")


__all__ = ["CELLS", "CentroidPair", "DiodeStack", "GateArray", "GuardRing", "GuardedTransistor",
           "InverterRow", "MimCapacitor", "Mirror", "ResistorArray", "StartupCell", "TransmissionGate",
           "UnitTransistor", "by_name", "template"]
__all__ += ["FAMILIES", "RingCell", "make", "primitive", "write"]
