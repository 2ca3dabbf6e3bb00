"""The document Block benches, written from the figures of a whole `signoff run`.

    python -m camref.block_report                 read build/signoff/camref and print
    python -m camref.block_report --write         also write doc/block_benches.rst
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, codes, ngspice
from .blocks.current_reference import CurrentReference
from .characterise import SAMPLES, SEED, BenchError, mismatch_run
from .kit import KitError
from .report import table
from .search import HOLD

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "block_benches.rst"
COMMAND = "python -m camref.block_report --write"
RUN = "signoff run signoff/camref.toml"

# the five transistor corners, then the three that pair one with a resistor corner
POINTS = [(corner, temperature)
          for corner in ("tt", "ss", "ff", "sf", "fs", "ss_res_high", "ff_res_low", "fs_res_low")
          for temperature in (-20, 27, 85)]
CALIBRATION = ("supply_current", "bias_current", "coverage", "medium_step")
STRETCH = ("line_sensitivity", "noise", "temperature_coefficient")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(ValueError):
    pass


def read_values(folder):
    """{row: {where: [values]}} from signoff's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"no figures at {path}; run `{RUN}` first")
    values = {}
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise ReportError(f"{path} has no row, where and value columns")
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: cannot read the value {row['value']!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: value {row['value']!r} is not finite")
        values.setdefault(row["row"], {}).setdefault(row["where"], []).append(value)
    return values


# signoff's netlist column: what each figure was simulated on
NETLISTS = {"layout": "the netlist extracted from the block's layout",
            "schematic": "the block's schematic"}


def read_netlist(folder):
    """What the run simulated, from the netlist column of spec/values.csv; one kind only."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"no figures at {path}; run `{RUN}` first")
    with path.open() as stream:
        kinds = {row.get("netlist") for row in csv.DictReader(stream)}
    if len(kinds) != 1 or not kinds <= set(NETLISTS):
        raise ReportError(f"{path} names no single netlist that the run simulated: "
                          f"{sorted(map(str, kinds))}")
    return kinds.pop()


def at_point(values, row, corner, temperature):
    where = f"{corner} temp={temperature}"
    found = values.get(row, {}).get(where)
    if not found:
        raise ReportError(f"row {row} has no figure at {where}")
    return found


def read_samples(folder, samples=SAMPLES):
    """I_BIAS and iout of every mc sample, in nA, from the bench's own lines."""
    found = {"ibias_na": [], "iout_na": []}
    for sample in range(1, samples + 1):
        log = Path(folder) / "spec" / "mc" / f"tt_sample_{sample}" / "command.log"
        if not log.is_file():
            raise ReportError(f"no log of mc sample {sample} at {log}")
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) in found:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ReportError(f"{log}: cannot read {line.strip()!r}") from None
        if set(figures) != set(found):
            raise ReportError(f"mc sample {sample} printed {sorted(figures)}, not ibias_na and iout_na")
        for name, value in figures.items():
            found[name].append(value)
    return {name: np.array(value) for name, value in found.items()}


def agreement(block, reference):
    """Mean difference in standard errors, and the ratio of the two sigma over mean."""
    error = math.sqrt(np.var(block, ddof=1) / len(block) + np.var(reference, ddof=1) / len(reference))
    spread = (np.std(block, ddof=1) / np.mean(block)) / (np.std(reference, ddof=1) / np.mean(reference))
    return (np.mean(block) - np.mean(reference)) / error, spread


def document(values, samples, reference, netlist="layout", commit="(not named)"):
    picked = codes.load()
    out = ["Block benches", "=============", "",
           "The block camref is simulated at a held code by the benches of ``camref/bench.py``, "
           "which signoff runs as commands on the block's netlist. Each bench holds gen_vss at 0 V "
           f"and iout at {HOLD:g} V through sources, so I_BIAS and iout are read as source "
           "currents, and a set code bit is driven from the supply. The strips of res_xhigh_po "
           "are lengthened or shortened by the tc1 and tc2 of the kit's model card before each "
           "run, because ngspice leaves them out of the strip's equation. Every operating point "
           "must be physical (I_BIAS inside 10 to 40 nA, vref below vdd and a positive supply "
           "current). A point that is not is solved once more by gmin stepping in the same "
           "ngspice process, the retry is printed, and a point still unphysical fails the bench. "
           "The core must then be in its on state, so a run that lands in the zero state fails "
           "instead of printing a small current.", "",
           "The codes come from ``camref/codes.toml``, which ``make codes`` writes from the "
           "search at tt and 27 C:", ""]
    out += table(["Target (V)", "Coarse", "Medium", "Fine"],
                 [[f"{target:g}", code.coarse, code.medium, code.fine]
                  for target, code in sorted(picked.items())])
    out += [f"Every figure below comes from one ``{RUN}`` on {NETLISTS[netlist]} at commit "
            f"{commit}, read back by "
            f"``{COMMAND}`` (``make block-report``). This document is generated, so edit the "
            "generator and run it again.", "",
            "Calibration", "-----------", "",
            "The calibration bench runs the code search for all 71 targets at each corner point. "
            "Supply current and I_BIAS are taken at every picked code, the medium steps at every "
            "coarse code within headroom.", ""]
    rows = []
    for corner, temperature in POINTS:
        supply, bias, error, step = (at_point(values, row, corner, temperature) for row in CALIBRATION)
        rows.append([corner, temperature, f"{max(supply):.1f}", f"{min(bias):.2f} to {max(bias):.2f}",
                     f"{max(error):.3f}", f"{min(step):.2f} to {max(step):.2f}"])
    out += table(["Corner", "T (C)", "Supply, most (nA)", "I_BIAS (nA)", "Coverage, worst (mV)",
                  "Medium step (mV)"], rows)
    worst = {row: [value for where in values.get(row, {}) for value in values[row][where]]
             for row in CALIBRATION}
    out += [f"Over the {len(POINTS)} points the supply current reaches {max(worst['supply_current']):.1f} nA "
            f"against 150 nA, I_BIAS stays within {min(worst['bias_current']):.2f} to "
            f"{max(worst['bias_current']):.2f} nA against 10 to 40 nA, the worst target ends "
            f"{max(worst['coverage']):.2f} mV off against 3 mV, and the medium steps lie between "
            f"{min(worst['medium_step']):.2f} and {max(worst['medium_step']):.2f} mV against 6 to "
            "14 mV.", "",
            "Start-up", "--------", "",
            f"vdd and every set code bit ramp from 0 V to 1.8 V in {bench.RAMP * 1e6:g} us, from a "
            "circuit with no charge anywhere. Both codes run in one ngspice process, which "
            "alters the code sources between them. The final value is the operating point at the "
            "same code with the core on, and settle_ms is the last time after the ramp at which vref "
            "lies outside 1% of it. A run that never enters the band reports its length, "
            f"{bench.RUN * 1e3:g} ms after the ramp.", ""]
    rows = []
    for corner, temperature in POINTS:
        settle = at_point(values, "startup", corner, temperature)
        if len(settle) != len(picked):
            raise ReportError(f"startup printed {len(settle)} figures at {corner} {temperature} C")
        rows.append([corner, temperature, *(f"{value * 1e3:.1f}" for value in settle)])
    out += table(["Corner", "T (C)", *(f"Settling at {target:g} V (us)" for target in sorted(picked))],
                 rows)
    slowest = max(value for where in values["startup"] for value in values["startup"][where])
    out += [f"The slowest start-up settles {slowest * 1e3:.1f} us after the ramp against the 2 ms "
            "allowed.", "",
            "Mismatch", "--------", "",
            f"The mc bench runs one copy of the block a sample, {len(samples['ibias_na'])} samples "
            f"with seeds 1 to {len(samples['ibias_na'])}, at tt and 27 C and the code for 1.2 V. "
            "The reference's own characterisation draws its mismatch the other way, as "
            f"{reference['samples']} copies of the reference in one deck (seed {reference['seed']}), "
            "each copy with its own sample. Both are shown, the second run again by the generator.",
            ""]
    rows = []
    for label, name, key in (("A (I_BIAS)", "ibias_na", "ia"), ("B (iout)", "iout_na", "ib")):
        block = samples[name]
        copies = np.array(reference[key]) * 1e9
        shift, spread = agreement(block, copies)
        rows.append([label, f"{np.mean(block):.2f}", f"{np.std(block, ddof=1) / np.mean(block) * 100:.2f}",
                     f"{np.mean(copies):.2f}", f"{np.std(copies, ddof=1) / np.mean(copies) * 100:.2f}",
                     f"{shift:+.2f}", f"{spread:.2f}"])
    out += table(["Output", "Block mean (nA)", "Block sigma / mean (%)", "Copies mean (nA)",
                  "Copies sigma / mean (%)", "Mean difference (standard errors)",
                  "Ratio of sigma / mean"], rows)
    shifts = [abs(float(row[5])) for row in rows]
    spreads = [float(row[6]) for row in rows]
    # 40 samples estimate sigma to about 11%, so a ratio within 0.75 to 1.33 is about 2 sigma
    agree = max(shifts) < 2 and all(0.75 < ratio < 1.33 for ratio in spreads)
    out += ["The two ways of drawing mismatch " + ("agree" if agree else "do not agree") +
            f": the means differ by at most {max(shifts):.1f} standard errors and the ratio of "
            f"the spreads lies between {min(spreads):.2f} and {max(spreads):.2f}, where 40 samples "
            "estimate a sigma to about 11%. The block's outputs carry the tc put back at 27 C, "
            "which shortens the strips by 0.5% and raises the current by about as much.", "",
            "Stretch rows", "------------", "",
            "Line sensitivity is the change of vref from 1.6 to 2.0 V, with the set code bits "
            "following the supply. Noise is the output noise of vref integrated from 0.1 to 10 Hz "
            "with no load. Drift is the box figure over -20, 27 and 85 C, with the strips' tc put "
            "back at each temperature. All three hold the code for 1.2 V and gate nothing.", ""]
    rows = []
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        row = [corner]
        for name in STRETCH:
            found = values.get(name, {}).get(corner)
            if not found or len(found) != 1:
                raise ReportError(f"row {name} has no single figure at {corner}")
            row.append(f"{found[0]:.1f}")
        rows.append(row)
    out += table(["Corner", "Line (mV/V)", "Noise (uVrms)", "Drift (ppm/C)"], rows)
    out += ["Second simulations", "------------------", "",
            "Each kind of figure is checked once against a deck written without the bench's own "
            "code, at tt and 27 C, by the pytest tests in ``tests/test_bench.py``:", "",
            "* settle_ms at the 1.2 V code against a plain transient with a 0.5 us step, read "
            "from its waveform (``test_settling_against_a_plain_transient``, within 20%);",
            "* the line figure against a dc sweep of the supply with the set bits tied to vdd "
            "(``test_line_sensitivity_against_a_supply_sweep``, within 2%);",
            "* the noise total against the integral of its own spectrum "
            "(``test_noise_total_against_its_own_spectrum``, within 3%);",
            "* the drift figure against a temperature sweep of one operating point, both with the "
            "strips' tc left out because the sweep cannot temper them "
            "(``test_drift_against_a_temperature_sweep``, within 5%);",
            "* the strip's tempered resistance at -20 and 85 C against 1 + tc1 (T - 25) + tc2 "
            "(T - 25)^2 (``tests/test_resistor_temperature.py``, within 1%).", "",
            "The mismatch figures are checked against the reference's own run in the table above."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", default="build/signoff/camref",
                        help="signoff's output folder of a whole run")
    parser.add_argument("--out", default="build/block_report")
    parser.add_argument("--commit", default=None,
                        help="the commit that the run judged, named in the document")
    parser.add_argument("--write", action="store_true", help="write doc/block_benches.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write and not arguments.commit:
            raise ReportError("--write needs --commit, the commit that the run judged")
        values = read_values(arguments.report)
        samples = read_samples(arguments.report)
        reference = mismatch_run(CurrentReference.from_sizes(), Path(arguments.out) / "mismatch",
                                 SAMPLES, SEED)
        text = document(values, samples, reference, read_netlist(arguments.report),
                        arguments.commit or "(not named)")
    except (ReportError, BenchError, codes.CodesError, KitError, ngspice.NgspiceError,
            OSError) as error:
        print(f"block report failed: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.write:
        DOCUMENT.write_text(text)
        print(f"wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
