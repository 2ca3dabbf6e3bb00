"""What the wires' resistance does to the block: camref extracted with and without it.

signoff signs camref off on the netlist that Magic extracts with wiring capacitance only. This
study extracts it once more with wire resistance (parasitics = "rc", in a copy of the
configuration under build/), and compares vref and I_BIAS of both netlists at the picked codes
and the lowest and highest code, at three corner points.

    python -m camref.wire_resistance --out build/wire_resistance            run and print
    python -m camref.wire_resistance --out build/wire_resistance --commit C --write
                                                                            also write the section
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes as picked_codes
from . import ngspice, report
from .kit import KitError
from .search import Bench, Code, SearchError, netlist_bits

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "calibration.rst"
CONFIG = ROOT / "signoff" / "camref.toml"
COMMAND = "python -m camref.wire_resistance --out build/wire_resistance --write"
HEADING = "Wire resistance"
POINTS = (("tt", 27), ("ss", -20), ("ff", 85))
# vref may move by a tenth of an LSB (about 0.29 mV) before the wires' resistance would count
ALLOWED_MOVE = 0.29e-3
# the fewest codes that the calibration bench read at a corner point in CI on commit d75691a,
# before the second pass, which only adds readings
CALIBRATION_CODES = 144
# the corner points at which signoff runs the calibration bench
CORNER_POINTS = 24
# the cores of the machine that runs CI
CORES = 8
CELL_LINE = re.compile(r'^name = "camref"$', re.MULTILINE)


class StudyError(RuntimeError):
    pass


def rc_config(text):
    """The configuration with camref extracted with wire resistance."""
    if len(CELL_LINE.findall(text)) != 1:
        raise StudyError("the configuration has no single [[cell]] camref")
    if "parasitics" in text:
        raise StudyError("the configuration already sets parasitics; the study adds its own")
    return CELL_LINE.sub('name = "camref"\nparasitics = "rc"', text)


def extract(folder, config):
    """Extract camref with the configuration `config` into folder/<its stem>; returns the
    netlist's text."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    into = folder / config.stem
    written = into / "camref.spice"
    written.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", str(config), "camref", "--to", str(into)],
                            cwd=ROOT, capture_output=True, text=True)
    log = folder / f"{config.stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not written.is_file():
        raise StudyError(f"signoff extract with {config} failed; see {log}")
    return written.read_text()


def codes_to_read(bits, diodes, levels):
    picked = picked_codes.load(bits=bits, diodes=diodes, levels=levels)
    return {"lowest": Code(0, 0, 0), **{f"{target:g} V": code for target, code in
                                        sorted(picked.items())},
            "highest": Code(diodes, levels, 2 ** bits - 1)}


def point_run(netlists, corner, temperature, folder):
    """{netlist: {code label: (vref, ibias)}} and seconds an operating point, at one point."""
    found, seconds = {}, {}
    for label, text in netlists.items():
        bits, diodes, levels = netlist_bits(text)
        with Bench(ngspice.header(corner, temperature), text,
                   Path(folder) / f"{corner}_{temperature}_{label}", bits, diodes, levels,
                   temperature=temperature, starved=True) as bench:
            readings = {}
            start = time.monotonic()
            for name, code in codes_to_read(bits, diodes, levels).items():
                reading = bench(code)
                readings[name] = (reading.vref, reading.ibias)
            seconds[label] = (time.monotonic() - start) / len(readings)
        found[label] = readings
    return {"corner": corner, "temperature": temperature, "readings": found, "seconds": seconds}


def moves(result):
    """Largest |vref move| (V) and |I_BIAS move| (share) from C to RC at one point."""
    capacitance, resistance = result["readings"]["c"], result["readings"]["rc"]
    if set(capacitance) != set(resistance):
        raise StudyError("the two netlists were read at different codes")
    vref = max(abs(resistance[name][0] - capacitance[name][0]) for name in capacitance)
    ibias = max(abs(resistance[name][1] / capacitance[name][1] - 1) for name in capacitance)
    return vref, ibias


def section(results, sizes, commit):
    rows = []
    for result in results:
        vref, ibias = moves(result)
        rows.append([f"{result['corner']} {result['temperature']}",
                     f"{vref * 1e6:.1f}", f"{ibias * 100:.3f}",
                     f"{result['seconds']['c']:.2f}", f"{result['seconds']['rc']:.1f}"])
    worst = max(moves(result)[0] for result in results)
    fastest = min(result["seconds"]["rc"] for result in results)
    out = [HEADING, "-" * len(HEADING), "",
           "signoff signs camref off on the netlist that Magic extracts with wiring "
           "capacitance only. Extracted with wire resistance as well, camref gives "
           f"{sizes['resistors']} resistors and {sizes['capacitors']} capacitors, and an "
           f"operating point took at least {fastest:.1f} s (the mean over the codes read, the "
           "first operating point included), so the calibration bench, which reads "
           f"{CALIBRATION_CODES} codes or more at each corner point, would take at least "
           f"{CALIBRATION_CODES * fastest / 60:.0f} minutes at each corner point, "
           f"{CORNER_POINTS * CALIBRATION_CODES * fastest / 3600:.0f} hours for the "
           f"{CORNER_POINTS}, or "
           f"{CORNER_POINTS * CALIBRATION_CODES * fastest / 3600 / CORES:.1f} hours on {CORES} "
           "cores, where CI has an hour in all. This study reads both netlists at the lowest code, the codes picked for "
           "0.5 V and 1.2 V and the highest code. The currents are tens of nanoamps, so the "
           f"wires drop microvolts. The figures come from one run of ``{COMMAND}`` on commit "
           f"{commit}.", ""]
    out += report.table(["Point", "Largest vref move (uV)", "Largest I_BIAS move (%)",
                         "Operating point, C only (s)", "Operating point, RC (s)"], rows)
    if worst <= ALLOWED_MOVE:
        out += [f"vref moves at most {worst * 1e6:.1f} uV, under a tenth of an LSB "
                f"({ALLOWED_MOVE * 1e3:.2f} mV)."]
    else:
        out += [f"Miss: vref moves {worst * 1e6:.1f} uV, more than a tenth of an LSB "
                f"({ALLOWED_MOVE * 1e3:.2f} mV)."]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/wire_resistance")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--commit", default=None,
                        help="the commit whose layout is extracted, named in the section")
    parser.add_argument("--write", action="store_true",
                        help=f"write the section {HEADING!r} of doc/calibration.rst")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out).resolve()
    try:
        if arguments.write and not arguments.commit:
            raise StudyError("--write needs --commit, the commit whose layout is extracted")
        folder.mkdir(parents=True, exist_ok=True)
        rc = folder / "camref_rc.toml"
        rc.write_text(rc_config(CONFIG.read_text()))
        netlists = {"c": extract(folder, CONFIG), "rc": extract(folder, rc)}
        sizes = {"resistors": sum(line[:1] in "Rr" for line in netlists["rc"].splitlines()),
                 "capacitors": sum(line[:1] in "Cc" for line in netlists["rc"].splitlines())}
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda point: point_run(netlists, *point, folder), POINTS))
        text = section(results, sizes, arguments.commit or "(not named)")
    except (StudyError, SearchError, KitError, ngspice.NgspiceError,
            picked_codes.CodesError) as error:
        print(f"wire resistance study failed: {error}", file=sys.stderr)
        return 1
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    print(text)
    if arguments.write:
        DOCUMENT.write_text(report.with_section(DOCUMENT.read_text(), HEADING, text))
        print(f"wrote {DOCUMENT}")
    return 0 if max(moves(result)[0] for result in results) <= ALLOWED_MOVE else 1


if __name__ == "__main__":
    sys.exit(main())
