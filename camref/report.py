"""reStructuredText pieces for the generated documents."""


def table(header, rows, widths=None):
    """A list-table, as lines, with a blank line after it."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def size_text(group):
    """W / L of one finger, with the finger count in front when there are several."""
    count = f"{group.fingers} x " if group.fingers > 1 else ""
    return f"{count}{group.width:g} / {group.length:g}"
