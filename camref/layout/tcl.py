"""Magic Tcl for a cell drawn in camref.geometry."""

from ..kit import GRID

# Magic's internal unit on sky130A once the kit's magicrc has run (scalegrid 1 2)
INTERNAL_NM = 5


def magic_box(rect):
    for value in (rect.x0, rect.y0, rect.x1, rect.y1):
        if value % GRID:
            raise ValueError(f"{rect} is off the {GRID} nm grid")
    return " ".join(str(value // INTERNAL_NM) for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def cell_tcl(layout):
    """The script that paints one cell, labels its ports and writes NAME.mag and NAME.gds here."""
    lines = [
        f"# {layout.name}, written by camref.layout.tcl",
        "units internal",
        "snap internal",
        f"load {layout.name} -force",
        "select top cell",
        "erase *",
    ]

    lines.append("")
    lines.append("# paint")
    for layer, rect in layout.shapes:
        lines.append(f"box values {magic_box(rect)}")
        lines.append(f"paint {layer}")

    lines.append("")
    lines.append("# ports")
    for index, label in enumerate(layout.labels, start=1):
        lines.append(f"box values {magic_box(label.rect)}")
        lines.append(f"label {label.name} FreeSans 0 0 0 0 center {label.layer}")
        lines.append(f"port make {index}")
        lines.append("port class inout")
        lines.append("port use signal")

    lines.append("")
    lines.append("# write")
    lines.append("select top cell")
    lines.append('puts "camref-bbox [box values]"')
    lines.append("property LEFclass BLOCK")
    lines.append(f"save {layout.name}")
    lines.append(f"gds write {layout.name}")
    return "\n".join(lines) + "\n"
