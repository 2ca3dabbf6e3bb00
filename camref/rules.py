#!/usr/bin/env python3
"""Guard-ring rule: every nfet and poly resistor body in a closed P+ ring, every pfet in a closed N+
ring in its own nwell.

We read each GDS with KLayout, flatten its one top cell and find the transistors and resistor bodies
from the layers that Magic writes for sky130A. A device is guarded when its diffusion (or resistor
body) lies in the opening of a tap polygon with a hole, so a ring with a gap never counts. The
script needs nothing but the klayout module and is run by path, so camref need not be installed in
that Python.
"""

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# GDS layer and datatype as Magic writes them for sky130A
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "capm": (89, 44),
}

# a GDSII stream opens with a 6-byte HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


def read_top(path):
    """The layout and its only top cell, or Unreadable."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise Unreadable(f"{path}: empty file")
    # KLayout also reads OASIS, CIF, DXF and Magic files, so anything but GDS is refused first
    if head != GDS_HEADER:
        raise Unreadable(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unreadable(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def openings(rings):
    """One region per hole of every ring polygon."""
    found = []
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            found.append((polygon, db.Region(db.Polygon(list(polygon.each_point_hole(hole))))))
    return found


def innermost(rings, indices):
    return min(indices, key=lambda index: rings[index][1].area())


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def check(path):
    """Return the violations and the pass line of one GDS."""
    layout, top = read_top(path)
    dbu = layout.dbu
    shapes = {name: flat(layout, top, name) for name in LAYERS}
    nwell = shapes["nwell"]

    # resistor poly is a poly shape under the resistor marker and wholly inside its implant
    bodies = shapes["poly_resistor"]
    resistors = shapes["poly"].interacting(bodies).inside(shapes["rpm"] + shapes["urpm"])
    gates = (shapes["poly"] - resistors - bodies) & shapes["diff"]

    # device types from implant and well
    nfet_gates = gates.inside(shapes["nsdm"]).outside(nwell)
    pfet_gates = gates.inside(shapes["psdm"]).inside(nwell)
    strays = gates - nfet_gates - pfet_gates

    diffusions = shapes["diff"]
    nfets = diffusions.interacting(nfet_gates)
    pfets = diffusions.interacting(pfet_gates)

    # closed rings of each tap type
    # A P+ ring is cut wherever it enters an nwell, so a ring that crosses a well is open.
    p_rings = openings(((shapes["tap"] & shapes["psdm"]) - shapes["nsdm"] - nwell).merged())
    n_rings = openings(((shapes["tap"] & shapes["nsdm"]) - shapes["psdm"]).merged())

    name = top.name
    violations = []
    for gate in strays.each():
        violations.append(f"{name}: gate at {place(gate.bbox(), dbu)} is neither an nfet "
                          f"(n+ outside nwell) nor a pfet (p+ in nwell)")

    # nfets and poly resistor bodies in P+ rings
    p_groups = {}
    for kind, devices in (("nfet", nfets), ("poly resistor body", bodies)):
        p_groups[kind] = set()
        for device in devices.each():
            device_region = db.Region(device)
            holes = [index for index, (_, hole) in enumerate(p_rings)
                     if not device_region.inside(hole).is_empty()]
            if holes:
                p_groups[kind].add(innermost(p_rings, holes))
            else:
                violations.append(f"{name}: {kind} at {place(device.bbox(), dbu)} is not inside a "
                                  f"closed P+ ring")

    n_groups = set()
    for device in pfets.each():
        device_region = db.Region(device)
        own_well = nwell.interacting(pfet_gates.interacting(device_region))
        holes = [index for index, (_, hole) in enumerate(n_rings)
                 if not device_region.inside(hole).is_empty()]
        in_well = [index for index in holes
                   if not db.Region(n_rings[index][0]).inside(own_well).is_empty()]
        if in_well:
            n_groups.add(innermost(n_rings, in_well))
        elif holes:
            violations.append(f"{name}: pfet at {place(device.bbox(), dbu)} has its closed N+ "
                              f"ring outside its own nwell")
        else:
            violations.append(f"{name}: pfet at {place(device.bbox(), dbu)} is not inside a "
                              f"closed N+ ring")

    # a MIM capacitor needs no ring, but counts as something found
    capacitors = shapes["capm"]
    if nfets.is_empty() and pfets.is_empty() and strays.is_empty() and bodies.is_empty() \
            and capacitors.is_empty():
        violations.append(f"{name}: no nfet, pfet, poly resistor or MIM capacitor found, "
                          f"nothing to check")
        return violations, ""

    counts = []
    for kind, plural, devices, groups, ring in (
            ("nfet", "nfet", nfets, p_groups["nfet"], "P+"),
            ("pfet", "pfet", pfets, n_groups, "N+"),
            ("poly resistor body", "poly resistor bodies", bodies, p_groups["poly resistor body"], "P+")):
        if not devices.is_empty():
            count = devices.count()
            counts.append(f"{count} {kind if count == 1 else plural} in {len(groups)} {ring} "
                          f"{'ring' if len(groups) == 1 else 'rings'}")
    if not capacitors.is_empty():
        count = capacitors.count()
        counts.append(f"{count} MIM {'capacitor' if count == 1 else 'capacitors'}")
    if len(counts) > 1:
        counts[-2:] = [f"{counts[-2]} and {counts[-1]}"]
    return violations, f"{name}: pass, {', '.join(counts)}"


def report(name, paths, check):
    """Print each layout's violations or summary; 1 when any layout fails or is unreadable."""
    failed = 0
    for path in paths:
        try:
            violations, summary = check(path)
        except Unreadable as error:
            print(f"{name}: {error}")
            failed += 1
            continue
        for line in violations:
            print(line)
        if violations:
            failed += 1
        else:
            print(summary)
    if failed:
        print(f"{name}: {failed} of {len(paths)} layouts failed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every nfet, pfet and poly resistor body "
                                                 "lies in a closed guard ring of its tap type.")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    if db is None:
        print("rules: the klayout Python module is missing", file=sys.stderr)
        return 2

    return report("rules", args.gds, check)


if __name__ == "__main__":
    sys.exit(main())
