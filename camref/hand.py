"""The generator's hand figures against the calibration bench's.

    python -m camref.hand --report build/signoff/camref            compare and print
    python -m camref.hand --report build/signoff/camref --write    also write doc/hand.rst
"""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, sizing
from .kit import KitError
from .report import table
from .sizing import (CORE, COARSE_DIODES, HEADROOM, MEDIUM_BITS, POINTS, Point, SizingError,
                     core_drop, measure_kit, strip_line, windows, with_temperature)
from .weak_inversion import fit

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "hand.rst"
COMMAND = "python -m camref.hand --report build/signoff/camref --write"
RUN = "signoff run signoff/camref.toml"
BAND = 0.30

WINDOW = re.compile(r"^window coarse (\d+): floor (\S+) V, top (\S+) V$")
ABOVE = f">{HEADROOM:g}"  # a window end that the bench found, or drew on, above the headroom
STEPS = re.compile(r"^steps coarse (\d+): (.+) mV$")


class HandError(ValueError):
    pass


# hand figures

@dataclass
class Hand:
    """The hand model at one corner point (V and A)."""

    current: float
    lsb: float
    full: float
    floor_fine: float
    steps: dict             # {coarse level: [step 1 .. g]}, levels within headroom only
    windows: list           # [(floor, top)] for r = 0 .. m, capped at HEADROOM


def hand_point(sizes, fits, kit_figures, point):
    """Equations (3) to (13) at one point, with the coarse diodes' body term and the closed
    fine switches at the floor."""
    bits = sizes["fine"]["bits"]
    strips = sizes["reference"]["strips"]
    line = strip_line(kit_figures, *point)
    strip = with_temperature(line[0] + line[1] * sizes["reference"]["strip_length"], point[1])
    current = core_drop(fits[(*point, CORE)]) / (strips * strip)
    lsb = current * strip

    # all N_F switches are closed at fine code 0, each with its source near gen_vss
    r_on = kit_figures[("ron", *point, 0.0, sizes["fine"]["switch"])]
    floor_fine = bits * r_on * current

    cs, parallel, coarse = sizes["medium"]["cs"], sizes["medium"]["parallel"], sizes["coarse"]["diode"]
    state = Point(current, lsb, [(fits[(*point, group.device)], group.ratio)
                                 for group in [cs] + parallel],
                  (fits[(*point, coarse.device)], coarse.ratio), floor_fine)

    steps = {}
    for r in range(COARSE_DIODES + 1):
        levels = [state.output(r, floor_fine, j) for j in range(MEDIUM_BITS + 1)]
        if levels[-1] < HEADROOM:
            steps[r] = sizing.steps(levels)
    return Hand(current, lsb, (2 ** bits - 1) * lsb, floor_fine, steps, windows(state, bits))


def devices(sizes):
    groups = [sizes["coarse"]["diode"], sizes["medium"]["cs"], *sizes["medium"]["parallel"]]
    return sorted({CORE} | {group.device for group in groups},
                  key=lambda device: (device.length, device.width))


def hand_figures(sizes, folder, kit="sky130A", jobs=5):
    """{point: Hand} from fresh fits and kit figures in `folder`."""
    folder = Path(folder)
    fits = fit(devices(sizes), folder / "fit", kit, jobs)
    kit_figures = measure_kit(folder, [sizes["fine"]["switch"]], [0.0], kit, jobs)
    return {point: hand_point(sizes, fits, kit_figures, point) for point in POINTS}


# simulated figures

@dataclass
class Simulated:
    steps: dict             # {coarse level: [step 1 .. g]} (V)
    windows: dict           # {coarse level: (floor, top)} (V)
    coverage: float         # worst target error of the point (V)


def read_values(folder):
    """{row: {where: [values]}} of the medium_step and coverage rows in spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise HandError(f"no figures at {path}; run `{RUN}` first")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise HandError(f"{path} has no rows with row, where and value columns")
    values = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] not in ("medium_step", "coverage"):
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise HandError(f"{path}:{number}: cannot read the value {row['value']!r}") from None
        if not math.isfinite(value):
            raise HandError(f"{path}:{number}: value {row['value']!r} is not finite")
        if row.get("unit") != "mV":
            raise HandError(f"{path}:{number}: {row['row']} is in {row.get('unit')!r}, not mV")
        values.setdefault(row["row"], {}).setdefault(row["where"], []).append(value)
    for name in ("medium_step", "coverage"):
        if name not in values:
            raise HandError(f"{path} has no {name} row")
    return values


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise HandError(f"{where}: cannot read {text!r}") from None
    if not math.isfinite(value):
        raise HandError(f"{where}: {text!r} is not finite")
    return value


def read_log(path):
    """Windows and steps of each coarse level from one calibration log, in V."""
    if not path.is_file():
        raise HandError(f"no calibration log at {path}")
    found_windows, found_steps = {}, {}
    for line in path.read_text().splitlines():
        line = line.strip()
        where = f"{path}: {line!r}"
        if line.startswith("window "):
            match = WINDOW.match(line)
            if not match:
                raise HandError(f"{where} is not a window line")
            found_windows[int(match.group(1))] = tuple(
                math.inf if text == ABOVE else number(text, where)
                for text in match.group(2, 3))
        elif line.startswith("steps "):
            match = STEPS.match(line)
            if not match:
                raise HandError(f"{where} is not a steps line")
            values = [number(text, where) * 1e-3 for text in match.group(2).split()]
            if len(values) != MEDIUM_BITS:
                raise HandError(f"{where} gives {len(values)} steps, not {MEDIUM_BITS}")
            found_steps[int(match.group(1))] = values
    if sorted(found_windows) != list(range(COARSE_DIODES + 1)):
        raise HandError(f"{path} gives windows of coarse levels {sorted(found_windows)}, "
                        f"not 0 to {COARSE_DIODES}")
    if not found_steps:
        raise HandError(f"{path} gives no medium steps")
    return found_windows, found_steps


def read_report(folder):
    """{point: Simulated} from a signoff run of the calibration bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise HandError(f"no report folder at {folder}; run `{RUN}` first")
    values = read_values(folder)
    found = {}
    for corner, temperature in POINTS:
        where = f"{corner} temp={temperature}"
        steps = values["medium_step"].get(where)
        coverage = values["coverage"].get(where)
        if not steps or not coverage:
            raise HandError(f"values.csv has no medium_step or coverage figure at {where}")
        log = folder / "spec" / "calibration" / f"{corner}_temp_{temperature}" / "command.log"
        window_list, step_list = read_log(log)

        # the log's steps must be the ones signoff judged
        printed = [step * 1e3 for r in sorted(step_list) for step in step_list[r]]
        if len(printed) != len(steps) or any(abs(a - b) > 1e-3 for a, b in zip(printed, steps)):
            raise HandError(f"the steps in {log} are not the medium_step figures of {where}")

        found[(corner, temperature)] = Simulated(step_list, window_list, max(coverage) * 1e-3)
    return found


def report_run(folder):
    """The signoff run behind a report folder, as one phrase for the document."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        inputs = ", ".join(f"{name} {digest[:12]}" for name, digest in sorted(report["inputs"].items()))
        return (f"{folder} (signoff {report['version']}, {report['name']}, verdict "
                f"{report['verdict']}, on {inputs})")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise HandError(f"cannot read the run's report at {path}: {error}") from None


# comparison

@dataclass(frozen=True)
class Comparison:
    point: tuple
    figure: str
    hand: float             # V
    simulated: float        # V

    @property
    def ratio(self):
        return self.simulated / self.hand if self.hand else math.inf

    @property
    def miss(self):
        return abs(self.simulated - self.hand) > BAND * abs(self.hand)

    @property
    def name(self):
        return f"hand:{self.point[0]}_{self.point[1]}:{self.figure}"

    def miss_line(self):
        return (f"{self.name}  simulated {self.simulated * 1e3:.2f} mV against hand "
                f"{self.hand * 1e3:.2f} mV")


def compare(hand, simulated):
    """Every step and window figure of each point, in order of point, coarse level and figure.

    A step is compared on each coarse level that both give within headroom. A window's floor
    and top are capped at HEADROOM on both sides, and a figure that lies beyond it on both
    sides is left out, since output A serves nothing there.
    """
    found = []
    for point in POINTS:
        if point not in hand or point not in simulated:
            raise HandError(f"{point[0]} {point[1]} C has no hand or no simulated figures")
        mine, theirs = hand[point], simulated[point]
        for r in range(COARSE_DIODES + 1):
            if r in mine.steps and r in theirs.steps:
                for index, (a, b) in enumerate(zip(mine.steps[r], theirs.steps[r]), start=1):
                    found.append(Comparison(point, f"coarse{r}_step{index}", a, b))
            elif r in mine.steps or r in theirs.steps:
                found.append(headroom_disagreement(point, r, mine, theirs))
            for name, a, b in zip(("floor", "top"), mine.windows[r], theirs.windows[r]):
                a, b = min(a, HEADROOM), min(b, HEADROOM)
                if a < HEADROOM or b < HEADROOM:
                    found.append(Comparison(point, f"coarse{r}_{name}", a, b))
    return found


def headroom_disagreement(point, r, mine, theirs):
    """A coarse level within headroom on one side only, compared by its top medium level at
    fine code 0, the floor plus its steps, capped at HEADROOM."""
    def top(side):
        if r not in side.steps:
            return HEADROOM
        return min(side.windows[r][0] + sum(side.steps[r]), HEADROOM)

    return Comparison(point, f"coarse{r}_medium_top", top(mine), top(theirs))


def widest(comparisons):
    """The comparison farthest from its hand figure, by ratio; the first of equals."""
    if not comparisons:
        raise HandError("no figures to compare")
    return max(comparisons, key=lambda item: (abs(math.log(item.ratio)) if item.ratio > 0
                                              else math.inf, -comparisons.index(item)))


def rows(comparisons):
    unit = 1e3
    return [[item.point[0], item.point[1], item.figure, f"{item.hand * unit:.2f}",
             f"{item.simulated * unit:.2f}", f"{item.ratio:.3f}",
             "miss" if item.miss else "within"] for item in comparisons]


HEADER = ["Corner", "T (C)", "Figure", "Hand (mV)", "Simulated (mV)", "Ratio", "Verdict"]


def text_table(comparisons):
    widths = (8, 7, 22, 11, 16, 8, 7)
    lines = ["".join(cell.ljust(width) for cell, width in zip(HEADER, widths)).rstrip()]
    for row in rows(comparisons):
        lines.append("".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return lines


def document(hand, simulated, comparisons, run):
    misses = [item for item in comparisons if item.miss]
    far = widest(comparisons)
    steps = sum(1 for item in comparisons if "_step" in item.figure)
    out = [f".. Generated by ``{COMMAND}``; do not edit.",
           f".. Figures from the signoff run in {run}.", "",
           "Hand equations against the calibration bench", "============================================",
           "",
           "The generator's figures are worked out again by hand at each of the 15 corner points, "
           "from equations (3) to (13) of the background-calibrated reference paper (Section III) "
           "and the weak-inversion fit of each device there. The coarse diodes carry the body "
           "rise of their sources, and at fine code 0 the string's N_F closed switches add their "
           "on-resistance under the stack. I_BIAS is the reference's drop, S ln K less the body "
           "rise of M2's source, over the strips of its resistor with their tc1 and tc2 put back. "
           "Sizes are those of camref/sizes.toml.", "",
           f"The simulated figures are those of the calibration bench in ``{RUN}``, read back "
           f"from {run} by ``{COMMAND}`` (``make hand``). This document is generated, so edit "
           "the generator and run it again.", "",
           "The calibration bench prints, for each coarse level, the medium steps at vref with the "
           "fine string at zero and the window from its floor, code (r, 0, 0), to its top, code "
           "(r, 5, full scale). Each simulated step is set against the hand step of the same "
           f"point, coarse level and step. A simulated figure more than {BAND * 100:.0f}% from "
           "its hand figure is a miss.", "",
           "The coverage row is compared by windows, not by the target error itself. The error is "
           "under a millivolt wherever the windows tile, so a band around it says little about "
           "the equations, while the floor and top of each coarse level are what decide whether "
           "the windows tile at all. Floors and tops are taken up to 1.4 V, the highest vref that "
           "output A serves, and a figure beyond 1.4 V on both sides is left out.", "",
           "Hand figures", "------------", ""]
    out += table(["Corner", "T (C)", "I_BIAS (nA)", "LSB (mV)", "Full scale (mV)",
                  "Switches at code 0 (mV)", "Worst target error (mV)"],
                 [[corner, temperature, f"{hand[(corner, temperature)].current * 1e9:.2f}",
                   f"{hand[(corner, temperature)].lsb * 1e3:.3f}",
                   f"{hand[(corner, temperature)].full * 1e3:.1f}",
                   f"{hand[(corner, temperature)].floor_fine * 1e3:.2f}",
                   f"{simulated[(corner, temperature)].coverage * 1e3:.3f}"]
                  for corner, temperature in POINTS])
    out += ["The worst target error is the simulated coverage figure of the point, given for "
            "reference.", "",
            "Comparison", "----------", "",
            f"{len(comparisons)} figures are compared, {steps} medium steps and "
            f"{len(comparisons) - steps} window ends, and {len(misses) or 'none'} of them "
            f"{'misses' if len(misses) == 1 else 'miss'}. The figure "
            f"farthest from its hand value is {far.figure} at {far.point[0]} {far.point[1]} C, "
            f"with a ratio of {far.ratio:.3f}. A step figure coarseR_stepJ is V_M(J) - V_M(J-1) "
            "on coarse level R.", ""]
    out += table(HEADER, rows(comparisons))
    out += ["Misses", "------", ""]
    if misses:
        out += ["Each miss as a line of the pending list:", "", "::", ""]
        out += [f"   {item.miss_line()}" for item in misses]
    else:
        out.append("No figure misses.")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", default="build/signoff/camref",
                        help="signoff's output folder of a run of the calibration bench")
    parser.add_argument("--out", default="build/hand", help="run folder of the fits")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--write", action="store_true", help="write doc/hand.rst")
    arguments = parser.parse_args(argv)
    try:
        simulated = read_report(arguments.report)
        hand = hand_figures(sizing.load(), arguments.out, arguments.kit, arguments.jobs)
        comparisons = compare(hand, simulated)
        text = document(hand, simulated, comparisons, report_run(arguments.report))
    except (HandError, SizingError, KitError, ngspice.NgspiceError, OSError, ValueError) as error:
        print(f"hand comparison failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(text_table(comparisons)))
    misses = [item for item in comparisons if item.miss]
    print(f"{len(comparisons)} figures, {len(misses)} misses")
    for item in misses:
        print(item.miss_line())
    if arguments.write:
        DOCUMENT.write_text(text)
        print(f"wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
