"""The oscillator's C_P from its period spread at the 21 corner points, before layout."""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from .. import oscillator_bench as bench
from ..blocks.oscillator import GROUPS, Capacitor, Oscillator
from ..characterise import BenchError
from ..kit import KitError
from ..records import SIZES, SizingError, _parse_group, snap

COMMAND = "python -m camref.sizing.oscillator --out build/sizing/oscillator --write"
DOCUMENT = Path(__file__).resolve().parents[2] / "doc" / "oscillator.rst"
HEADING = "Sizing"

# the limits' corners: transistor corner and resistor and capacitor corner
CORNERS = [("tt", "nominal"), ("ss", "nominal"), ("ff", "nominal"), ("sf", "nominal"),
           ("fs", "nominal"), ("ss", "high"), ("ff", "low")]
TEMPERATURES = (-20, 27, 85)
PERIOD = (0.25e-3, 1e-3)
RATIO = (0.9, 1.1)
DELAY = 6e-6
SIDES = (5.0, 60.0)


def point_name(corner, resistor, temperature):
    name = corner if resistor == "nominal" else f"{corner}_res_{resistor}"
    return f"{name} {temperature:g} C"


@dataclass
class Point:
    corner: str
    resistor: str
    temperature: float
    figures: object

    @property
    def name(self):
        return point_name(self.corner, self.resistor, self.temperature)

    @property
    def delay(self):
        """The comparator's delay at one turn of the ramp, as the period shows it.

        C_P overshoots the reference for the delay and then takes as long again to ramp
        back, so each of the two turns adds twice its delay to the period.
        """
        return (self.figures.period - self.figures.formula) / 4

    def period_at(self, scale):
        """The period with C_P scaled by `scale`, the delays unchanged."""
        return scale * self.figures.formula + 4 * self.delay


def measure(netlist, corner, resistor, temperature, folder, kit="sky130A"):
    header = ngspice.header(corner, temperature, kit=kit, resistor=resistor)
    name = point_name(corner, resistor, temperature).replace(" ", "_")
    table, density, shrink = bench.simulate(header, netlist, Path(folder) / name)
    figures = bench.figures(table, bench.drawn_capacitance(netlist, density, shrink))
    if figures.formula_ratio is None:
        raise SizingError(f"the oscillator does not swing between its references at "
                          f"{point_name(corner, resistor, temperature)}")
    return Point(corner, resistor, temperature, figures)


def measure_all(oscillator, folder, jobs=3):
    netlist = oscillator.netlist()
    points = [(corner, resistor, temperature) for corner, resistor in CORNERS
              for temperature in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        futures = [pool.submit(measure, netlist, *point, folder) for point in points]
        return [future.result() for future in futures]


def choose_scale(points):
    """The C_P scale that puts the shortest and longest periods equally far inside the row's
    limits, on a log scale."""
    def worst(scale):
        periods = [point.period_at(scale) for point in points]
        return max(math.log(PERIOD[0] / min(periods)), math.log(max(periods) / PERIOD[1]))

    low, high = 0.2, 5.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        periods = [point.period_at(middle) for point in points]
        # the low side's margin falls as C_P grows and the high side's rises
        if math.log(min(periods) / PERIOD[0]) < math.log(PERIOD[1] / max(periods)):
            low = middle
        else:
            high = middle
    scale = math.sqrt(low * high)
    return scale, -worst(scale)


def sized_capacitor(capacitor, scale):
    """A square C_P whose area (with the kit's width correction) grows by `scale`."""
    side = (capacitor.width + 0.15) * math.sqrt(scale) - 0.15
    side = snap(side)
    if not SIDES[0] <= side <= SIDES[1]:
        raise SizingError(f"C_P would be {side:g} um square, outside {SIDES[0]:g} to {SIDES[1]:g} um")
    return Capacitor(side, side)


# sizes file and document

def _group(group):
    return (f'{{ width = {group.width:g}, length = {group.length:g}, fingers = {group.fingers}, '
            f'kind = "{group.kind}" }}')


def sizes_table(oscillator):
    lines = ["[oscillator]", f"# written by `{COMMAND}`"]
    lines += [f"{name} = {_group(oscillator.groups[name])}" for name in GROUPS]
    lines.append(f"capacitor = {{ width = {oscillator.capacitor.width:g}, "
                 f"length = {oscillator.capacitor.length:g} }}")
    return "\n".join(lines) + "\n"


def with_table(text, table_text):
    """The sizes file's text with its [oscillator] table replaced, or appended."""
    start = text.find("\n[oscillator]\n")
    if start < 0:
        return text.rstrip("\n") + "\n\n" + table_text
    end = text.find("\n[", start + 1)
    rest = "" if end < 0 else "\n" + text[end + 1:]
    return text[:start + 1] + table_text + rest


def read_oscillator(path=SIZES):
    try:
        data = tomllib.loads(Path(path).read_text())
        table = dict(data["oscillator"])
        for name in GROUPS:
            table[name] = _parse_group(table[name], f"oscillator.{name}")
        return Oscillator.from_sizes({"oscillator": table})
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"no usable [oscillator] table in {path}: {error}") from None


def rows(points):
    out = []
    for point in points:
        f = point.figures
        out.append([point.name, f"{f.difference:.4f}", f"{f.current * 1e9:.3f}",
                    f"{f.capacitance * 1e12:.4f}", f"{point.delay * 1e6:.2f}",
                    f"{f.period * 1e3:.4f}", f"{f.formula_ratio:.4f}", f"{f.duty:.3f}",
                    f"{f.supply * 1e9:.2f}", f"{f.start * 1e3:.4f}"])
    return out


HEADERS = ["point", "V_R1 - V_R2 (V)", "I_B (nA)", "C_P (pF)", "delay (us)", "period (ms)",
           "formula ratio", "duty", "supply (nA)", "start (ms)"]


def table_text(headers, body):
    widths = [max(len(str(row[index])) for row in [headers] + body)
              for index in range(len(headers))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(headers), rule] + [line(row) for row in body] + [rule]


def section(first, chosen, points, scale, commit):
    f = [point.figures for point in points]
    differences = [x.difference for x in f]
    typical = next(p for p in points if p.name == "tt 27 C").figures
    periods = [x.period for x in f]
    ratios = [x.formula_ratio for x in f]
    delays = [p.delay for p in points]
    out = [HEADING, "-" * len(HEADING), "",
           f"The sizing step (``{COMMAND}``, ``make oscillator-sizing``) ran on {commit}. It "
           "simulates the cell's own netlist at the 21 corner points with the bench's transient "
           f"and operating point, first with C_P of {first.width:g} x {first.length:g} um. The "
           "period is then C_P times the formula's slope plus four turn delays, and C_P is scaled so "
           "that the shortest and the longest period sit equally far inside 0.25 to 1 ms on a "
           f"log scale. That gave a scale of {scale:.3f} and C_P of {chosen.width:g} x "
           f"{chosen.length:g} um, which the step simulated again at every point. The table "
           "below is that second pass.", "",
           f"V_R1 - V_R2 runs from {min(differences):.3f} to {max(differences):.3f} V, "
           f"{min(differences) / typical.difference:.2f} to "
           f"{max(differences) / typical.difference:.2f} times its value at tt 27 C, so the "
           "equal diodes were kept. The period runs from "
           f"{min(periods) * 1e3:.3f} to {max(periods) * 1e3:.3f} ms and the formula ratio from "
           f"{min(ratios):.3f} to {max(ratios):.3f}. The comparator's delay at a turn is "
           f"{min(delays) * 1e6:.1f} to {max(delays) * 1e6:.1f} us"
           + (f", more than the {DELAY * 1e6:g} us budget, although the formula ratio stays "
              "inside its row" if max(delays) > DELAY else "") + ".", "",
           "The delay is the comparator's at one turn of the ramp, (period - formula) / 4, "
           "because C_P overshoots the reference for that time and takes as long again to come "
           "back. The formula is 2 C_P (V_R1 - V_R2) / I_B with I_B the harmonic mean of the "
           "charge and discharge currents read from the ramps.", ""]
    out += table_text(HEADERS, rows(points))
    return "\n".join(out) + "\n"


def with_section(text, heading, body):
    marker = f"\n{heading}\n{'-' * len(heading)}\n"
    start = text.find(marker)
    if start < 0:
        return text.rstrip("\n") + "\n\n" + body
    end = text.find("\n-", start + len(marker))
    if end < 0:
        return text[:start + 1] + body
    # back up to the heading line above the next underline
    end = text.rfind("\n", 0, end)
    return text[:start + 1] + body + text[end:]


def check(points):
    """The misses of the rows that the sizing answers for, one line each."""
    misses = []
    for point in points:
        f = point.figures
        if not PERIOD[0] <= f.period <= PERIOD[1]:
            misses.append(f"{point.name}: period {f.period * 1e3:.4f} ms")
        if not RATIO[0] <= f.formula_ratio <= RATIO[1]:
            misses.append(f"{point.name}: formula ratio {f.formula_ratio:.4f}")
        if point.delay > DELAY:
            misses.append(f"{point.name}: delay {point.delay * 1e6:.2f} us at a turn")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m camref.sizing.oscillator",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sizing/oscillator", help="run folder")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--commit", default="the working tree")
    parser.add_argument("--write", action="store_true",
                        help="write camref/sizes.toml [oscillator] and the document's section")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        first = read_oscillator()
        points = measure_all(first, out / "first", arguments.jobs)
        scale, margin = choose_scale(points)
        chosen = Oscillator(first.groups, sized_capacitor(first.capacitor, scale))
        points = measure_all(chosen, out / "chosen", arguments.jobs)
    except (SizingError, KitError, BenchError, ngspice.NgspiceError) as error:
        print(f"oscillator sizing failed: {error}", file=sys.stderr)
        return 1
    for row in table_text(HEADERS, rows(points)):
        print(row)
    misses = check(points)
    for miss in misses:
        print(f"miss: {miss}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").write_text(json.dumps(
        {"scale": scale, "capacitor": [chosen.capacitor.width, chosen.capacitor.length],
         "points": {point.name: dict(zip(HEADERS[1:], row[1:]))
                    for point, row in zip(points, rows(points))}}, indent=1) + "\n")
    if arguments.write:
        SIZES.write_text(with_table(SIZES.read_text(), sizes_table(chosen)))
        text = DOCUMENT.read_text() if DOCUMENT.is_file() else "Oscillator\n==========\n"
        DOCUMENT.parent.mkdir(parents=True, exist_ok=True)
        DOCUMENT.write_text(with_section(text, HEADING, section(first.capacitor, chosen.capacitor,
                                                                points, scale, arguments.commit)))
        print(f"wrote {SIZES} [oscillator] and {DOCUMENT} ({HEADING})")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
