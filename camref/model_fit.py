"""camref's behavioural model, fitted to the extracted block at tt and written as Verilog-A.

    python -m camref.model_fit --netlist build/extracted/camref.spice --out build/veriloga
    python -m camref.model_fit check --netlist ... --model build/veriloga --temperature 27 \\
        --window 0 0 --window 1 3          every fine code of two windows, model against block
"""

import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import codes as picked_codes
from . import ngspice
from .kit import KitError
from .search import (HEADROOM, HOLD, LEAST_TOP, OPTIONS, SUPPLY, Bench, Code, Memo, SearchError,
                     bits_of, code_ports, floors, netlist_bits, physical_point, read_point)

COMMAND = "python -m camref.model_fit --netlist {netlist} --out {out}"
CORNER = "tt"
TEMPERATURES = (-20, 27, 85)
# windows, their spans, the output resistance and iout's knee are read here
REFERENCE = 27
HELD_TARGET = 1.2
MODULE = "camref"

# a window's top is the fine code where vref first passes the headroom, read within this
TOP_REACH = 0.02        # V
TOP_READS = 4

# drawn from vref to measure its output resistance: 1 to 2 mV at the window tops
LOAD = 50e-12           # A
LOAD_LINE = "\nILOAD vref 0 dc 0\n"
# the linear form must meet the block's own resistance within this at its check codes
ROUT_CHECK = 0.1

# iout's knee: the headroom below vdd at which iout has fallen by KNEE_FALL from its value at
# HOLD, found by interpolation over these headrooms
KNEE_FALL = 0.01
KNEE_HEADROOMS = (0.3, 0.2, 0.16, 0.14, 0.12, 0.1, 0.08, 0.06)   # V


# OpenVAF colours its messages even into a pipe
ANSI = re.compile(r"\x1b\[[0-9;]*m")


class FitError(RuntimeError):
    pass


# algebra

def quadratic(points):
    """(floor, lsb, curvature) of vref = floor + lsb * f + curvature * f^2 through {f: vref},
    least squares where more than three codes are given."""
    fines = sorted(points)
    if len(fines) < 3:
        raise FitError(f"a quadratic needs three fine codes, not {fines}")
    values = [points[fine] for fine in fines]
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"a reading to fit is not finite: {values}")
    curvature, lsb, floor = numpy.polyfit(numpy.array(fines, float), numpy.array(values), 2)
    return float(floor), float(lsb), float(curvature)


def in_temperature(values):
    """(c0, c1, c2) of c0 + c1 * d + c2 * d^2, d = T - REFERENCE, through exactly three
    {temperature: value} points."""
    temperatures = sorted(values)
    if len(temperatures) != 3:
        raise FitError(f"a quadratic in temperature needs three temperatures, not {temperatures}")
    offsets = numpy.array(temperatures, float) - REFERENCE
    matrix = numpy.column_stack([offsets ** power for power in range(3)])
    return tuple(float(value) for value in
                 numpy.linalg.solve(matrix, [values[temperature] for temperature in temperatures]))


def at(coefficients, temperature):
    c0, c1, c2 = coefficients
    offset = temperature - REFERENCE
    return c0 + offset * (c1 + offset * c2)


def knee(sweep, reference, fall=KNEE_FALL):
    """Headroom at which the current has fallen by `fall` of `reference`, from {headroom:
    current}, interpolated linearly between the two readings that straddle it."""
    if reference <= 0:
        raise FitError(f"iout at {HOLD:g} V is not positive ({reference:.4g} A)")
    level = (1 - fall) * reference
    points = sorted(sweep.items(), reverse=True)
    if len(points) < 2:
        raise FitError("the knee needs two readings of iout at least")
    if points[0][1] < level:
        raise FitError(f"iout has already fallen by {fall:.0%} at {points[0][0]:g} V below vdd")
    for (high, above), (low, below) in zip(points, points[1:]):
        if below < level <= above:
            return low + (high - low) * (level - below) / (above - below)
    raise FitError(f"iout does not fall by {fall:.0%} within {points[-1][0]:g} V of vdd")


def fold(headroom, scale):
    """Share of a mirror output's current left at `headroom` below vdd: 1 - exp(-x / scale),
    and its tangent line below zero."""
    if headroom > 0:
        return 1 - math.exp(-headroom / scale)
    return headroom / scale


def soft_min(value, ceiling, scale):
    """The lower of two levels, rounded over `scale`."""
    if value < ceiling:
        return value - scale * math.log1p(math.exp((value - ceiling) / scale))
    return ceiling - scale * math.log1p(math.exp((ceiling - value) / scale))


# the model

@dataclass
class Window:
    """One (coarse, medium) window: floor, lsb and curvature, each a quadratic in T, and the
    highest fine code read."""

    coarse: int
    medium: int
    top: int
    floor: tuple
    lsb: tuple
    curvature: tuple
    read: bool = True


@dataclass
class Model:
    """Everything the Verilog-A holds, and its own evaluation for the tests and the check.

    A code in a fitted window follows the window's quadratic in the fine code up to the window's
    top and its tangent line above it. A coarse level above the fitted ones takes the top fitted
    level's windows raised by that level's coarse step for each level more, since its floors lie
    past the headroom and are not read. Every vref is then held softly under vdd less `drop`,
    the margin that the block leaves at its highest code, so a code past the headroom settles
    near the supply as the block's does; output A's starving on the way there is not modelled.
    Medium and coarse are counted as set bits, so a code that is not a thermometer code reads
    as the level with the same count.
    """

    sizes: tuple
    windows: dict
    rout: dict              # {coarse: (ohms at fine 0, ohms a fine code)}
    ibias: tuple
    iref: tuple
    rest: tuple
    scale: float            # V, the knee's exponential scale
    drop: float             # V
    netlist: str
    digest: str
    readings: dict = field(default_factory=dict)

    def level(self, code, temperature):
        """vref with no load at vdd = SUPPLY."""
        window = self.windows[code.coarse, code.medium]
        floor, lsb, curvature = (at(values, temperature)
                                 for values in (window.floor, window.lsb, window.curvature))
        fine, top = code.fine, window.top
        if fine > top:
            value = floor + top * (lsb + top * curvature) + (fine - top) * (lsb + 2 * top * curvature)
        else:
            value = floor + fine * (lsb + fine * curvature)
        return soft_min(value, SUPPLY - self.drop, self.scale)

    def resistance(self, code):
        start, slope = self.rout[min(code.coarse, max(self.rout))]
        return start + slope * code.fine


def drawn_on(windows, diodes):
    """The fitted windows and, for every coarse level above them, its windows drawn on."""
    levels = sorted({coarse for coarse, _ in windows})
    if levels != list(range(len(levels))) or len(levels) < 2:
        raise FitError(f"the fitted coarse levels {levels} do not start at 0 with two at least")
    last = levels[-1]
    windows = dict(windows)
    mediums = sorted(medium for coarse, medium in windows if coarse == last)
    for coarse in range(last + 1, diodes + 1):
        for medium in mediums:
            high, low = windows[last, medium], windows[last - 1, medium]
            more = coarse - last
            floor = tuple(a + more * (a - b) for a, b in zip(high.floor, low.floor))
            windows[coarse, medium] = Window(coarse, medium, high.top, floor, high.lsb,
                                             high.curvature, read=False)
    return windows


# readings

class FitBench(Bench):
    """The search's bench with a current source on vref, accepting starved readings above the
    headroom, that keeps the last reading's iout."""

    def __init__(self, header, netlist, folder, sizes, temperature):
        super().__init__(header, netlist + LOAD_LINE, folder, *sizes, temperature=temperature,
                         starved=True)
        self.iout = None

    def operating_point(self, code, commands=""):
        reading, self.iout = physical_point(self.session, code, commands, self.supply,
                                            self.starved, self.retries)
        return reading

    def __call__(self, code, commands=""):
        pins = bits_of(code, self.bits, self.diodes, self.levels)
        setting = "".join(f"alter V{pin} dc = {volts}\n" for pin, volts in pins.items()
                          if self.pins.get(pin) != volts)
        reading = self.operating_point(code, setting + commands)
        self.pins = pins
        self.readings += 1
        return reading

    def loaded(self, code, current=LOAD):
        """vref at `code` with `current` drawn from it; the load is then taken off."""
        reading = self(code, f"alter ILOAD dc = {current:g}\n")
        self.session.command("alter ILOAD dc = 0\n")
        return reading

    def with_iout_at(self, code, volts):
        """iout with the iout pin at `volts`; the pin then returns to HOLD."""
        self(code, f"alter VOUT dc = {volts:g}\n")
        self.session.command(f"alter VOUT dc = {HOLD:g}\n")
        return self.iout


def spans(measure, sizes):
    """{window: top} for every window whose floor lies within the headroom.

    The medium 0 window of each coarse level is read at the fine code that its slope so far puts
    at the headroom until one lands within TOP_REACH past it (or at full scale), and the other
    windows of the level take their tops from the same slope. The first level's slope comes
    from mid-scale, each later one starts from the level below.
    """
    bits, diodes, levels = sizes
    full = 2 ** bits - 1
    found = floors(measure, diodes, levels)
    windows = sorted(window for window, value in found.items() if value <= HEADROOM)
    if not windows:
        raise FitError("no window of the block lies within the headroom")
    tops, slope = {}, None
    for coarse in sorted({coarse for coarse, _ in windows}):
        floor = found[coarse, 0]
        if slope is None:
            middle = (full + 1) // 2
            slope = (measure(Code(coarse, 0, middle)).vref - floor) / middle
        for _ in range(TOP_READS):
            if slope <= 0:
                raise FitError(f"vref does not rise with the fine code at coarse {coarse}")
            top = min(full, max(LEAST_TOP, math.ceil((HEADROOM - floor) / slope)))
            value = measure(Code(coarse, 0, top)).vref
            slope = (value - floor) / top
            if (top == full and value < HEADROOM) or HEADROOM <= value <= HEADROOM + TOP_REACH:
                break
        for medium in range(levels + 1):
            if (coarse, medium) in windows:
                tops[coarse, medium] = top if medium == 0 else min(
                    full, max(LEAST_TOP, math.ceil((HEADROOM - found[coarse, medium]) / slope)))
    return tops


def window_codes(tops):
    """The three fine codes read in each window: its floor, its middle and its top."""
    return [Code(*window, fine) for window, top in sorted(tops.items())
            for fine in (0, round(top / 2), top)]


@dataclass
class Point:
    """What one temperature gives: vref at every window code and the currents at the held
    code; at REFERENCE also the output resistance, iout's knee and the top code's margin."""

    temperature: float
    vref: dict
    ibias: float
    iref: float
    idd: float
    operating_points: int = 0
    retries: list = field(default_factory=list)
    rout: dict = field(default_factory=dict)
    rout_checks: list = field(default_factory=list)
    knee: float = None
    knee_sweep: dict = field(default_factory=dict)
    drop: float = None
    tops: dict = None


def read_temperature(header, netlist, sizes, folder, temperature, held, tops=None):
    """Every reading at one temperature, in one ngspice session.

    Without `tops` the windows and their spans are found first, and the output resistance,
    iout's knee and the top code's margin are read as well.
    """
    bits, diodes, levels = sizes
    with FitBench(header, netlist, folder, sizes, temperature) as bench:
        held_reading = bench(held)
        iref = bench.iout
        memo = Memo(bench)
        memo.known[held] = held_reading
        surveyed = tops is None
        if surveyed:
            tops = spans(memo, sizes)
        vref = {code: memo(code).vref for code in window_codes(tops)}
        point = Point(temperature, vref, held_reading.ibias, iref, held_reading.idd, tops=tops)
        if surveyed:
            read_resistance(bench, memo, tops, held, point)
            sweep = {headroom: bench.with_iout_at(held, SUPPLY - headroom)
                     for headroom in KNEE_HEADROOMS}
            point.knee_sweep = sweep
            point.knee = knee(sweep, iref)
            point.drop = SUPPLY - bench(Code(diodes, levels, 2 ** bits - 1)).vref
        point.operating_points = bench.readings
        point.retries = list(bench.retries)
    return point


def read_resistance(bench, memo, tops, held, point):
    """Output resistance, linear in the fine code, for each coarse level from the two ends of
    its medium 0 window, checked at the held code and at the top of each level's last window."""
    def measured(code):
        return (memo(code).vref - bench.loaded(code).vref) / LOAD

    for coarse in sorted({coarse for coarse, _ in tops}):
        top = tops[coarse, 0]
        start = measured(Code(coarse, 0, 0))
        point.rout[coarse] = (start, (measured(Code(coarse, 0, top)) - start) / top)
    lasts = {coarse: max(medium for c, medium in tops if c == coarse) for coarse, _ in tops}
    checks = [held] + [Code(coarse, medium, tops[coarse, medium])
                       for coarse, medium in sorted(lasts.items())]
    for code in checks:
        start, slope = point.rout[code.coarse]
        point.rout_checks.append((code, start + slope * code.fine, measured(code)))


def check_resistance(checks):
    for code, linear, measured in checks:
        if measured <= 0:
            raise FitError(f"vref does not fall when {LOAD * 1e12:g} pA is drawn at {code}")
        if abs(linear - measured) > ROUT_CHECK * measured:
            raise FitError(f"the output resistance at {code} is {measured * 1e-6:.3f} MOhm, and "
                           f"the linear form gives {linear * 1e-6:.3f} MOhm, more than "
                           f"{ROUT_CHECK:.0%} away")


def fit(points, sizes, netlist_path, digest):
    """The model from the three temperatures' readings."""
    if sorted(points) != sorted(TEMPERATURES):
        raise FitError(f"readings at {sorted(points)} C, not at {list(TEMPERATURES)} C")
    reference = points[REFERENCE]
    check_resistance(reference.rout_checks)
    windows = {}
    for window, top in sorted(reference.tops.items()):
        fines = (0, round(top / 2), top)
        per_temperature = {}
        for temperature, point in points.items():
            floor, lsb, curvature = quadratic(
                {fine: point.vref[Code(*window, fine)] for fine in fines})
            if lsb + 2 * top * curvature <= 0 or lsb <= 0:
                raise FitError(f"vref does not rise over the fine codes of window {window} at "
                               f"{temperature:g} C")
            per_temperature[temperature] = (floor, lsb, curvature)
        windows[window] = Window(*window, top, *(
            in_temperature({temperature: values[index]
                            for temperature, values in per_temperature.items()})
            for index in range(3)))
    currents = {name: in_temperature({temperature: getattr(point, name)
                                      for temperature, point in points.items()})
                for name in ("ibias", "iref", "idd")}
    rest = tuple(idd - ibias - iref for idd, ibias, iref in
                 zip(currents["idd"], currents["ibias"], currents["iref"]))
    readings = {(code.coarse, code.medium, code.fine, temperature): value
                for temperature, point in points.items() for code, value in point.vref.items()}
    return Model(sizes, drawn_on(windows, sizes[1]), dict(reference.rout), currents["ibias"],
                 currents["iref"], rest, reference.knee / math.log(1 / KNEE_FALL),
                 reference.drop, str(netlist_path), digest, readings)


# Verilog-A

def number(value):
    return f"{value:.7e}"


def polynomial(coefficients):
    """c0 + d * (c1 + d * c2) in Verilog-A."""
    c0, c1, c2 = coefficients
    sign = "-" if c2 < 0 else "+"
    return f"{number(c0)} + d * ({number(c1)} {sign} d * {number(abs(c2))})"


def port_names(sizes):
    return ["vdd", "vss", "gen_vss", "vref", "iout"] + [
        port.replace("[", "_").rstrip("]") for port in code_ports(*sizes)]


def count(names):
    return " + ".join(f"(V({name}, vss) > half ? 1 : 0)" for name in names)


def verilog_a(model, out="build/veriloga"):
    bits, diodes, levels = model.sizes
    ports = port_names(model.sizes)
    inputs = ports[5:]
    lines = [
        f"// Generated by `{COMMAND.format(netlist=model.netlist, out=out)}` (make views); "
        "do not edit.",
        f"// Fitted to {model.netlist} (sha256 {model.digest}) at {CORNER} and "
        f"{', '.join(f'{t:g}' for t in TEMPERATURES[:-1])} and {TEMPERATURES[-1]:g} C.",
        f"// Fitted at {CORNER} only: the model does not follow the process corners.",
        "",
        '`include "disciplines.vams"',
        "",
        f"module {MODULE}({', '.join(ports)});",
        "    inout vdd, vss, gen_vss, vref, iout;",
        f"    input {', '.join(inputs)};",
        f"    electrical {', '.join(ports)};",
        "    electrical inner;",
        "",
        "    real d, half, base, lsb, curvature, level, ceiling, rout, share_a, share_b;",
        "    integer coarse, medium, fine, top;",
        "",
        "    analog begin",
        "        d = $temperature - 273.15 - " + f"{REFERENCE:.1f};",
        "        half = 0.5 * V(vdd, vss);",
        "",
        "        // code pins",
        f"        coarse = {count(name for name in inputs if name.startswith('coarse'))};",
        f"        medium = {count(name for name in inputs if name.startswith('medium'))};",
        "        fine = " + " + ".join(
            f"(V(fine_{bit}, vss) > half ? {2 ** bit} : 0)" for bit in range(bits - 1, -1, -1))
        + ";",
        "",
        "        // window",
    ]
    for index, ((coarse, medium), window) in enumerate(sorted(model.windows.items())):
        opening = "if" if index == 0 else "end else if"
        label = "" if window.read else "  // drawn on, not read"
        lines += [
            f"        {opening} (coarse == {coarse} && medium == {medium}) begin{label}",
            f"            top = {window.top};",
            f"            base = {polynomial(window.floor)};",
            f"            lsb = {polynomial(window.lsb)};",
            f"            curvature = {polynomial(window.curvature)};",
        ]
    lines += [
        "        end else begin",
        "            top = 0;",
        "            base = 0.0;",
        "            lsb = 0.0;",
        "            curvature = 0.0;",
        "        end",
        "        if (fine > top)",
        "            level = base + top * (lsb + top * curvature)"
        " + (fine - top) * (lsb + 2.0 * top * curvature);",
        "        else",
        "            level = base + fine * (lsb + fine * curvature);",
        "",
        "        // held under the supply",
        f"        ceiling = V(vdd, gen_vss) - {number(model.drop)};",
        "        if (level < ceiling)",
        f"            level = level - {number(model.scale)}"
        f" * ln(1.0 + exp((level - ceiling) / {number(model.scale)}));",
        "        else",
        f"            level = ceiling - {number(model.scale)}"
        f" * ln(1.0 + exp((ceiling - level) / {number(model.scale)}));",
        "",
        "        // output resistance",
    ]
    for index, (coarse, (start, slope)) in enumerate(sorted(model.rout.items())):
        last = index == len(model.rout) - 1
        opening = "if" if index == 0 else ("else" if last else "else if")
        condition = "" if last else f" (coarse == {coarse})"
        lines.append(f"        {opening}{condition}")
        lines.append(f"            rout = {number(start)} + fine * {number(slope)};")
    lines += [
        "",
        "        // mirror outputs",
        f"        if (V(vdd, vref) > 0.0)",
        f"            share_a = 1.0 - exp(-V(vdd, vref) / {number(model.scale)});",
        "        else",
        f"            share_a = V(vdd, vref) / {number(model.scale)};",
        f"        if (V(vdd, iout) > 0.0)",
        f"            share_b = 1.0 - exp(-V(vdd, iout) / {number(model.scale)});",
        "        else",
        f"            share_b = V(vdd, iout) / {number(model.scale)};",
        "",
        "        V(inner, gen_vss) <+ level;",
        "        I(vref, inner) <+ V(vref, inner) / rout;",
        f"        I(vdd, inner) <+ share_a * ({polynomial(model.ibias)});",
        f"        I(vdd, iout) <+ share_b * ({polynomial(model.iref)});",
        f"        I(vdd, vss) <+ {polynomial(model.rest)};",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def compile_model(source, target):
    """OpenVAF's compile of `source` into `target`."""
    if shutil.which("openvaf") is None:
        raise FitError("openvaf is not on PATH")
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not Path(target).is_file():
        message = ANSI.sub("", result.stderr + result.stdout).strip().splitlines()
        first = next((line for line in message if "error" in line.lower()),
                     message[0] if message else "no message")
        raise FitError(f"openvaf failed on {source} (exit {result.returncode}): {first.strip()}")


# files

def model_record(model):
    return {
        "netlist": model.netlist, "digest": model.digest, "sizes": list(model.sizes),
        "windows": [{"coarse": window.coarse, "medium": window.medium, "top": window.top,
                     "floor": list(window.floor), "lsb": list(window.lsb),
                     "curvature": list(window.curvature), "read": window.read}
                    for _, window in sorted(model.windows.items())],
        "rout": [[coarse, *values] for coarse, values in sorted(model.rout.items())],
        "ibias": list(model.ibias), "iref": list(model.iref), "rest": list(model.rest),
        "scale": model.scale, "drop": model.drop,
        "readings": [[*key, value] for key, value in sorted(model.readings.items())],
    }


def load_model(path):
    """The Model that the fitter wrote to `path` (model.json)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fitted model at {path}")
    try:
        record = json.loads(path.read_text())
        windows = {(entry["coarse"], entry["medium"]): Window(
            entry["coarse"], entry["medium"], entry["top"], tuple(entry["floor"]),
            tuple(entry["lsb"]), tuple(entry["curvature"]), entry["read"])
            for entry in record["windows"]}
        return Model(tuple(record["sizes"]), windows,
                     {int(coarse): (start, slope) for coarse, start, slope in record["rout"]},
                     tuple(record["ibias"]), tuple(record["iref"]), tuple(record["rest"]),
                     record["scale"], record["drop"], record["netlist"], record["digest"],
                     {tuple(entry[:4]): entry[4] for entry in record["readings"]})
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FitError(f"cannot read the fitted model {path}: {error}") from None


def read_netlist(path):
    """(text, sizes, sha256) of the extracted block; refuses a netlist without camref."""
    if not path or not Path(path).is_file():
        raise FitError(f"no netlist at {path!r}")
    data = Path(path).read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError:
        raise FitError(f"the netlist {path} is not text") from None
    try:
        sizes = netlist_bits(text)
    except (SearchError, ValueError) as error:
        raise FitError(f"the netlist {path} has no usable camref subcircuit: {error}") from None
    return text, sizes, hashlib.sha256(data).hexdigest()


# the compiled model in ngspice

class ModelBench:
    """The compiled model in one ngspice process, on the block's bench sources."""

    def __init__(self, osdi, folder, sizes, temperature):
        osdi = Path(osdi).resolve()
        if not osdi.is_file():
            raise FitError(f"no compiled model at {osdi}")
        self.sizes = sizes
        bits, diodes, levels = sizes
        lines = [f"* {MODULE} model bench", f".temp {temperature:g}", OPTIONS,
                 f"VDD vdd 0 {SUPPLY}", "VGEN gen_vss 0 0", f"VOUT iout 0 {HOLD}",
                 "ILOAD vref 0 dc 0"]
        for name, total in (("coarse", diodes), ("medium", levels), ("fine", bits)):
            lines += [f"V{name}{bit} {name}[{bit}] 0 0" for bit in range(total)]
        lines += [f"Ndut vdd 0 gen_vss vref iout {' '.join(code_ports(*sizes))} {MODULE}_model",
                  f".model {MODULE}_model {MODULE}", ".control", f"pre_osdi {osdi}", ".endc",
                  ".end"]
        self.session = ngspice.Session("\n".join(lines) + "\n", folder)
        self.pins = {}

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.session.close()

    def __call__(self, code, load=0.0):
        """(Reading, iout) at `code` with `load` drawn from vref."""
        pins = bits_of(code, *self.sizes)
        commands = "".join(f"alter V{pin} dc = {volts}\n" for pin, volts in pins.items()
                           if self.pins.get(pin) != volts)
        self.pins = pins
        try:
            return read_point(self.session, code, commands + f"alter ILOAD dc = {load:g}\n")
        except SearchError as error:
            raise FitError(str(error)) from None


# commands

def fit_block(netlist_path, out, folder, jobs=2):
    """Read the block at every temperature, write OUT/camref.va and model.json, compile the
    model, and return (model, points)."""
    text, sizes, digest = read_netlist(netlist_path)
    held = picked_codes.load(bits=sizes[0], diodes=sizes[1], levels=sizes[2])[HELD_TARGET]
    folder, out = Path(folder), Path(out)

    def at_temperature(temperature, tops=None):
        return read_temperature(ngspice.header(CORNER, temperature), text, sizes,
                             folder / f"{temperature:g}", temperature, held, tops)

    points = {REFERENCE: at_temperature(REFERENCE)}
    others = [temperature for temperature in TEMPERATURES if temperature != REFERENCE]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        running = {temperature: pool.submit(at_temperature, temperature, points[REFERENCE].tops)
                   for temperature in others}
        points.update({temperature: job.result() for temperature, job in running.items()})
    model = fit(points, sizes, netlist_path, digest)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{MODULE}.va").write_text(verilog_a(model, out))
    (out / "model.json").write_text(json.dumps(model_record(model), indent=1) + "\n")
    compile_model(out / f"{MODULE}.va", out / f"{MODULE}.osdi")
    return model, points


def summary(model, points, out=sys.stdout):
    reference = points[REFERENCE]
    for temperature, point in sorted(points.items()):
        print(f"{temperature:g} C: {point.operating_points} operating points, retried "
              f"{len(point.retries)}, held code I_BIAS {point.ibias * 1e9:.4f} nA, "
              f"I_REF {point.iref * 1e9:.4f} nA, supply {point.idd * 1e9:.4f} nA", file=out)
        for retry in point.retries:
            print(f"retried by gmin stepping: {retry}", file=out)
    read = sum(window.read for window in model.windows.values())
    print(f"windows: {read} read, {len(model.windows) - read} drawn on", file=out)
    for coarse, (start, slope) in sorted(model.rout.items()):
        print(f"output resistance coarse {coarse}: {start * 1e-6:.4f} MOhm + "
              f"{slope * 1e-3:.4f} kOhm a fine code", file=out)
    for code, linear, measured in reference.rout_checks:
        print(f"output resistance at {code}: {measured * 1e-6:.4f} MOhm, linear form "
              f"{linear * 1e-6:.4f} MOhm ({(linear - measured) / measured:+.2%})", file=out)
    print(f"iout falls by {KNEE_FALL:.0%} at {reference.knee:.4f} V below vdd, scale "
          f"{model.scale * 1e3:.3f} mV", file=out)
    print(f"vref at the highest code lies {model.drop * 1e3:.3f} mV below vdd", file=out)


def worst_code(pairs, codes):
    """The code among `codes` whose (model, block) pair lies furthest apart, the first on a tie."""
    if not codes:
        raise FitError("no code to compare")
    return max(codes, key=lambda code: abs(pairs[code][0] - pairs[code][1]))


def check(model_folder, netlist_path, temperatures, windows, codes, folder, out=sys.stdout):
    """The compiled model against the block, at every fine code of `windows` and at `codes`."""
    text, sizes, _ = read_netlist(netlist_path)
    model_folder = Path(model_folder)
    model = load_model(model_folder / "model.json")
    full = 2 ** sizes[0] - 1
    wanted = [Code(coarse, medium, fine) for coarse, medium in windows
              for fine in range(full + 1)] + list(codes)
    for temperature in temperatures:
        run = Path(folder) / f"check_{temperature:g}"
        pairs = {}
        with FitBench(ngspice.header(CORNER, temperature), text, run / "block", sizes,
                      temperature) as block, \
                ModelBench(model_folder / f"{MODULE}.osdi", run / "model", sizes,
                           temperature) as bench:
            for code in wanted:
                pairs[code] = (bench(code)[0].vref, block(code).vref)
        for coarse, medium in windows:
            top = model.windows[coarse, medium].top
            for name, span in (("fitted span", range(top + 1)), ("every code", range(full + 1))):
                worst = worst_code(pairs, [Code(coarse, medium, fine) for fine in span])
                modelled, real = pairs[worst]
                print(f"{temperature:g} C window ({coarse}, {medium}) {name} 0 to "
                      f"{span[-1]}: worst {(modelled - real) * 1e3:+.4f} mV at fine "
                      f"{worst.fine} (block {real:.6f} V)", file=out)
        for code in codes:
            modelled, real = pairs[code]
            print(f"{temperature:g} C {code}: model {modelled:.6f} V, block {real:.6f} V, "
                  f"{(modelled - real) * 1e3:+.4f} mV", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", nargs="?", default="fit", choices=("fit", "check"))
    parser.add_argument("--netlist", default="build/extracted/camref.spice")
    parser.add_argument("--out", default="build/veriloga")
    parser.add_argument("--folder", default="build/model_fit", help="ngspice run folders")
    parser.add_argument("--jobs", type=int, default=2,
                        help="ngspice processes for the temperatures after the first")
    parser.add_argument("--model", default="build/veriloga", help="check: the fitted model")
    parser.add_argument("--temperature", type=float, nargs="+", default=[REFERENCE])
    parser.add_argument("--window", type=int, nargs=2, action="append", default=[])
    parser.add_argument("--code", type=int, nargs=3, action="append", default=[])
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if arguments.command == "check":
            check(arguments.model, arguments.netlist, arguments.temperature, arguments.window,
                  [Code(*code) for code in arguments.code], arguments.folder)
        else:
            model, points = fit_block(arguments.netlist, arguments.out, arguments.folder,
                                      arguments.jobs)
            summary(model, points)
            print(f"wrote {Path(arguments.out) / (MODULE + '.va')} and compiled it in "
                  f"{time.monotonic() - start:.1f} s")
    except (FitError, SearchError, KitError, ngspice.NgspiceError,
            picked_codes.CodesError) as error:
        print(f"model_fit failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
