"""The datasheet of camref, written from a whole `signoff run`.

    python -m camref.datasheet --run tests/cases/datasheet --out doc
    python -m camref.datasheet copy --from build/signoff/camref --commit SHA --to tests/cases/datasheet
"""

import argparse
import csv
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from .bench import DRIFT_TEMPERATURES, HELD_TARGET, LINE_SUPPLIES, LOAD_CHECK, LOAD_SHIFT, LOAD_STEP
from .report import table
from .search import HEADROOM, HOLD, SUPPLY, TARGETS

RUN_FILE = "run.toml"
CONFIG = "signoff/camref.toml"
CELL = "camref"
FIGURES = "datasheet"
COMMAND = "python -m camref.datasheet"
COPY_COMMAND = "python -m camref.datasheet copy"
TYPICAL = ("tt", 27)

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout": "the netlist extracted from the layout, with wiring capacitance only",
            "schematic": "the schematic netlist"}
# table.md rounds its figures to five digits
ROUNDING = 1e-4

CALIBRATION_LINE = re.compile(r"^target (\d+\.\d+) V: coarse (\d+) medium (\d+) fine (\d+), "
                              r"vref (\S+) V,")
WINDOW_LINE = re.compile(r"^window coarse (\d+): floor (>?\S+) V, top (>?\S+) V$")
DRIFT_LINE = re.compile(r"^vref at (\S+) C: (\S+) V$")
SUPPLY_LINE = re.compile(r"^vref at (\S+) V: (\S+) V$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
LOAD_FIGURES = ("output_resistance_mohm", "load_for_1mv_pa")

PINS = {
    "vdd": ("supply", "1.8 V supply"),
    "vss": ("supply", "ground and substrate"),
    "gen_vss": ("return", "generator return carrying I_BIAS, tied to vss by the user"),
    "vref": ("output", "programmable reference, high impedance, for a gate load or a small "
             "capacitor only (see startup)"),
    "iout": ("output", "1:1 copy of I_REF, sourced from vdd, held at 0.6 V by the benches; "
                       "its compliance (0 to 1.2 V by design) is not simulated"),
    "coarse": ("input", "coarse thermometer code, a set bit inserts a diode"),
    "medium": ("input", "medium thermometer code, a set bit disconnects a parallel diode"),
    "fine": ("input", "fine binary code, a set bit inserts its resistor"),
}


class DatasheetError(ValueError):
    pass


# reading the run

def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: cannot read {what} {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} {text!r} is not finite")
    return value


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read it ({error})") from None
    if not text.strip():
        raise DatasheetError(f"{path}: the file is empty")
    return text


def read_run(folder):
    """The run's commit, signoff version and verdict, with its corners, temperatures, ports and
    rows, as the copy step wrote them."""
    path = Path(folder) / RUN_FILE
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; `{COPY_COMMAND}` writes it beside a copy "
                             "of the run")
    try:
        run = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    needed = {"corner": ("name", "process", "res", "vdd", "temp"),
              "row": ("name", "title", "unit", "points", "stretch")}
    for key in ("commit", "signoff", "verdict", "netlist"):
        if not isinstance(run.get(key), str) or not run[key]:
            raise DatasheetError(f"{path}: {key} must be a text")
    for key in ("ports", "temperatures", *needed):
        if not isinstance(run.get(key), list) or not run[key]:
            raise DatasheetError(f"{path}: {key} must be a list that is not empty")
    for key, fields in needed.items():
        for entry in run[key]:
            if not isinstance(entry, dict) or any(field not in entry for field in fields):
                raise DatasheetError(f"{path}: a {key} entry lacks one of {', '.join(fields)}")
    if run["netlist"] not in NETLISTS:
        raise DatasheetError(f"{path}: netlist {run['netlist']!r} is neither "
                             f"{' nor '.join(NETLISTS)}")
    return run


def read_table(folder):
    """The rows of signoff's spec/table.md, each a {column: text}."""
    path = Path(folder) / "spec" / "table.md"
    lines = [line.strip() for line in text_of(path).splitlines() if line.strip()]

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3 or cells(lines[0], 1) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        found = cells(line, number)
        if len(found) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(found)} cells, not "
                                 f"{len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, found)))
    return rows


def read_values(folder):
    """({row: {where: [values]}}, the netlist kind) from signoff's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    lines = text_of(path).splitlines()
    reader = csv.reader(lines)
    if next(reader) != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values, netlists = {}, set()
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS) or not all(fields[:3]):
            raise DatasheetError(f"{path}:{line}: cannot read the line {lines[line - 1]!r}")
        row, where, value, _, netlist = fields
        values.setdefault(row, {}).setdefault(where, []).append(
            number(value, f"{path}:{line}", "the value"))
        netlists.add(netlist)
    if len(netlists) != 1:
        raise DatasheetError(f"{path}: the figures come from {len(netlists)} kinds of netlist, "
                             "not one")
    return values, netlists.pop()


def log_path(folder, bench, point):
    return Path(folder) / "spec" / bench / point / "command.log"


def read_calibration(folder, temperature):
    """([(target, (coarse, medium, fine), vref)], {coarse: (floor, top)}) at tt and
    `temperature`, from the calibration bench's own lines."""
    path = log_path(folder, "calibration", f"tt_temp_{temperature:g}")
    picked, windows = {}, {}
    for line in text_of(path).splitlines():
        if match := CALIBRATION_LINE.match(line):
            target = round(number(match.group(1), path, "the target"), 2)
            if target in picked:
                raise DatasheetError(f"{path}: target {target:.2f} V appears twice")
            code = tuple(int(match.group(index)) for index in (2, 3, 4))
            picked[target] = code, number(match.group(5), path, "vref")
        elif match := WINDOW_LINE.match(line):
            windows[int(match.group(1))] = match.group(2), match.group(3)
    if sorted(picked) != list(TARGETS):
        raise DatasheetError(f"{path}: {len(picked)} target lines, not the {len(TARGETS)} targets "
                             f"from {TARGETS[0]:.2f} to {TARGETS[-1]:.2f} V")
    if not windows:
        raise DatasheetError(f"{path}: no window line")
    return [(target, *picked[target]) for target in TARGETS], windows


def read_drift(folder, corner):
    """{temperature: vref} from the drift bench's own lines."""
    path = log_path(folder, "drift", corner)
    found = {}
    for line in text_of(path).splitlines():
        if match := DRIFT_LINE.match(line):
            found[number(match.group(1), path, "the temperature")] = number(
                match.group(2), path, "vref")
    if sorted(found) != sorted(DRIFT_TEMPERATURES):
        raise DatasheetError(f"{path}: vref at {', '.join(f'{t:g}' for t in sorted(found)) or 'no'}"
                             f" C, not at {', '.join(map(str, DRIFT_TEMPERATURES))} C")
    return found


def read_line(folder, corner):
    """({supply: vref}, {figure: value}) from the line bench's own lines.

    The bench printed vref at 1.6 and 2.0 V alone before it read the five supplies and the
    output resistance, and both printouts are read.
    """
    path = log_path(folder, "line", corner)
    supplies, figures = {}, {}
    for line in text_of(path).splitlines():
        if match := SUPPLY_LINE.match(line):
            supply = number(match.group(1), path, "the supply")
            if supply in supplies:
                raise DatasheetError(f"{path}: vref at {supply:g} V appears twice")
            supplies[supply] = number(match.group(2), path, "vref")
        elif (match := FIGURE_LINE.match(line)) and match.group(1) in LOAD_FIGURES:
            figures[match.group(1)] = number(match.group(2), path, match.group(1))
    low, high = LINE_SUPPLIES[0], LINE_SUPPLIES[-1]
    if len(supplies) < 2 or min(supplies, default=0) != low or max(supplies, default=0) != high:
        raise DatasheetError(f"{path}: vref at {', '.join(f'{s:g}' for s in sorted(supplies)) or 'no'}"
                             f" V, not from {low:g} to {high:g} V")
    if figures and set(figures) != set(LOAD_FIGURES):
        raise DatasheetError(f"{path}: {', '.join(sorted(figures))} without "
                             f"{', '.join(sorted(set(LOAD_FIGURES) - set(figures)))}")
    return supplies, figures


# figures of the rows

def point_of(where, run):
    """(corner, temperature) of one of signoff's where texts, or None for a figure that no
    corner bears on."""
    corners = {corner["name"]: corner for corner in run["corner"]}
    head, _, rest = where.partition(" ")
    head = head.rstrip(",")
    if head not in corners:
        return None
    match = re.match(r"temp=(\S+)$", rest)
    return head, float(match.group(1)) if match else float(corners[head]["temp"])


def spread(found, typical_where):
    """(least, typical, greatest) over every value; typical is the median of the values at
    `typical_where`, or of every value where there is one point alone."""
    every = [value for values in found.values() for value in values]
    if typical_where is None and len(found) == 1:
        typical_where = next(iter(found))
    typical = statistics.median(found[typical_where]) if typical_where in found else None
    return min(every), typical, max(every)


def row_figures(table_rows, values, run, folder):
    """Each table row with its (least, typical, greatest) over the run's points, or None for a
    row that the run did not measure."""
    titles = {row["title"]: row for row in run["row"]}
    path = Path(folder) / "spec" / "values.csv"
    result = []
    for entry in table_rows:
        row = titles.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"{Path(folder) / 'spec' / 'table.md'}: row {entry['Row']!r} is "
                                 f"not in the configuration of {run['commit']}")
        found = values.get(row["name"], {})
        if not found:
            if entry["Status"].startswith("not measured"):
                result.append((row, entry, None))
                continue
            raise DatasheetError(f"{path}: no value of row {row['name']}, which table.md gives "
                                 f"as {entry['Status']!r}")
        if len(found) != row["points"]:
            raise DatasheetError(f"{path}: row {row['name']} has {len(found)} points, not "
                                 f"{row['points']}")
        typical_where = next((where for where in found
                              if point_of(where, run) == TYPICAL), None)
        least, typical, greatest = spread(found, typical_where)
        if typical is None and all((point_of(where, run) or ("",))[0] == TYPICAL[0]
                                   for where in found):
            # a row held at tt away from 27 C (model_error_unfitted) takes the median of all
            typical = statistics.median(value for values in found.values() for value in values)
        if typical is None:
            raise DatasheetError(f"{path}: row {row['name']} has no value at "
                                 f"{TYPICAL[0]} and {TYPICAL[1]} C")
        for column, value in (("Least", least), ("Greatest", greatest)):
            given = number(entry[column], Path(folder) / "spec" / "table.md",
                           f"the {column.lower()} of row {row['name']}")
            if not math.isclose(value, given, rel_tol=ROUNDING, abs_tol=ROUNDING * abs(given)):
                raise DatasheetError(f"{path}: the {column.lower()} of row {row['name']} is "
                                     f"{value:.6g}, but table.md gives {given:g}")
        result.append((row, entry, (least, typical, greatest)))
    return result


def shown(value):
    return "" if value is None else f"{value:.5g}"


# the document

def pin_rows(ports):
    """Pins in the port order, a bus written once as name[high:low]."""
    rows, buses = [], {}
    for port in ports:
        match = re.match(r"^(\w+)\[(\d+)\]$", port)
        name = match.group(1) if match else port
        if name not in PINS:
            raise DatasheetError(f"{RUN_FILE}: port {port} has no entry in the datasheet's pins")
        if match:
            if name in buses:
                buses[name].append(int(match.group(2)))
                continue
            buses[name] = [int(match.group(2))]
        rows.append(name)
    table_rows = []
    for name in rows:
        label = (f"{name}[{max(buses[name])}:{min(buses[name])}]" if name in buses else name)
        direction, function = PINS[name]
        table_rows.append([label, direction, function])
    return table_rows


def startup_limit(rows):
    """The startup row's limit with its unit, as the run's table gives it."""
    for row, entry, _ in rows:
        if row["name"] == "startup":
            return f"{entry['Limit']} {row['unit']}"
    raise DatasheetError("the run's table has no startup row, whose limit the operating "
                         "conditions name")


def run_name(run):
    return f"the signoff run on commit {run['commit']}"


def document(run, rows, calibration, line, netlist, values):
    commit = run["commit"]
    corners = run["corner"]
    temperatures = run["temperatures"]
    points = len(corners) * len(temperatures)
    picked, windows = calibration[TYPICAL[1]]
    bias = next((figures for row, _, figures in rows if row["name"] == "bias_current"), None)
    code_bits = sum(bool(re.match(r"^\w+\[\d+\]$", port)) for port in run["ports"])
    out = [f".. Generated by {COMMAND} (make views) from {run_name(run)}; edit",
           "   camref/datasheet.py and run it again rather than this file.", "",
           "camref", "======", "",
           "camref is a nanoamp current reference and a programmable voltage generator on SKY130 "
           "1.8 V devices, laid out as one block. A self-biased beta multiplier in weak inversion "
           "sets the current I_REF, and two 1:1 mirror outputs copy it. Output A biases the "
           "generator as I_BIAS and output B leaves the block on iout. The generator carries "
           "I_BIAS from vref to gen_vss through a medium bank of switchable parallel diodes, a "
           "stack of coarse diodes and a binary fine string of resistors, so that "
           f"vref = V_M + V_C + V_F is set by a {code_bits}-bit code.", "",
           "The code is found by a search at each operating point, as the background calibration "
           "of the chip would find it, and the row coverage below gives how close it comes to "
           f"each 10 mV target from {TARGETS[0]:g} to {TARGETS[-1]:g} V. vref has no buffer.",
           "",
           f"Every figure here comes from {run_name(run)} (signoff {run['signoff']}, verdict "
           f"{run['verdict']}), simulated on {NETLISTS[netlist]}.", "",
           "Pins", "----", ""]
    out += [f"The pins follow the port order of the block's subcircuit in the configuration of "
            f"commit {commit}.", ""]
    out += table(["Pin", "Direction", "Function"], pin_rows(run["ports"]))
    out += ["The code pins take 1.8 V CMOS levels, and the block makes the complements it needs "
            "itself.", "",
            "Operating conditions", "--------------------", ""]
    supplies = sorted({float(corner["vdd"]) for corner in corners})
    out += [f"The block is specified at VDD {' and '.join(f'{s:g}' for s in supplies)} V and at "
            f"{', '.join(f'{t:g}' for t in temperatures[:-1])} and {temperatures[-1]:g} C, at "
            f"each of the {len(corners)} corners below, which makes {points} corner points. The "
            "resistor and capacitor corners are paired with the transistor corner that pushes "
            f"the same rows further. The benches hold gen_vss at 0 V and iout at {HOLD:g} V "
            "through sources, so the supply current includes output B, and vref carries no load "
            "except where a row says so. The startup row holds with vref unloaded. A capacitor C "
            "on vref is charged by I_BIAS alone through the output resistance R_out, so it "
            "lengthens the start-up by about C vref / I_BIAS plus a few R_out C, and the startup "
            f"row, {startup_limit(rows)}, holds only for a small C.", ""]
    out += table(["Corner", "Transistors", "Resistors and capacitors"],
                 [[corner["name"], corner["process"], corner.get("res", "nominal")]
                  for corner in corners])
    out += ["Specification", "-------------", "",
            f"Each row of the specification is given with its least, typical and greatest value "
            f"over the points at which it is simulated, from {run_name(run)}. The binding rows "
            f"hold at all {points} points. Typical is the median of the row's values at tt and "
            "27 C, as signoff recorded them (it records a value repeated at one point once). "
            "The stretch rows are simulated at each corner at 27 C and gate nothing. The two "
            "mismatch rows are one statistic of 40 samples at tt.", ""]
    spec_rows = []
    for row, entry, figures in rows:
        least, typical, greatest = figures or (None, None, None)
        label = row["name"] if row["title"] == row["name"] else f"{row['name']}: {row['title']}"
        spec_rows.append([label, shown(least), shown(typical),
                          shown(greatest), row["unit"], entry["Limit"], entry["Status"]])
    out += table(["Row", "Min", "Typ", "Max", "Unit", "Limit", "Status"], spec_rows,
                 [40, 9, 9, 9, 7, 12, 14])
    out += output_resistance(run, line)
    out += code_table(run, picked, windows, bias)
    out += figure_text(run, line)
    out += model_text(run, rows, values)
    return "\n".join(out).rstrip("\n") + "\n"


def output_resistance(run, line):
    out = ["Output resistance", "-----------------", "",
           "vref is the top of the generator's matrix, so a DC load drawn from it takes current "
           "from I_BIAS and lowers vref by the load times the matrix's resistance, most of it in "
           f"the fine string. The line bench draws {LOAD_STEP * 1e12:g} pA from vref at "
           f"{SUPPLY:g} V at the code for {HELD_TARGET:g} V and divides the fall of vref by it. "
           "It then extends that resistance linearly to the load that lowers vref by "
           f"{LOAD_SHIFT * 1e3:g} mV, and checks that load with an operating point of its own, "
           f"which must fall by {LOAD_SHIFT * 1e3:g} mV within {LOAD_CHECK:.0%}.", ""]
    figures = {corner: found for corner, (_, found) in line.items()}
    if not any(figures.values()):
        return out + [f"The line bench of {run_name(run)} predates these figures and printed "
                      "none of them.", ""]
    missing = [corner for corner, found in figures.items() if not found]
    if missing:
        raise DatasheetError(f"the line bench printed {', '.join(LOAD_FIGURES)} at some corners "
                             f"but not at {', '.join(missing)}")
    if TYPICAL[0] not in figures:
        raise DatasheetError(f"the line bench has no point at {TYPICAL[0]}")
    rows = []
    for name, label, unit in (("output_resistance_mohm", "Output resistance", "MOhm"),
                              ("load_for_1mv_pa", f"DC load for a {LOAD_SHIFT * 1e3:g} mV fall",
                               "pA")):
        values = [found[name] for found in figures.values()]
        rows.append([label, shown(min(values)), shown(figures[TYPICAL[0]][name]),
                     shown(max(values)), unit])
    out += [f"Over the {len(figures)} corners at 27 C, from {run_name(run)} (typical at tt):", ""]
    out += table(["Figure", "Min", "Typ", "Max", "Unit"], rows)
    return out


def code_table(run, picked, windows, bias):
    out = ["Code table", "----------", "",
           f"The code that the search picks for each target at tt and 27 C, from {run_name(run)}. "
           "A chip finds its own codes by calibration, so these show where the targets lie and "
           "are not to be programmed as they stand."]
    if bias:
        out[-1] += (f" I_BIAS is {bias[1]:.4g} nA there (the typical of the row "
                    "bias_current).")
    out += [""]
    rows = [[f"{target:.2f}", coarse, medium, fine, f"{vref:.5f}",
             f"{(vref - target) * 1e3:+.2f}"]
            for target, (coarse, medium, fine), vref in picked]
    out += table(["Target (V)", "Coarse", "Medium", "Fine", "vref (V)", "Error (mV)"], rows)
    out += ["Each coarse level serves the range from its floor (medium and fine at zero) to its "
            f"top (both at full scale), here at tt and 27 C in the same run. Above {HEADROOM:g} V "
            "output A leaves saturation, so a top beyond it is not read, and a level whose floor "
            "lies beyond it serves no target.", ""]
    out += table(["Coarse", "Floor (V)", "Top (V)"],
                 [[coarse, floor, top] for coarse, (floor, top) in sorted(windows.items())])
    return out


def figure_text(run, line):
    low, high = LINE_SUPPLIES[0], LINE_SUPPLIES[-1]
    two = all(len(supplies) == 2 for supplies, _ in line.values())
    temperatures = [f"{t:g}" for t in run["temperatures"]]
    return ["Figures", "-------", "",
            f".. figure:: {FIGURES}/vref_target.svg", "",
            f"   vref less its target at the picked code, at tt and "
            f"{', '.join(temperatures[:-1])} and {temperatures[-1]} C, from {run_name(run)}. "
            "The search runs again at each temperature.", "",
            f".. figure:: {FIGURES}/vref_temperature.svg", "",
            f"   vref at the code for {HELD_TARGET:g} V, held from {min(DRIFT_TEMPERATURES)} to "
            f"{max(DRIFT_TEMPERATURES)} C at each corner (the drift bench), from "
            f"{run_name(run)}.", "",
            f".. figure:: {FIGURES}/vref_supply.svg", "",
            f"   The change of vref from its value at {low:g} V as the supply rises to {high:g} V, "
            f"at the code for {HELD_TARGET:g} V with the set code bits on the supply, at each "
            f"corner at 27 C (the line bench), from {run_name(run)}"
            + (f", whose line bench read {low:g} and {high:g} V only." if two else "."), ""]


MODEL_ROWS = (("model_error", "yes"), ("model_error_unfitted", "no"))


def model_text(run, rows, values):
    measured = {row["name"]: (entry, figures) for row, entry, figures in rows}
    model = [name for name, _ in MODEL_ROWS if name in measured]
    out = ["Behavioural model", "-----------------", ""]
    if model and all(measured[name][1] is None for name in model):
        return out + ["The Verilog-A model of the block is not in this run, so its rows stand "
                      "as not measured above. This section is kept for it and gets no figure "
                      "until the model's bench has run.", ""]
    out += ["The Verilog-A model (veriloga/camref.va, compiled by OpenVAF) stands in for the "
            "block in a system simulation. It has the block's ports, reads each code pin as a "
            "logic level at vdd / 2, and gives vref from a quadratic in the fine code for each "
            "coarse and medium window, behind the block's output resistance. It is fitted to the "
            "extracted block at tt only, at -20, 27 and 85 C, and does not follow the process "
            "or resistor corners: at any other corner it still gives the tt values.", "",
            "The model bench runs the model and the extracted block side by side at every code "
            f"of the code table, and the distance between their vrefs at each temperature is "
            f"given below, from {run_name(run)}. Typical is the median over the codes.", ""]
    table_rows, missing = [], []
    for name, fitted in MODEL_ROWS:
        entry, figures = measured.get(name, (None, None))
        if figures is None:
            missing.append(name)
            continue
        by_temperature = {}
        for where, found in values[name].items():
            point = point_of(where, run)
            if point is None or point[0] != TYPICAL[0]:
                raise DatasheetError(f"row {name} has a value at {where!r}, not at "
                                     f"{TYPICAL[0]}")
            by_temperature.setdefault(point[1], []).extend(found)
        for temperature, found in by_temperature.items():
            table_rows.append((temperature, [f"{temperature:g}", fitted, shown(min(found)),
                                             shown(statistics.median(found)), shown(max(found)),
                                             entry["Limit"]]))
    out += table(["Temperature (C)", "Fitted", "Min (mV)", "Typ (mV)", "Max (mV)", "Limit (mV)"],
                 [cells for _, cells in sorted(table_rows)])
    if missing:
        out += [f"The row {' and '.join(missing)} is not measured in this run.", ""]
    speed = values.get("model_speed", {})
    at_typical = [value for where, found in speed.items() if point_of(where, run) == TYPICAL
                  for value in found]
    if at_typical:
        out += [f"At tt and 27 C the model solves an operating point "
                f"{statistics.median(at_typical):.3g} times as fast as the extracted block "
                "(row model_speed), both timed over the operating points alone.", ""]
    return out


# drawing

def new_figure():
    try:
        import matplotlib
        from matplotlib.figure import Figure
    except ImportError:
        raise DatasheetError("matplotlib is not installed; install the package's datasheet "
                             "extra (pip install '.[datasheet]')") from None
    # fixed ids and no date, so that two runs write the same bytes
    matplotlib.rcParams.update({"svg.hashsalt": "camref", "svg.fonttype": "none",
                                "font.family": "DejaVu Sans", "font.size": 9,
                                "axes.grid": True, "grid.alpha": 0.3})
    return Figure(figsize=(6.4, 3.8), layout="constrained")


def save(figure, path, run):
    figure.savefig(path, format="svg", metadata={"Date": None})
    text = path.read_text()
    head, _, rest = text.partition("\n")
    path.write_text(f"{head}\n<!-- Generated by {COMMAND} from {run_name(run)} -->\n{rest}")


def draw(run, calibration, drift, line, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commit = run["commit"]

    figure = new_figure()
    axes = figure.add_subplot()
    for temperature, (picked, _) in sorted(calibration.items()):
        targets = [target for target, _, _ in picked]
        errors = [(vref - target) * 1e3 for target, _, vref in picked]
        axes.plot(targets, errors, marker=".", linewidth=0.8, label=f"{temperature:g} C")
    axes.set(xlabel="target (V)", ylabel="vref - target (mV)",
             title=f"vref at the picked code, tt, run on {commit}")
    axes.legend(loc="upper right")
    save(figure, folder / "vref_target.svg", run)

    figure = new_figure()
    axes = figure.add_subplot()
    for corner, found in drift.items():
        temperatures = sorted(found)
        axes.plot(temperatures, [found[t] for t in temperatures], marker="o", markersize=4,
                  label=corner)
    axes.set(xlabel="temperature (C)", ylabel="vref (V)",
             title=f"vref at the code for {HELD_TARGET:g} V, run on {commit}")
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5))
    save(figure, folder / "vref_temperature.svg", run)

    figure = new_figure()
    axes = figure.add_subplot()
    for corner, (found, _) in line.items():
        supplies = sorted(found)
        axes.plot(supplies, [(found[s] - found[supplies[0]]) * 1e3 for s in supplies],
                  marker="o", markersize=4, label=corner)
    axes.set(xlabel="VDD (V)", ylabel=f"vref - vref at {LINE_SUPPLIES[0]:g} V (mV)",
             title=f"vref at the code for {HELD_TARGET:g} V, 27 C, run on {commit}")
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5))
    save(figure, folder / "vref_supply.svg", run)


def build(run_folder, out):
    run = read_run(run_folder)
    table_rows = read_table(run_folder)
    values, netlist = read_values(run_folder)
    if netlist != run["netlist"]:
        raise DatasheetError(f"{Path(run_folder) / 'spec' / 'values.csv'}: figures from the "
                             f"{netlist} netlist, but {RUN_FILE} names {run['netlist']}")
    rows = row_figures(table_rows, values, run, run_folder)
    calibration = {temperature: read_calibration(run_folder, temperature)
                   for temperature in run["temperatures"]}
    if TYPICAL[1] not in calibration:
        raise DatasheetError(f"{Path(run_folder) / RUN_FILE}: no {TYPICAL[1]} C among the "
                             "temperatures")
    corner_names = [corner["name"] for corner in run["corner"]]
    drift = {corner: read_drift(run_folder, corner) for corner in corner_names}
    line = {corner: read_line(run_folder, corner) for corner in corner_names}
    text = document(run, rows, calibration, line, netlist, values)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    draw(run, calibration, drift, line, out / FIGURES)
    (out / "datasheet.rst").write_text(text)


# the copy of a run

def git_show(commit, path):
    try:
        result = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True,
                                text=True)
    except OSError as error:
        raise DatasheetError(f"git: {error}") from None
    if result.returncode != 0:
        message = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise DatasheetError(f"git show {commit}:{path}: {message}")
    return result.stdout


def configuration(commit):
    """The signoff configuration of camref at `commit`, its included files merged in."""
    def load(path):
        try:
            return tomllib.loads(git_show(commit, path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} at {commit}: {error}") from None

    config = load(CONFIG)
    merged = {}
    for name in [config.get("include")] if isinstance(config.get("include"), str) \
            else config.get("include", []):
        for key, value in load(name).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def expected_points(row, corners, benches):
    """How many points signoff records a row at."""
    bench = row["figure"].split(".")[0]
    if bench not in benches:
        return 1
    count = len(row.get("corners") or corners)
    if "samples" in row:
        return count
    for value in row.get("at", {}).values():
        count *= len(value) if isinstance(value, list) else 1
    return count


def run_text(config, commit, report):
    corners = config.get("corner", [])
    benches = {bench["name"] for bench in config.get("bench", [])}
    ports = next((cell["ports"].split() for cell in config.get("cell", [])
                  if cell.get("name") == CELL), None)
    if not corners or not ports:
        raise DatasheetError(f"{CONFIG} at {commit}: no corners, or no ports of the cell {CELL}")
    # the temperatures of the rows that hold at every corner
    temperatures = sorted({temperature for row in config.get("spec", []) if "corners" not in row
                           for temperature in row.get("at", {}).get("temp", [])})
    lines = [f"# Generated by `{COPY_COMMAND}` (make datasheet-inputs) from a whole signoff run "
             f"on commit {commit}; do not edit.",
             "# The run that the datasheet is written from, and the configuration it ran.",
             f"commit = {json.dumps(commit)}",
             f"signoff = {json.dumps(str(report['version']))}",
             f"verdict = {json.dumps(str(report['verdict']))}",
             f"netlist = {json.dumps(report['netlist'])}",
             f"temperatures = {json.dumps(temperatures)}",
             f"ports = {json.dumps(ports)}", ""]
    for corner in corners:
        lines += ["[[corner]]", f"name = {json.dumps(corner['name'])}",
                  f"process = {json.dumps(corner['process'])}",
                  f"res = {json.dumps(corner.get('res', 'nominal'))}",
                  f"vdd = {corner['vdd']}", f"temp = {corner['temp']}", ""]
    for row in config.get("spec", []):
        lines += ["[[row]]", f"name = {json.dumps(row['name'])}",
                  f"title = {json.dumps(row.get('about', row['name']))}",
                  f"unit = {json.dumps(row.get('unit', ''))}",
                  f"points = {expected_points(row, corners, benches)}",
                  f"stretch = {json.dumps(bool(row.get('stretch', False)))}", ""]
    return "\n".join(lines)


def copy(source, commit, destination):
    """Copy what the datasheet reads from a whole run, and write RUN_FILE beside it."""
    source, destination = Path(source), Path(destination)
    try:
        report = json.loads(text_of(source / "report.json"))
        report["version"], report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{source / 'report.json'}: no version or verdict ({error})") from None
    found = subprocess.run(["git", "rev-parse", "--verify", "--quiet", "--short=7",
                            f"{commit}^{{commit}}"], capture_output=True, text=True)
    if found.returncode != 0:
        raise DatasheetError(f"git: no commit {commit} in this repository")
    config = configuration(commit)
    _, report["netlist"] = read_values(source)
    text = run_text(config, found.stdout.strip(), report)
    written = tomllib.loads(text)
    corners = [corner["name"] for corner in written["corner"]]
    temperatures = written["temperatures"]
    files = [Path("spec") / "table.md", Path("spec") / "values.csv"]
    files += [log_path("", "calibration", f"tt_temp_{t:g}") for t in temperatures]
    files += [log_path("", bench, corner) for bench in ("drift", "line") for corner in corners]
    for name in files:
        if not (source / name).is_file():
            raise DatasheetError(f"{source / name}: no such file")
    if destination.exists():
        if any(destination.iterdir()) and not (destination / RUN_FILE).is_file():
            raise DatasheetError(f"{destination}: a folder that holds no earlier copy; "
                                 "give an empty or new folder")
        shutil.rmtree(destination)
    for name in files:
        (destination / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, destination / name)
    (destination / RUN_FILE).write_text(text)
    return files


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["copy"]:
            parser = argparse.ArgumentParser(prog=COPY_COMMAND,
                                             description="Copy what the datasheet reads from a "
                                             "whole signoff run.")
            parser.add_argument("--from", dest="source", required=True,
                                help="signoff's folder of the run, as build/signoff/camref")
            parser.add_argument("--commit", required=True, help="the commit that the run judged")
            parser.add_argument("--to", dest="destination", required=True)
            arguments = parser.parse_args(argv[1:])
            files = copy(arguments.source, arguments.commit, arguments.destination)
            print(f"copied {len(files)} files and {RUN_FILE} to {arguments.destination}")
            return 0
        parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
        parser.add_argument("--run", required=True,
                            help="a copy of a whole run, laid out as build/signoff/camref")
        parser.add_argument("--out", required=True, help="gets datasheet.rst and its figures")
        arguments = parser.parse_args(argv)
        build(arguments.run, arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(arguments.out) / 'datasheet.rst'} and its figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
