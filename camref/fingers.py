#!/usr/bin/env python3
"""Finger sizes: every drawn gate has the W and L of a finger of its type in the schematic."""

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from itertools import takewhile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import LAYERS, Unreadable, flat, place, read_top, report  # noqa: E402

try:
    import klayout.db as db
except ImportError:
    db = None

MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
KINDS = ("nfet", "pfet")


# schematic
def statements(text):
    """Numbered lines with continuations joined, comments and blank lines left out."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def nanometres(value):
    """A size in um as a whole number of nm, or None."""
    try:
        size = Decimal(value) * 1000
    except InvalidOperation:
        return None
    if not size.is_finite() or size <= 0 or size != size.to_integral_value():
        return None
    return size.normalize()


def um(size):
    return format((size / 1000).normalize(), "f")


def fingers(path, cell):
    """(kind, W, L) in nm of every transistor finger in the subcircuit of the cell, with those
    of the subcircuits that it places from the same file."""
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    data = path.read_bytes()
    if not data.strip():
        raise Unreadable(f"{path}: empty netlist")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise Unreadable(f"{path}: not a text netlist") from None
    if "\0" in text:
        raise Unreadable(f"{path}: not a text netlist")

    # every subcircuit of the file, then the cell's devices with those of the cells it places
    bodies = {}
    current = None
    for number, line in statements(text):
        # a = between spaces would otherwise split a parameter into three tokens
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            if current is not None:
                raise Unreadable(f"{path}:{number}: .subckt inside subcircuit {current}")
            current = tokens[1].lower()
            if current in bodies:
                raise Unreadable(f"{path}:{number}: subcircuit {tokens[1]} is defined twice")
            bodies[current] = []
            continue
        if keyword == ".ends":
            current = None
            continue
        if current is not None and not keyword.startswith("."):
            bodies[current].append((number, line, tokens))
    if cell.lower() not in bodies:
        raise Unreadable(f"{path}: no subcircuit {cell}")
    if current is not None:
        raise Unreadable(f"{path}: subcircuit {current} has no .ends")
    return _expand(path, bodies, cell.lower(), [])


def _expand(path, bodies, name, above):
    if name in above:
        raise Unreadable(f"{path}: subcircuit {name} places itself")
    found = []
    for number, line, tokens in bodies[name]:
        names = list(takewhile(lambda token: "=" not in token, tokens))
        model = names[-1].lower() if len(names) > 1 else ""
        if model in bodies and tokens[0][0].lower() == "x":
            found += _expand(path, bodies, model, above + [name])
            continue
        if model not in MODELS:
            if any(known in line.lower() for known in MODELS):
                raise Unreadable(f"{path}:{number}: no transistor model after the nodes of '{line}'")
            continue
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        for multiplier in ("m", "nf"):
            if parameters.get(multiplier, "1") not in ("1", "1.0"):
                raise Unreadable(f"{path}:{number}: {multiplier}={parameters[multiplier]} on "
                                 f"'{line}', but every finger must be an instance of its own")
        width = nanometres(parameters.get("w", ""))
        length = nanometres(parameters.get("l", ""))
        if width is None or length is None:
            raise Unreadable(f"{path}:{number}: no W and L in whole nm on '{line}'")
        found.append((MODELS[model], width, length))
    return found


# layout
def gates_of(shapes):
    """The gate regions of each type, the strays of neither type and the gate poly."""
    marker = shapes["poly_resistor"]
    resistors = shapes["poly"].interacting(marker).inside(shapes["rpm"] + shapes["urpm"])
    poly = shapes["poly"] - resistors - marker
    gates = (poly & shapes["diff"]).merged()
    nwell = shapes["nwell"]
    typed = {
        "nfet": gates.inside(shapes["nsdm"]).outside(nwell),
        "pfet": gates.inside(shapes["psdm"]).inside(nwell),
    }
    strays = gates - typed["nfet"] - typed["pfet"]
    return typed, strays, poly


def measure(gate, overhang, scale):
    """W and L in nm of a rectangular gate, or None when the poly direction is unclear."""
    box = gate.bbox()
    sides = {
        "vertical": [db.Box(box.left, box.top, box.right, box.top + 1),
                     db.Box(box.left, box.bottom - 1, box.right, box.bottom)],
        "horizontal": [db.Box(box.left - 1, box.bottom, box.left, box.top),
                       db.Box(box.right, box.bottom, box.right + 1, box.top)],
    }
    runs = {way for way, strips in sides.items()
            if any(not (overhang & db.Region(strip)).is_empty() for strip in strips)}
    if runs == {"vertical"}:
        return box.height() * scale, box.width() * scale
    if runs == {"horizontal"}:
        return box.width() * scale, box.height() * scale
    return None


def check(path, netlists):
    """Return the violations and the pass line of one GDS."""
    layout, top = read_top(path)
    name = top.name
    scale = Decimal(str(layout.dbu)) * 1000
    shapes = {layer: flat(layout, top, layer) for layer in LAYERS}
    typed, strays, poly = gates_of(shapes)
    overhang = poly - shapes["diff"]

    schematic = fingers(netlists / f"{name}.spice", name)
    sizes = {kind: {(width, length) for each, width, length in schematic if each == kind}
             for kind in KINDS}
    counts = {kind: sum(1 for each, _, _ in schematic if each == kind) for kind in KINDS}
    drawn = {kind: typed[kind].count() for kind in KINDS}

    violations = []
    for gate in strays.each():
        violations.append(f"{name}: gate at {place(gate.bbox(), layout.dbu)} is neither an nfet "
                          f"(n+ outside nwell) nor a pfet (p+ in nwell)")

    total = sum(drawn.values()) + strays.count()
    if total and not schematic:
        violations.append(f"{name}: {total} drawn gates, but the subcircuit has no nfet or pfet")
        return violations, ""

    # a layout with nothing to measure passes only as a poly resistor or MIM capacitor cell
    if not total and not schematic:
        bodies = shapes["poly_resistor"].count()
        capacitors = shapes["capm"].count()
        if not bodies and not capacitors:
            violations.append(f"{name}: no gate, poly resistor or MIM capacitor found, "
                              f"nothing to check")
            return violations, ""
        found = f"{bodies} poly resistor bodies" if bodies else f"{capacitors} MIM capacitor{'s' if capacitors > 1 else ''}"
        return violations, (f"{name}: pass, no nfet or pfet in layout or schematic "
                            f"({found})")

    for kind in KINDS:
        known = ", ".join(f"{um(width)}/{um(length)}" for width, length in sorted(sizes[kind]))
        for gate in typed[kind].each():
            where = place(gate.bbox(), layout.dbu)
            if not gate.is_box():
                violations.append(f"{name}: {kind} gate at {where} is not a rectangle")
                continue
            size = measure(gate, overhang, scale)
            if size is None:
                violations.append(f"{name}: {kind} gate at {where} has poly running past the "
                                  f"diffusion both ways or neither, so W and L are unknown")
            elif sizes[kind] and size not in sizes[kind]:
                width, length = size
                violations.append(f"{name}: {kind} gate at {where} is W/L = {um(width)}/"
                                  f"{um(length)} um, which no {kind} finger of the schematic "
                                  f"has ({known})")
        if drawn[kind] != counts[kind]:
            violations.append(f"{name}: {drawn[kind]} drawn {kind} gates, but the schematic has "
                              f"{counts[kind]} {kind} fingers")

    passed = " and ".join(f"{counts[kind]} {kind}" for kind in KINDS if counts[kind])
    plural = "finger" if len(schematic) == 1 else "fingers"
    return violations, f"{name}: pass, {passed} {plural} of the schematic's sizes"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every drawn gate has the W and L of "
                                                 "a finger of its type in the cell's schematic.")
    parser.add_argument("--netlists", type=Path, required=True,
                        help="folder of <cell>.spice schematic netlists")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    if db is None:
        print("fingers: the klayout Python module is missing", file=sys.stderr)
        return 2

    return report("fingers", args.gds, lambda path: check(path, args.netlists))


if __name__ == "__main__":
    sys.exit(main())
