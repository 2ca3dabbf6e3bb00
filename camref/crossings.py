"""The crossing study: the shortest benches where transistor, resistor, temperature and supply spreads meet.

    python -m camref.crossings --out build/crossings            run and print
    python -m camref.crossings --out build/crossings --write    also write doc/crossings.rst
"""

import argparse
import io
import json
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, characterise, codes as picked_codes, ngspice
from .blocks.generator import Block
from .characterise import BenchError, settle_time
from .kit import KitError
from .report import table
from .search import Bench, Memo, SearchError, calibrate, medium_steps

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "crossings.rst"
LIMITS = ROOT / "signoff" / "camref.limits.toml"
COMMAND = "python -m camref.crossings --out build/crossings --write"

# one ngspice process a worker; the machine is shared with CI
WORKERS = 4

SUPPLY = 1.8
HELD_TARGET = bench.HELD_TARGET
BAND = bench.BAND
RAMP = bench.RAMP
AFTER = 4e-3                    # s of transient after the supply is back, as in the committed study

PROBE = 100e-12                 # A into vref, either sign
SHIFT = 1e-3                    # V, the move of vref that sets the largest load
LINE_SUPPLIES = (1.6, 1.7, 1.8, 1.9, 2.0)

POWER_POINTS = (("tt", 27), ("ss", -20), ("ff", 85))
RAMPS = (1e-3, 10e-3)
DIP_LEVELS = (0.6, 0.0)
DIP_START = 3e-3
DIP_LENGTH = 100e-6
EDGE = 10e-6

ROWS = ("bias_current", "supply_current", "coverage", "medium_step", "startup")
LABELS = {"bias_current": "I_BIAS", "supply_current": "supply current", "coverage": "coverage",
          "medium_step": "medium step", "startup": "settling"}


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    group: str
    corner: str
    temperature: int
    resistor: str
    supply: float

    @property
    def key(self):
        return f"{self.corner}_{self.temperature}_{self.resistor}_{self.supply:g}"


CASES = (
    Case("slow and cold", "ss", -20, "high", 1.8),
    Case("slow and cold", "fs", -20, "high", 1.8),
    Case("fast and hot at low supply", "ff", 85, "low", 1.6),
    Case("fast and hot at low supply", "sf", 85, "low", 1.6),
    Case("passives against transistors", "ss", -20, "low", 1.8),
    Case("passives against transistors", "ss", 85, "low", 1.8),
    Case("passives against transistors", "ff", -20, "high", 1.8),
    Case("passives against transistors", "ff", 85, "high", 1.8),
    Case("supply range", "tt", 27, "nominal", 1.6),
    Case("supply range", "tt", 27, "nominal", 2.0),
)


# limits

def limits(path=LIMITS):
    """{row: (least, largest)} of the specification's rows that the cases are judged by."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no specification at {path}")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"cannot read {path}: {error}") from None
    found = {}
    for name in ROWS:
        rows = [spec for spec in specs if spec.get("name") == name]
        if len(rows) != 1:
            raise CrossingError(f"{path} holds {len(rows)} rows named {name}, not one")
        low, high = rows[0].get("min"), rows[0].get("max")
        if low is None and high is None:
            raise CrossingError(f"the row {name} has no limit")
        for value in (low, high):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise CrossingError(f"the row {name} has a limit {value!r} that is not a number")
        found[name] = (low, high)
    return found


def finite(value, what="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{what} {value!r} is not a finite number")
    return float(value)


def verdict(value, low=None, high=None):
    """'pass' when `value` lies within the limits given, 'fail' otherwise."""
    value = finite(value)
    if low is None and high is None:
        raise CrossingError("a verdict needs a limit")
    inside = (low is None or value >= finite(low, "limit")) and \
             (high is None or value <= finite(high, "limit"))
    return "pass" if inside else "fail"


def extremes(values):
    """(least, largest) of a list of figures."""
    values = [finite(value) for value in values]
    if not values:
        raise CrossingError("no figures to take the extremes of")
    return min(values), max(values)


# measurements

def output_resistance(first, second):
    """dV/dI of vref from two (current into vref, vref) points."""
    (current_1, volts_1), (current_2, volts_2) = first, second
    current_1, current_2 = finite(current_1, "current"), finite(current_2, "current")
    volts_1, volts_2 = finite(volts_1, "vref"), finite(volts_2, "vref")
    if current_1 == current_2:
        raise CrossingError(f"two points at the same current {current_1} A give no slope")
    resistance = (volts_2 - volts_1) / (current_2 - current_1)
    if resistance <= 0:
        raise CrossingError(f"vref falls as current goes in ({resistance:.3g} Ohm)")
    return resistance


def largest_load(resistance, shift=SHIFT):
    """The DC current that moves vref by `shift` through `resistance`."""
    resistance = finite(resistance, "resistance")
    if resistance <= 0:
        raise CrossingError(f"output resistance {resistance} Ohm must be positive")
    return finite(shift, "shift") / resistance


def settle_after(times, values, final, back, band=BAND):
    """(time after `back` at which vref last lies outside the band, settled)."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise CrossingError(f"a waveform needs equal time and value rows, not {times.shape} "
                            f"and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise CrossingError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise CrossingError("the waveform's times do not rise")
    back = finite(back, "time")
    if not times[0] <= back < times[-1]:
        raise CrossingError(f"the supply is back at {back:g} s, outside the waveform "
                            f"({times[0]:g} to {times[-1]:g} s)")
    final = finite(final, "final value")
    return settle_time(times, values, final, band, back)


def dip_wave(level, supply=SUPPLY):
    """Power-up, then the supply falls to `level` in EDGE, stays DIP_LENGTH and rises in EDGE."""
    start, low_end = DIP_START + EDGE, DIP_START + EDGE + DIP_LENGTH
    return ((0, 0), (RAMP, supply), (DIP_START, supply), (start, level), (low_end, level),
            (low_end + EDGE, supply))


def back_of(wave):
    return wave[-1][0]


# runs

def sizes_of(block):
    generator = block.generator
    return generator.bits, generator.diodes, generator.medium_bits


def reference_run(block, case, folder, kit):
    result = characterise.point_run(block.reference, case.corner, case.temperature, folder, kit,
                                    resistor=case.resistor, supply=case.supply, tempered=True)
    return {name: result[name] for name in ("iref", "ia", "idd", "startup", "settle_a",
                                            "settle_b", "settled_a", "settled_b")}


def calibration_run(block, corner, temperature, resistor, supply, folder, kit):
    bits, diodes, levels = sizes_of(block)
    header = ngspice.header(corner, temperature, kit, resistor=resistor)
    with Bench(header, block.netlist(), folder, bits, diodes, levels, supply=supply,
               temperature=temperature) as measure:
        memo = Memo(measure)
        results = calibrate(memo, bits, diodes, levels, out=io.StringIO())
        steps = [step for level in medium_steps(memo, diodes, levels).values() for step in level]
    return {"ibias": [reading.ibias for _, _, reading, _ in results],
            "idd": [reading.idd for _, _, reading, _ in results],
            "errors": [error for _, _, _, error in results],
            "steps": steps, "simulations": len(memo.known)}


def startup_run(block, code, corner, temperature, resistor, supply, folder, kit, wave=None):
    header = ngspice.header(corner, temperature, kit, resistor=resistor)
    wave = wave or ((0, 0), (RAMP, supply))
    final, written = bench.transient(header, block.netlist(), sizes_of(block), code, folder,
                                     temperature, supply=supply, wave=wave,
                                     end=back_of(wave) + AFTER)
    times, values = written[:, 0], written[:, 1]
    settle, settled = settle_after(times, values, final, back_of(wave))
    result = {"final": final, "settle": settle, "settled": settled,
              "last": float(values[-1]), "back": back_of(wave)}
    if len(wave) > 2:
        before = times <= DIP_START
        _, ready = settle_after(times[before], values[before], final, RAMP)
        during = (times >= DIP_START) & (times <= back_of(wave))
        result.update(ready=ready, lowest=float(values[during].min()))
    return result


def resistance_run(block, code, corner, temperature, folder, kit):
    header = ngspice.header(corner, temperature, kit)
    text = bench.deck(header, block.netlist(), code, sizes_of(block), temperature=temperature,
                      title="output resistance", extra=("IPROBE 0 vref dc 0",))
    points = []
    with ngspice.Session(text, folder) as session:
        for current in (-PROBE, PROBE):
            session.command(f"alter IPROBE dc = {current:g}")
            points.append((current, bench.operating_point(session, code)["vref"]))
    resistance = output_resistance(*points)
    return {"resistance": resistance, "load": largest_load(resistance),
            "vref": (points[0][1] + points[1][1]) / 2}


def line_run(block, code, supply, folder, kit):
    text = bench.deck(ngspice.header("tt", 27, kit), block.netlist(), code, sizes_of(block),
                      supply=supply, temperature=27, title="line")
    with ngspice.Session(text, folder) as session:
        return {"vref": bench.operating_point(session, code, supply)["vref"]}


def run(folder, kit="sky130A", jobs=WORKERS):
    """Every bench of the study, one ngspice process a task; returns the raw results."""
    folder = Path(folder)
    block = Block.from_sizes(kit=kit)
    codes = picked_codes.load(picked_codes.PATH, *sizes_of(block))
    held = codes[HELD_TARGET]
    tasks = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, WORKERS))) as pool:

        def submit(name, function, *arguments, **options):
            tasks[name] = pool.submit(function, *arguments, kit=kit, **options)

        # cases
        for case in CASES:
            place = folder / case.key
            submit(("calibration", case.key), calibration_run, block, case.corner,
                   case.temperature, case.resistor, case.supply, place / "calibration")
            submit(("reference", case.key), reference_run, block, case, place / "reference")
            submit(("startup", case.key), startup_run, block, held, case.corner,
                   case.temperature, case.resistor, case.supply, place / "startup")

        # supply row
        for supply in LINE_SUPPLIES:
            submit(("line", supply), line_run, block, held, supply, folder / f"line_{supply:g}")
            if f"tt_27_nominal_{supply:g}" not in {case.key for case in CASES}:
                submit(("calibration", f"tt_27_nominal_{supply:g}"), calibration_run, block,
                       "tt", 27, "nominal", supply, folder / f"tt_27_nominal_{supply:g}")

        # output resistance
        for corner in ngspice.CORNERS:
            for temperature in ngspice.TEMPERATURES:
                for target in sorted(codes):
                    submit(("resistance", corner, temperature, target), resistance_run, block,
                           codes[target], corner, temperature,
                           folder / f"resistance_{corner}_{temperature}_{target:g}")

        # power-up
        for corner, temperature in POWER_POINTS:
            for ramp in RAMPS:
                submit(("ramp", corner, temperature, ramp), startup_run, block, held, corner,
                       temperature, "nominal", SUPPLY,
                       folder / f"ramp_{corner}_{temperature}_{ramp * 1e3:g}ms",
                       wave=((0, 0), (ramp, SUPPLY)))
            for level in DIP_LEVELS:
                submit(("dip", corner, temperature, level), startup_run, block, held, corner,
                       temperature, "nominal", SUPPLY,
                       folder / f"dip_{corner}_{temperature}_{level:g}v", wave=dip_wave(level))

        results = {}
        for name, future in tasks.items():
            try:
                results[name] = future.result()
            except (BenchError, CrossingError, SearchError, KitError, ngspice.NgspiceError) as error:
                results[name] = {"error": str(error)}
    return results


# figures

def case_figures(results, case, rows):
    """{row: (figure text, verdict)} of one case."""
    calibration = results[("calibration", case.key)]
    startup = results[("startup", case.key)]
    figures = {}
    if "error" in calibration:
        for row in ("bias_current", "supply_current", "coverage", "medium_step"):
            figures[row] = (f"did not run ({calibration['error']})", "fail")
    else:
        low, high = extremes([value * 1e9 for value in calibration["ibias"]])
        figures["bias_current"] = (f"{low:.2f} to {high:.2f}", worse(verdict(low, *rows["bias_current"]),
                                                                     verdict(high, *rows["bias_current"])))
        _, most = extremes([value * 1e9 for value in calibration["idd"]])
        figures["supply_current"] = (f"{most:.1f}", verdict(most, *rows["supply_current"]))
        _, error = extremes([abs(value) * 1e3 for value in calibration["errors"]])
        figures["coverage"] = (f"{error:.2f}", verdict(error, *rows["coverage"]))
        low, high = extremes([value * 1e3 for value in calibration["steps"]])
        figures["medium_step"] = (f"{low:.2f} to {high:.2f}",
                                  worse(verdict(low, *rows["medium_step"]),
                                        verdict(high, *rows["medium_step"])))
    if "error" in startup:
        figures["startup"] = (f"did not run ({startup['error']})", "fail")
    elif not startup["settled"]:
        figures["startup"] = (f"not settled in {startup['settle'] * 1e3:.1f}", "fail")
    else:
        settle = startup["settle"] * 1e3
        figures["startup"] = (f"{settle:.3f}", verdict(settle, *rows["startup"]))
    return figures


def worse(*verdicts):
    return "fail" if "fail" in verdicts else "pass"


def power_rows(results, rows):
    """(point, case, figure text, verdict) of every power-up case."""
    limit = rows["startup"]
    out = []
    for corner, temperature in POWER_POINTS:
        names = [(f"{ramp * 1e3:g} ms ramp", ("ramp", corner, temperature, ramp)) for ramp in RAMPS]
        names += [(f"dip to {level:g} V", ("dip", corner, temperature, level)) for level in DIP_LEVELS]
        for label, name in names:
            result = results[name]
            if "error" in result:
                out.append((corner, temperature, label, f"did not run ({result['error']})", "fail"))
                continue
            settle = result["settle"] * 1e3
            if not result["settled"]:
                text = (f"not settled {settle:.1f} ms after the supply is back, vref "
                        f"{result['last']:.4f} V against {result['final']:.4f} V")
                judged = "fail"
            else:
                text = f"{settle:.3f}"
                judged = verdict(settle, *limit)
            if result.get("ready") is False:
                text += ", not settled before the dip"
                judged = "fail"
            out.append((corner, temperature, label, text, judged))
    return out


def failures(results, rows):
    lines = []
    for case in CASES:
        for row, (text, judged) in case_figures(results, case, rows).items():
            if judged == "fail":
                lines.append(f"{case.corner} {case.temperature} C, resistor {case.resistor}, "
                             f"{case.supply:.1f} V: {LABELS[row]} {text}")
    for corner, temperature, label, text, judged in power_rows(results, rows):
        if judged == "fail":
            lines.append(f"power-up {corner} {temperature} C, {label}: {text}")
    for name, result in results.items():
        if name[0] in ("resistance", "line", "reference") and "error" in result:
            lines.append(f"{' '.join(str(part) for part in name)}: {result['error']}")
    return lines


# document

def run_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "camref", "benches"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"cannot name the commit of the run: {error}") from None
    return commit + (" with uncommitted changes" if dirty else "")


def cell(figure):
    text, judged = figure
    return f"{text} ({judged})"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"{high:g} at most" if high is not None else f"{low:g} at least"


def document(results, rows, meta):
    held = meta["codes"][f"{HELD_TARGET:g}"]
    out = [f".. Generated by ``{COMMAND}`` (``make crossings``). Edit the generator and run it "
           "again.", "",
           "Crossings", "=========", "",
           "The block is signed off at the five transistor corners with the resistor at its "
           "nominal corner and VDD at 1.8 V. This study runs the shortest bench of each block "
           "where those spreads cross: slow transistors in the cold with a high resistor, fast "
           "transistors hot at 1.6 V with a low resistor, each far transistor corner against the "
           "opposite resistor corner, and the supply at both ends of the line row. The reference "
           "gets its operating point and start-up on the bench of Current reference, and the "
           "block gets the calibration search over the 71 targets and the start-up bench at the "
           "code held for 1.2 V, as in Block benches. A low or high resistor is a model section "
           "of the project's own that includes the kit's files, and every bench puts the strips' "
           "tc1 and tc2 back.", "",
           f"Every figure below comes from one run of ``{COMMAND}`` on commit {meta['commit']}, "
           f"{meta['runs']} ngspice runs with at most {meta['workers']} at once, which took "
           f"{meta['minutes']:.0f} minutes. The held code is {held}. The study runs once, outside "
           "CI.", "",
           "Cases", "-----", "",
           "I_BIAS and the supply current are taken at every code that the search picks, the "
           "coverage is the largest distance from a target to its code, and the medium steps "
           "are those of every coarse code within headroom. Settling is the time after the end "
           "of the 10 us supply ramp at which vref last lies outside 1% of its operating-point "
           "value. Each figure is judged against its row of the specification.", ""]
    header = ["Case", "Corner", "T (C)", "Resistor", "VDD (V)", "I_BIAS (nA)", "Supply (nA)",
              "Coverage (mV)", "Medium step (mV)", "Settling (ms)"]
    body = [["Limit", "", "", "", "", *(limit_text(*rows[row]) for row in ROWS)]]
    for case in CASES:
        figures = case_figures(results, case, rows)
        body.append([case.group, case.corner, case.temperature, case.resistor, f"{case.supply:.1f}",
                     *(cell(figures[row]) for row in ROWS)])
    out += table(header, body)
    missed = [(case, row, figure) for case in CASES
              for row, figure in case_figures(results, case, rows).items() if figure[1] == "fail"]
    if missed:
        out += ["The cases that fail are:", ""]
        out += [f"* {case.corner} {case.temperature} C with the {case.resistor} resistor at "
                f"{case.supply:.1f} V, {LABELS[row]}: {figure[0]}." for case, row, figure in missed]
        out.append("")
    else:
        out += ["Every case passes every row.", ""]

    out += ["The reference alone", "-------------------", "",
            "Both outputs are held at 0.6 V. Settling is the later of the two outputs after the "
            "10 us ramp, in a 10 ms transient from zero.", ""]
    body = []
    for case in CASES:
        reference = results[("reference", case.key)]
        if "error" in reference:
            body.append([case.corner, case.temperature, case.resistor, f"{case.supply:.1f}",
                         f"did not run ({reference['error']})", "", "", ""])
            continue
        settled = reference["settled_a"] and reference["settled_b"]
        settle = max(reference["settle_a"], reference["settle_b"]) * 1e6
        body.append([case.corner, case.temperature, case.resistor, f"{case.supply:.1f}",
                     f"{reference['iref'] * 1e9:.2f}", f"{reference['idd'] * 1e9:.1f}",
                     f"{reference['startup'] * 1e12:.2f}",
                     f"{settle:.1f}" + ("" if settled else " (not settled)")])
    out += table(["Corner", "T (C)", "Resistor", "VDD (V)", "I_REF (nA)", "Supply (nA)",
                  "Start-up branch (pA)", "Settling (us)"], body)

    out += ["Output resistance of vref", "-------------------------", "",
            f"A test current source drives {PROBE * 1e12:g} pA into vref and then out of it at "
            "the operating point, with the resistor nominal and VDD at 1.8 V, and the output "
            f"resistance is the change of vref over the change of current. The largest load is "
            f"the DC current that moves vref by {SHIFT * 1e3:g} mV.", ""]
    body = []
    loads = []
    for corner in ngspice.CORNERS:
        for temperature in ngspice.TEMPERATURES:
            row = [corner, temperature]
            for target in sorted(meta["targets"]):
                result = results[("resistance", corner, temperature, target)]
                if "error" in result:
                    row += ["did not run", ""]
                    continue
                row += [f"{result['resistance'] * 1e-6:.2f}", f"{result['load'] * 1e12:.1f}"]
                loads.append((result["load"], corner, temperature, target))
            body.append(row)
    targets = sorted(meta["targets"])
    out += table(["Corner", "T (C)", *(name for target in targets for name in
                                      (f"{target:g} V code (MOhm)", f"Largest load (pA)"))], body)
    if loads:
        load, corner, temperature, target = min(loads)
        out += [f"The smallest of these loads is {load * 1e12:.1f} pA, at the {target:g} V code at "
                f"{corner} {temperature} C.", ""]

    out += ["Supply", "------", "",
            "vref at the held code at tt and 27 C, with the set code bits on the supply, next to "
            "the largest coverage error of the search run at the same supply.", ""]
    body = []
    values = {}
    for supply in LINE_SUPPLIES:
        line = results[("line", supply)]
        name = ("calibration", f"tt_27_nominal_{supply:g}")
        calibration = results[name]
        if "error" in calibration:
            coverage = "did not run"
        else:
            _, worst = extremes([abs(error) * 1e3 for error in calibration["errors"]])
            coverage = cell((f"{worst:.2f}", verdict(worst, *rows["coverage"])))
        if "error" in line:
            body.append([f"{supply:.1f}", f"did not run ({line['error']})", coverage])
            continue
        values[supply] = line["vref"]
        body.append([f"{supply:.1f}", f"{line['vref']:.5f}", coverage])
    out += table(["VDD (V)", "vref (V)", "Worst coverage (mV)"], body)
    if LINE_SUPPLIES[0] in values and LINE_SUPPLIES[-1] in values:
        slope = bench.slope((LINE_SUPPLIES[0], LINE_SUPPLIES[-1]),
                            (values[LINE_SUPPLIES[0]], values[LINE_SUPPLIES[-1]]))
        out += [f"vref moves by {slope * 1e3:.1f} mV/V from {LINE_SUPPLIES[0]:g} to "
                f"{LINE_SUPPLIES[-1]:.1f} V. The search makes up for that move, since the loop "
                "calibrates at the supply the block sees.", ""]

    out += ["Power-up", "--------", "",
            f"The block holds the 1.2 V code with the resistor nominal, and the set code bits "
            f"follow vdd. A ramp case rises from 0 V to 1.8 V in the time given. A dip case "
            f"powers up in 10 us, and at {DIP_START * 1e3:g} ms the supply falls in "
            f"{EDGE * 1e6:g} us to the level given, stays there {DIP_LENGTH * 1e6:g} us and comes "
            f"back in {EDGE * 1e6:g} us. A case passes when vref stays within 1% of its "
            f"operating-point value no later than {rows['startup'][1]:g} ms after the supply is "
            "back at 1.8 V, and a settling time of zero means that vref was inside that band "
            "when the supply got there. A dip case also needs vref settled before the dip.", ""]
    out += table(["Corner", "T (C)", "Case", "Settling after the supply is back (ms)", "Verdict"],
                 [list(row) for row in power_rows(results, rows)])
    return "\n".join(out).rstrip() + "\n"


# results on disk

def encode(results):
    return [{"name": list(name), "result": result} for name, result in results.items()]


def decode(entries):
    return {tuple(entry["name"]): entry["result"] for entry in entries}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--write", action="store_true", help="write doc/crossings.rst")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    started = time.monotonic()
    try:
        rows = limits()
        commit = run_name()
        block = Block.from_sizes(kit=arguments.kit)
        codes = picked_codes.load(picked_codes.PATH, *sizes_of(block))
        results = run(out, arguments.kit, arguments.jobs)
    except (CrossingError, BenchError, SearchError, KitError, ngspice.NgspiceError,
            picked_codes.CodesError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    meta = {"commit": commit, "runs": len(results), "workers": min(arguments.jobs, WORKERS),
            "minutes": (time.monotonic() - started) / 60,
            "codes": {f"{target:g}": str(code) for target, code in codes.items()},
            "targets": sorted(codes)}
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps({"meta": meta, "results": encode(results)},
                                                 indent=1, default=float))
    found = failures(results, rows)
    for line in found:
        print(f"fail: {line}")
    print(f"{len(results)} ngspice runs in {meta['minutes']:.1f} minutes, {len(found)} failing")
    if arguments.write:
        DOCUMENT.write_text(document(results, rows, meta))
        print(f"wrote {DOCUMENT}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
