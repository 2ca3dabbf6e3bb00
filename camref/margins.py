"""The section Margins after extraction of doc/calibration.rst, from a whole `signoff run`.

    python -m camref.margins                 read build/signoff/camref and print
    python -m camref.margins --write         also write the section
"""

import argparse
import fnmatch
import sys
import tomllib
from pathlib import Path

from . import report
from .block_report import ReportError, read_values

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "calibration.rst"
LIMITS = ROOT / "signoff" / "camref.limits.toml"
PENDING = ROOT / "signoff" / "pending"
COMMAND = "python -m camref.margins --write"
RUN = "signoff run signoff/camref.toml"
HEADING = "Margins after extraction"


def binding_rows(limits):
    """The specification's binding rows (every row that is no stretch row)."""
    rows = [row for row in limits.get("spec", []) if not row.get("stretch")]
    if not rows:
        raise ReportError("the specification has no binding row")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ReportError(f"binding row {row.get('name')} has no limit")
    return rows


def window(row):
    """The row's window: from min to max, or from zero to a one-sided limit."""
    return row.get("max", 0) - row.get("min", 0) if "max" in row else abs(row["min"])


def room(row, value):
    """Distance from `value` to the row's nearer limit, negative outside the row."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, found):
    """(value, where) of the figure nearest a limit, the first where on a tie."""
    pairs = [(value, where) for where, values in found.items() for value in values]
    if not pairs:
        raise ReportError(f"row {row['name']} has no figure")
    return min(pairs, key=lambda pair: room(row, pair[0]))


def pending_rows(text, name="camref"):
    """{key: reason} of the pending list's spec rows, keys as written (with any *)."""
    rows = {}
    for line in text.splitlines():
        if line.startswith(f"{name}:spec:"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def margins(limits, values, pending=None):
    """One line a binding row: name, unit, limits, worst figure, where, room, share of window.

    A row that the run gave no figure for is left out when the pending list names it, and
    returned in the second list with its reason; otherwise it fails.
    """
    lines, unmeasured = [], []
    for row in binding_rows(limits):
        if row["name"] not in values:
            reason = next((reason for key, reason in (pending or {}).items()
                           if fnmatch.fnmatchcase(f"camref:spec:{row['name']}", key)), None)
            if reason is None:
                raise ReportError(f"the run gave no figure for row {row['name']}")
            unmeasured.append((row["name"], reason))
            continue
        value, where = worst(row, values[row["name"]])
        distance = room(row, value)
        lines.append({"name": row["name"], "unit": row.get("unit", ""), "min": row.get("min"),
                      "max": row.get("max"), "value": value, "where": where, "room": distance,
                      "share": distance / window(row)})
    if not lines:
        raise ReportError("the run gave no figure for any binding row")
    return lines, unmeasured


def points(values, rows):
    """Corner points of the run (corner and temperature), from the given rows' figures."""
    return len({where for row in rows for where in values.get(row["name"], {})
                if " temp=" in where})


def limit_text(line):
    if line["min"] is not None and line["max"] is not None:
        return f"{line['min']:g} to {line['max']:g}"
    return f"at most {line['max']:g}" if line["max"] is not None else f"at least {line['min']:g}"


def section(lines, commit, count, unmeasured=()):
    """The document section, from its heading on."""
    rows = [[line["name"], line["unit"], limit_text(line), f"{line['value']:.4g}", line["where"],
             f"{line['room']:.4g}", f"{line['share'] * 100:.1f}"] for line in lines]
    least = min(lines, key=lambda line: line["share"])
    out = [HEADING, "-" * len(HEADING), "",
           "Each binding row's worst figure on the netlist that Magic extracts from camref's "
           f"layout, at the {count} corner points (the mismatch rows at tt and 27 C), and its "
           "room to the nearer limit as a share of the row's window: from min to max, or from "
           "zero to a one-sided limit. The worst figure is the one with the least room. The "
           f"figures come from one ``{RUN}`` on commit {commit}, read back by ``{COMMAND}``.", ""]
    out += report.table(["Row", "Unit", "Limit", "Worst", "Where", "Room", "Room (% of window)"],
                        rows)
    if least["share"] < 0:
        out += [f"Row {least['name']} is missed: {least['value']:.4g} {least['unit']} at "
                f"{least['where']}."]
    else:
        out += [f"Every binding row with a figure is met. The least room is {least['name']}'s, "
                f"{least['share'] * 100:.1f}% of its window."]
    for name, reason in unmeasured:
        out += ["", f"Row {name} has no figure in this run and stands on the pending list: "
                f"{reason}."]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", default="build/signoff/camref",
                        help="signoff's output folder of a whole run")
    parser.add_argument("--commit", default=None,
                        help="the commit that the run judged, named in the section")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--write", action="store_true",
                        help=f"write the section {HEADING!r} of doc/calibration.rst")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.limits.is_file():
            raise ReportError(f"no specification at {arguments.limits}")
        try:
            limits = tomllib.loads(arguments.limits.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"cannot read {arguments.limits}: {error}") from None
        pending = pending_rows(PENDING.read_text()) if PENDING.is_file() else {}
        values = read_values(arguments.report)
        lines, unmeasured = margins(limits, values, pending)
        if arguments.write and not arguments.commit:
            raise ReportError("--write needs --commit, the commit that the run judged")
        text = section(lines, arguments.commit or "(not named)",
                       points(values, binding_rows(limits)), unmeasured)
    except ReportError as error:
        print(f"margins failed: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.write:
        DOCUMENT.write_text(report.with_section(DOCUMENT.read_text(), HEADING, text))
        print(f"wrote {DOCUMENT}")
    return 1 if any(line["room"] < 0 for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
