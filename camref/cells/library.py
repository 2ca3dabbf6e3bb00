"""Any primitive at any legal size, from Python or the command line (python -m camref.cells)."""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from .. import records
from ..kit import KIT, KitError
from ..layout.magic import MagicError, draw_cell
from ..layout.tcl import cell_tcl
from ..model_bins import check_netlist
from ..netlist import render
from .centroid_pair import CentroidPair
from .drawing import KINDS
from .diode_stack import DiodeStack
from .gate_array import SOURCES, GateArray
from .guard_ring import GuardedTransistor
from .inverter_row import InverterRow
from .mim_capacitor import MimCapacitor
from .mirror import Mirror
from .resistor_array import ResistorArray
from .ring import RingCell
from .startup import StartupCell
from .transistor import UnitTransistor

FAMILIES = ("unit", "ring", "mirror", "array", "pair", "res_array", "diode_series",
            "inverter_row", "startup", "mim")


def primitive(family, **sizes):
    """The cell of `family` (a name prefix, as unit or mirror) at the sizes given by keyword.

    The keywords are the command line's flags with - written _, and a size left out takes
    the project's own value where it has one.
    """
    if family not in FAMILIES:
        raise KitError(f"unknown primitive {family!r}; choose one of {', '.join(FAMILIES)}")
    sizes = {key: value for key, value in sizes.items() if value is not None}
    try:
        return _BUILDERS[family](**sizes)
    except TypeError as error:
        raise KitError(f"{family}: {_argument_error(error)}") from None


def write(cell, out):
    """Write CELL.spice, CELL.tcl and CELL.gds into `out`, and return the cell's name.

    Every transistor size of the netlist is first checked against the kit's model bins at
    the five corners, so that nothing is drawn that ngspice cannot simulate.
    """
    # imported here, because the package imports this module
    from . import template

    out = Path(out)
    netlist = render(template(cell), **cell.netlist_context())
    check_netlist(netlist, getattr(cell, "kit", KIT))
    layout = cell.layout()
    script = cell_tcl(layout)

    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{cell.name}_", dir=out) as folder:
        _, made = draw_cell(cell.name, script, layout, Path(folder) / "run")
        shutil.move(made, out / made.name)
    (out / f"{cell.name}.spice").write_text(netlist)
    (out / f"{cell.name}.tcl").write_text(script)
    return cell.name


def make(family, out, **sizes):
    """primitive() and write() in one call, as the command line does."""
    return write(primitive(family, **sizes), out)


# families

def _unit(kind, width, length, fingers=1, ring=False):
    transistor = UnitTransistor(kind, width, length, fingers)
    return GuardedTransistor(transistor) if ring else transistor


def _ring(kind, width, length):
    return RingCell(kind, width, length)


def _row(build, kind, width, length, pattern, fingers=None, **extra):
    row = build(kind, width, length, pattern, **extra)
    _check_fingers(row, fingers, f"pattern {pattern}")
    return row


def _mirror(kind, width, length, pattern, fingers=None):
    return _row(Mirror, kind, width, length, pattern, fingers)


def _array(kind, width, length, pattern, fingers=None, sources="common"):
    if sources not in SOURCES:
        raise KitError(f"sources must be common or separate, not {sources!r}")
    return _row(GateArray, kind, width, length, pattern, fingers, sources=sources)


def _pair(kind, width, length, pattern, fingers=None):
    if not isinstance(pattern, str):
        raise KitError(f"pair pattern must be rows of A and B with / between them, not {pattern!r}")
    pair = CentroidPair(kind, width, length, tuple(pattern.split("/")))
    _check_fingers(pair, fingers, f"pattern {pattern}")
    return pair


def _check_fingers(cell, fingers, source):
    """A row or pair takes its fingers from its pattern; a given count must agree."""
    if fingers is not None and fingers != cell.fingers:
        raise KitError(f"fingers {fingers} disagrees with {source}, which gives device A "
                       f"{cell.fingers} fingers; leave fingers out or give {cell.fingers}")


def _res_array(length=None, bits=None, count=1, width=0.35, switch_width=None,
               switch_length=None, switch_fingers=None, no_switch=False):
    project = records.load()
    length = project["reference"]["strip_length"] if length is None else length
    bits = project["fine"]["bits"] if bits is None else bits
    if no_switch:
        if any(value is not None for value in (switch_width, switch_length, switch_fingers)):
            raise KitError("no_switch leaves no switch to size; drop the switch sizes or no_switch")
        switch = None
    else:
        fine = project["fine"]["switch"]
        switch = _group("switch", fine.width if switch_width is None else switch_width,
                        fine.length if switch_length is None else switch_length,
                        fine.fingers if switch_fingers is None else switch_fingers)
    return ResistorArray(length, bits, switch, strips=count, strip_width=width)


def _diode_series(width=None, length=None, fingers=None, count=None):
    project = records.load()["coarse"]
    diode = project["diode"]
    size = _group("diode", diode.width if width is None else width,
                  diode.length if length is None else length,
                  diode.fingers if fingers is None else fingers)
    count = project["diodes"] if count is None else count
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise KitError(f"count must be a whole number of diodes, one at least, not {count!r}")
    return DiodeStack("series", [size] * count)


def _group(role, width, length, fingers, kind="nfet"):
    try:
        return records.Group(width, length, fingers, kind)
    except KitError as error:
        raise KitError(f"{role}: {error}") from None


def _devices(defaults, **sizes):
    """One records.Group a role, from role_width, role_length and role_fingers."""
    groups = {}
    for role, default in defaults.items():
        groups[role] = _group(role, sizes.pop(f"{role}_width", default.width),
                              sizes.pop(f"{role}_length", default.length),
                              sizes.pop(f"{role}_fingers", default.fingers), default.kind)
    if sizes:
        raise TypeError(f"got an unexpected keyword argument '{sorted(sizes)[0]}'")
    return groups


def _inverter_row(count=None, **sizes):
    if count is None:
        project = records.load()
        count = (project["coarse"]["diodes"] + len(project["medium"]["parallel"])
                 + project["fine"]["bits"])
    devices = _devices({"nfet": records.INVERTER_N, "pfet": records.INVERTER_P}, **sizes)
    return InverterRow(count, devices["nfet"], devices["pfet"])


def _startup(**sizes):
    devices = _devices({"capacitor": records.CAPACITOR, "kick": records.KICK,
                        "sense": records.SENSE}, **sizes)
    return StartupCell(devices["capacitor"], devices["kick"], devices["sense"])


def _mim(width, length):
    return MimCapacitor(width, length)


_BUILDERS = {
    "unit": _unit,
    "ring": _ring,
    "mirror": _mirror,
    "array": _array,
    "pair": _pair,
    "res_array": _res_array,
    "diode_series": _diode_series,
    "inverter_row": _inverter_row,
    "startup": _startup,
    "mim": _mim,
}


def _argument_error(error):
    """A builder's TypeError as the argument that it names."""
    text = str(error)
    if "unexpected keyword argument" in text:
        name = text.rsplit(" ", 1)[-1].strip("'")
        return f"takes no {name}"
    if "missing" in text:
        names = text.split(":", 1)[-1].strip().replace("'", "")
        return f"needs {names}"
    return text


# command line

def number(text):
    """A size as typed: 2 stays a whole number, as it would from Python, and 2.5 a float."""
    try:
        return int(text)
    except ValueError:
        return float(text)


class _Parser(argparse.ArgumentParser):
    """Reports a bad flag in one line, without the usage text."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _device_flags(parser, role, default):
    parser.add_argument(f"--{role}-width", type=number, metavar="UM",
                        help=f"{role} width a finger (default {default.width:g})")
    parser.add_argument(f"--{role}-length", type=number, metavar="UM",
                        help=f"{role} length (default {default.length:g})")
    parser.add_argument(f"--{role}-fingers", type=int, metavar="N",
                        help=f"{role} fingers (default {default.fingers})")


def parser():
    top = _Parser(prog="python -m camref.cells",
                  description="Write one primitive cell (netlist, Magic Tcl and GDS) at any size.")
    families = top.add_subparsers(dest="family", required=True, metavar="KIND",
                                  parser_class=_Parser)

    def family(name, text):
        sub = families.add_parser(name, help=text, description=text)
        sub.add_argument("--out", type=Path, required=True, help="folder for CELL.spice, .tcl and .gds")
        return sub

    def transistor(sub, fingers_help):
        sub.add_argument("--kind", required=True, choices=KINDS)
        sub.add_argument("--width", type=number, required=True, metavar="UM", help="width a finger")
        sub.add_argument("--length", type=number, required=True, metavar="UM")
        sub.add_argument("--fingers", type=int, metavar="N", help=fingers_help)

    sub = family("unit", "unit transistor, or with --ring inside its guard ring")
    transistor(sub, "fingers of the device (default 1)")
    sub.add_argument("--ring", action="store_true", help="draw the transistor in its guard ring")

    sub = family("ring", "a guard ring alone: P+ for nfet, N+ in an nwell for pfet")
    sub.add_argument("--kind", required=True, choices=KINDS)
    sub.add_argument("--width", type=number, required=True, metavar="UM", help="box that the ring clears")
    sub.add_argument("--length", type=number, required=True, metavar="UM")

    pattern_fingers = "fingers of device A, which the pattern sets (checked when given)"
    sub = family("mirror", "interdigitated mirror, A the diode-connected input")
    transistor(sub, pattern_fingers)
    sub.add_argument("--pattern", required=True, help="units of two fingers, such as ABBA")

    sub = family("array", "common-gate array with a drain a device")
    transistor(sub, pattern_fingers)
    sub.add_argument("--pattern", required=True, help="units of two fingers, such as ABCDDCBA")
    sub.add_argument("--sources", choices=SOURCES, help="one common source (default) or one a device")

    sub = family("pair", "common-centroid pair A and B in a ring of dummies")
    transistor(sub, pattern_fingers)
    sub.add_argument("--pattern", required=True, help="rows of one-finger units, top first, such as AB/BA")

    project = records.load()
    sub = family("res_array", "binary-weighted res_xhigh_po_0p35 string with a bypass nfet a bit")
    sub.add_argument("--length", type=number, metavar="UM",
                     help=f"strip length (default {project['reference']['strip_length']:g})")
    sub.add_argument("--width", type=number, metavar="UM", help="strip width (0.35 only)")
    sub.add_argument("--bits", type=int, metavar="N", help=f"segments (default {project['fine']['bits']})")
    sub.add_argument("--count", type=int, metavar="N", help="strips in the lowest segment (default 1)")
    _device_flags(sub, "switch", project["fine"]["switch"])
    sub.add_argument("--no-switch", action="store_true", help="a plain resistor of one bit")

    diode = project["coarse"]["diode"]
    sub = family("diode_series", "nfet diodes in series, each shorted by its transmission gate")
    sub.add_argument("--width", type=number, metavar="UM", help=f"width a finger (default {diode.width:g})")
    sub.add_argument("--length", type=number, metavar="UM", help=f"(default {diode.length:g})")
    sub.add_argument("--fingers", type=int, metavar="N", help=f"fingers a diode (default {diode.fingers})")
    sub.add_argument("--count", type=int, metavar="N", help=f"diodes (default {project['coarse']['diodes']})")

    sub = family("inverter_row", "a row of inverters, nfets in a P+ ring, pfets in an N+ ring")
    sub.add_argument("--count", type=int, metavar="N", help="inverters (default 16)")
    _device_flags(sub, "nfet", records.INVERTER_N)
    _device_flags(sub, "pfet", records.INVERTER_P)

    sub = family("startup", "the start-up branch: capacitor, kick and sense nfets in one P+ ring")
    for role, default in (("capacitor", records.CAPACITOR), ("kick", records.KICK),
                          ("sense", records.SENSE)):
        _device_flags(sub, role, default)

    sub = family("mim", "MIM capacitor sky130_fd_pr__cap_mim_m3_1, metal3 bottom and metal4 top plate")
    sub.add_argument("--width", type=number, required=True, metavar="UM", help="capm plate along x")
    sub.add_argument("--length", type=number, required=True, metavar="UM", help="capm plate along y")
    return top


def parse(argv):
    """The family, the output folder and the sizes of a command line."""
    arguments = vars(parser().parse_args(argv))
    family = arguments.pop("family")
    out = arguments.pop("out")
    for flag in ("ring", "no_switch"):
        if arguments.get(flag) is False:
            arguments.pop(flag)
    return family, out, arguments


def main(argv=None):
    family, out, arguments = parse(argv)
    prog = f"python -m camref.cells {family}"
    try:
        name = make(family, out, **arguments)
    except KitError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    except (MagicError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print(name)
    return 0
