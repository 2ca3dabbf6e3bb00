"""Magic Tcl for a cell drawn in camref.geometry."""

from ..geometry import ORIENTATIONS
from ..kit import GRID

# Magic's internal unit on sky130A once the kit's magicrc has run (scalegrid 1 2)
INTERNAL_NM = 5


def magic_box(rect):
    for value in (rect.x0, rect.y0, rect.x1, rect.y1):
        if value % GRID:
            raise ValueError(f"{rect} is off the {GRID} nm grid")
    return " ".join(str(value // INTERNAL_NM) for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def magic_box_point(x, y):
    for value in (x, y):
        if value % GRID:
            raise ValueError(f"({x}, {y}) is off the {GRID} nm grid")
    return f"{x // INTERNAL_NM} {y // INTERNAL_NM} {x // INTERNAL_NM} {y // INTERNAL_NM}"


def cell_tcl(layout, library=None):
    """The script that paints one cell, labels its ports and writes NAME.mag and NAME.gds here.

    Placed cells are read from the folder `library`, where they must already be built.
    """
    lines = [
        f"# {layout.name}, written by camref.layout.tcl",
        "units internal",
        "snap internal",
    ]
    if layout.instances:
        if library is None:
            raise ValueError(f"{layout.name} places cells, so it needs the folder of built cells")
        lines.append(f"addpath {library}")
    lines += [
        f"load {layout.name} -force",
        "select top cell",
        "erase *",
    ]

    if layout.instances:
        lines.append("")
        lines.append("# placed cells")
    for instance in layout.instances:
        turn = ORIENTATIONS[instance.orientation][2]
        lines.append(f"box values {magic_box_point(instance.x, instance.y)}")
        lines.append(f"getcell {instance.cell.name} {turn + ' ' if turn else ''}child 0 0")
        lines.append(f"identify {instance.name}")
    if layout.instances:
        lines.append("select clear")

    lines.append("")
    lines.append("# paint")
    for layer, rect in layout.shapes:
        lines.append(f"box values {magic_box(rect)}")
        lines.append(f"paint {layer}")

    lines.append("")
    lines.append("# ports")
    for index, label in enumerate(layout.labels, start=1):
        lines.append(f"box values {magic_box(label.rect)}")
        lines.append(f"label {{{label.name}}} FreeSans 0 0 0 0 center {label.layer}")
        lines.append(f"port make {index}")
        lines.append("port class inout")
        lines.append("port use signal")

    if layout.probes:
        lines.append("")
        lines.append("# nets labelled for probes")
    for label in layout.probes:
        lines.append(f"box values {magic_box(label.rect)}")
        lines.append(f"label {{{label.name}}} FreeSans 0 0 0 0 center {label.layer}")

    lines.append("")
    lines.append("# write")
    lines.append("select top cell")
    lines.append('puts "camref-bbox [box values]"')
    lines.append("property LEFclass BLOCK")
    lines.append(f"save {layout.name}")
    lines.append(f"gds write {layout.name}")
    return "\n".join(lines) + "\n"
