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


def _is_heading(lines, index):
    """A section or document heading: a text line over a line of - or = as long as it."""
    if index + 1 >= len(lines) or not lines[index].strip():
        return False
    under = lines[index + 1]
    return len(under) == len(lines[index]) and len(set(under)) == 1 and under[0] in "-="


def section_of(document, heading):
    """The section under `heading`, from its heading to the next heading, or None."""
    lines = document.splitlines()
    for index, line in enumerate(lines):
        if line == heading and _is_heading(lines, index):
            end = next((later for later in range(index + 2, len(lines))
                        if _is_heading(lines, later)), len(lines))
            return "\n".join(lines[index:end]).rstrip("\n") + "\n"
    return None


def with_section(document, heading, text):
    """`document` with the section under `heading` replaced by `text`, or `text` appended."""
    found = section_of(document, heading)
    if found is None:
        return f"{document.rstrip()}\n\n{text.rstrip()}\n"
    before, _, after = document.partition(found)
    after = after.lstrip("\n")
    return f"{before}{text.rstrip()}\n" + (f"\n{after}" if after else "")
