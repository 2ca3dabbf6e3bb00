"""The code search on the schematic reference joined to the generator extracted from its layout.

    python -m camref.extracted_generator --out build/extracted_generator            run and print
    python -m camref.extracted_generator --out build/extracted_generator --write    also write its
                                                                                    section of
                                                                                    doc/calibration.rst
"""

import argparse
import io
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice, report
from .blocks.generator import Block
from .kit import KitError
from .netlist import render, subckt_ports
from .report import table
from .search import TARGETS, Bench, Code, Memo, SearchError, calibrate, medium_steps

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "calibration.rst"
EXTRACTED = ROOT / "build" / "extracted" / "generator.spice"
COMMAND = "python -m camref.extracted_generator --out build/extracted_generator --write"
EXTRACT = "signoff extract signoff/camref.toml generator"
HEADING = "After extraction of the generator"
POINTS = (("tt", 27), ("ss", -20), ("ff", 85))

# the specification's rows (V, A) and the window margin's fixed part (LSBs)
COVERAGE = 3e-3
STEP = (6e-3, 14e-3)
BIAS = (10e-9, 40e-9)
SUPPLY = 150e-9
WINDOW_LSBS = 2


class StudyError(RuntimeError):
    pass


def joined(block, generator_text):
    """The block's netlist with the extracted generator in place of its schematic."""
    if subckt_ports(generator_text, "generator") != block.generator.ports:
        raise StudyError("the extracted generator's ports differ from the schematic's")
    generator = block.generator
    return render("camref.spice.j2", subcircuits=[block.reference.netlist().rstrip(),
                                                  generator_text.rstrip()],
                  parts=block.parts, bits=generator.bits, diodes=generator.diodes,
                  medium_bits=generator.medium_bits)


def point_run(netlist, corner, temperature, folder, bits, diodes, levels, kit="sky130A"):
    """The search for all 71 targets, the medium steps and every coarse window at one point."""
    with Bench(ngspice.header(corner, temperature, kit), netlist, folder, bits, diodes, levels,
               temperature=temperature) as bench:
        memo = Memo(bench)
        results = calibrate(memo, bits, diodes, levels, out=io.StringIO())
        steps = medium_steps(memo, diodes, levels)
        full = 2 ** bits - 1
        # a window is read to full scale only where it serves a target: far above the
        # headroom output A starves and the bench refuses the reading
        windows = [[memo(Code(coarse, 0, 0)).vref, memo(Code(coarse, levels, full)).vref]
                   for coarse in range(diodes + 1)
                   if Code(coarse, levels, 0) in memo.known
                   and memo(Code(coarse, levels, 0)).vref <= TARGETS[-1]]
        lsb = (memo(Code(0, 0, full)).vref - memo(Code(0, 0, 0)).vref) / full
    if len(results) != len(TARGETS):
        raise StudyError(f"{corner} {temperature} C: {len(results)} of {len(TARGETS)} targets")
    return {"corner": corner, "temperature": temperature,
            "errors": [error for _, _, _, error in results],
            "ibias": [reading.ibias for _, _, reading, _ in results],
            "idd": [reading.idd for _, _, reading, _ in results],
            "steps": {str(coarse): values for coarse, values in steps.items()},
            "windows": windows, "lsb": lsb}


def run(folder, extracted_text, kit="sky130A", jobs=6):
    """Each point on the schematic and on the joined netlist: {"schematic": [...], "extracted": [...]}."""
    block = Block.from_sizes(kit=kit)
    generator = block.generator
    sizes = (generator.bits, generator.diodes, generator.medium_bits)
    netlists = {"schematic": block.netlist(), "extracted": joined(block, extracted_text)}
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: [pool.submit(point_run, text, corner, temperature,
                                      folder / f"{name}_{corner}_{temperature}", *sizes, kit)
                          for corner, temperature in POINTS]
                   for name, text in netlists.items()}
    return {name: [future.result() for future in points] for name, points in futures.items()}


def flat_steps(result):
    return [step for values in result["steps"].values() for step in values]


def moves(schematic, extracted):
    """Largest change of a medium step and of a window end, extracted less schematic (V)."""
    if schematic["steps"].keys() != extracted["steps"].keys():
        raise StudyError(f"{schematic['corner']} {schematic['temperature']} C: the coarse levels "
                         f"within headroom differ between the netlists")
    step = max((abs(b - a) for a, b in zip(flat_steps(schematic), flat_steps(extracted))),
               default=0.0)
    window = max(abs(b - a) for ends, others in zip(schematic["windows"], extracted["windows"])
                 for a, b in zip(ends, others))
    return step, window


def misses(results):
    """Each row or margin that the joined netlist misses, as lines."""
    lines = []
    for schematic, extracted in zip(results["schematic"], results["extracted"]):
        where = f"{extracted['corner']} {extracted['temperature']} C"
        worst = max(abs(error) for error in extracted["errors"])
        steps = flat_steps(extracted)
        if worst > COVERAGE:
            lines.append(f"{where}: a target ends {worst * 1e3:.2f} mV off")
        if min(steps) < STEP[0] or max(steps) > STEP[1]:
            lines.append(f"{where}: medium steps {min(steps) * 1e3:.2f} to {max(steps) * 1e3:.2f} mV")
        if min(extracted["ibias"]) < BIAS[0] or max(extracted["ibias"]) > BIAS[1]:
            lines.append(f"{where}: I_BIAS {min(extracted['ibias']) * 1e9:.2f} to "
                         f"{max(extracted['ibias']) * 1e9:.2f} nA")
        if max(extracted["idd"]) > SUPPLY:
            lines.append(f"{where}: supply {max(extracted['idd']) * 1e9:.1f} nA")
        step, window = moves(schematic, extracted)
        room = min(min(s - STEP[0], STEP[1] - s) for s in flat_steps(schematic))
        if step > room:
            lines.append(f"{where}: a medium step moves {step * 1e3:.3f} mV, more than the "
                         f"{room * 1e3:.2f} mV to its nearer limit")
        if window > WINDOW_LSBS * schematic["lsb"]:
            lines.append(f"{where}: a window end moves {window * 1e3:.3f} mV, more than "
                         f"{WINDOW_LSBS} LSBs")
    return lines


def section(results, commit="(not named)"):
    """The document section, from its heading on."""
    rows = []
    for schematic, extracted in zip(results["schematic"], results["extracted"]):
        step, window = moves(schematic, extracted)
        steps = flat_steps(extracted)
        rows.append([f"{extracted['corner']} {extracted['temperature']}",
                     f"{max(abs(e) for e in extracted['errors']) * 1e3:.2f}",
                     f"{min(steps) * 1e3:.2f} to {max(steps) * 1e3:.2f}",
                     f"{min(extracted['ibias']) * 1e9:.2f} to {max(extracted['ibias']) * 1e9:.2f}",
                     f"{max(extracted['idd']) * 1e9:.1f}",
                     f"{step * 1e3:.3f}", f"{window * 1e3:.3f}",
                     f"{WINDOW_LSBS * schematic['lsb'] * 1e3:.2f}"])
    out = [HEADING, "-" * len(HEADING), "",
           "The generator's layout adds wiring capacitance and the leakage of its drawn "
           "diffusions to the string. To see what that does to the search, the search ran on a "
           "netlist that joins the schematic reference to the generator extracted from its "
           f"layout (``{EXTRACT}``), for all 71 targets at three points, once with the "
           "schematic generator and once with the extracted one. The figures below are the "
           "extracted run's, and the moves are extracted less schematic, over every medium step "
           "within headroom and every coarse window's floor and top. A window may move by two "
           "LSBs, the fixed part of the window margin in the document Sizing, and a step by "
           f"its distance to the nearer step limit. They come from one run of ``{COMMAND}`` on the "
           f"layout of commit {commit}.", ""]
    out += table(["Point", "Worst error (mV)", "Medium steps (mV)", "I_BIAS (nA)",
                  "Supply (nA)", "Step move (mV)", "Window move (mV)", "Two LSBs (mV)"], rows)
    found = misses(results)
    out += ["Every figure meets its row and every move stays inside its margin."] if not found \
        else ["Misses:", ""] + [f"- {line}" for line in found] + [""]
    return "\n".join(out).rstrip() + "\n"


def with_section(document, text):
    """The document with its generated section replaced by `text`, or appended."""
    return report.with_section(document, HEADING, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/extracted_generator")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help=f"the netlist that `{EXTRACT}` writes")
    parser.add_argument("--commit", default=None,
                        help="the commit whose layout is extracted, named in the section")
    parser.add_argument("--write", action="store_true",
                        help=f"write the section {HEADING!r} of doc/calibration.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write and not arguments.commit:
            raise StudyError("--write needs --commit, the commit whose layout is extracted")
        if not arguments.extracted.is_file():
            raise StudyError(f"no extracted generator at {arguments.extracted}; run {EXTRACT}")
        results = run(arguments.out, arguments.extracted.read_text(), arguments.kit,
                      arguments.jobs)
        text = section(results, arguments.commit or "(not named)")
    except (StudyError, SearchError, KitError, ngspice.NgspiceError) as error:
        print(f"extracted generator study failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "results.json").write_text(json.dumps(results, indent=1))
    print(text)
    if arguments.write:
        DOCUMENT.write_text(with_section(DOCUMENT.read_text(), text))
        print(f"wrote {DOCUMENT}")
    return 1 if misses(results) else 0


if __name__ == "__main__":
    sys.exit(main())
