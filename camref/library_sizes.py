"""Every primitive family at three sizes that the catalogue does not use, through drc and lvs.

    python -m camref.library_sizes --out build/library_sizes [--jobs N] [--write]

draws each size with the command line of camref.cells, signs all of them off in one
`signoff run --only drc,lvs`, and with --write puts the verdicts into doc/library_sizes.rst.
"""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells
from .cells import library
from .cells.ring import RingCell, check_gds
from .kit import KitError
from .layout.magic import MagicError

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "library_sizes.rst"
COMMAND = "python -m camref.library_sizes --out build/library_sizes --write"
NAME = "library_sizes"
NO_DEVICE = ("fail", "the schematic holds no device")

SIZES = [
    "unit --kind nfet --width 0.42 --length 0.15",
    "unit --kind pfet --width 5 --length 0.5 --fingers 3 --ring",
    "unit --kind nfet --width 10 --length 20 --fingers 2 --ring",
    "ring --kind nfet --width 1 --length 1",
    "ring --kind pfet --width 2.5 --length 1.5",
    "ring --kind nfet --width 20 --length 5",
    "mirror --kind nfet --width 0.42 --length 0.15 --pattern ABBA",
    "mirror --kind pfet --width 2 --length 1 --pattern BAAB",
    "mirror --kind nfet --width 5 --length 2 --pattern ABCCBA",
    "array --kind nfet --width 0.42 --length 0.5 --pattern ABBA",
    "array --kind pfet --width 2 --length 1 --pattern ABCCBA --sources separate",
    "array --kind nfet --width 3 --length 4 --pattern ABBA --sources separate",
    "pair --kind nfet --width 0.42 --length 0.15 --pattern AB/BA",
    "pair --kind pfet --width 2 --length 1 --pattern ABBA/BAAB",
    "pair --kind nfet --width 3 --length 2 --pattern ABA/BAB/ABA",
    "res_array --length 0.51 --bits 1",
    "res_array --length 5 --bits 3 --count 2 --switch-width 1",
    "res_array --length 2 --bits 1 --count 4 --no-switch",
    "diode_series --width 0.42 --length 0.15 --fingers 1 --count 1",
    "diode_series --width 2 --length 2 --fingers 3 --count 2",
    "diode_series --width 4 --length 1 --fingers 2 --count 4",
    "inverter_row --count 1 --nfet-width 1 --nfet-length 0.15",
    "inverter_row --count 3 --pfet-width 1 --pfet-fingers 2",
    "inverter_row --count 8 --nfet-fingers 2 --pfet-length 1",
    "startup --capacitor-width 1 --capacitor-length 1 --kick-length 0.15 --sense-length 2",
    "startup --capacitor-fingers 3 --kick-width 2",
    "startup --capacitor-width 8 --capacitor-length 8 --sense-width 0.5 --sense-length 10",
    "mim --width 2 --length 5",
    "mim --width 12.5 --length 3",
    "mim --width 30 --length 20",
]


class SizesError(RuntimeError):
    pass


def configuration(names):
    listed = ", ".join(f'"{name}"' for name in names)
    return (f'name = "{NAME}"\nkind = "analog"\nkit = "sky130"\n\n'
            f'[library]\ncells = [{listed}]\nlayout = "cells/{{cell}}.gds"\n'
            f'schematic = "cells/{{cell}}.spice"\n')


def draw(out, jobs):
    """{command: cell} for every size, drawn into out/cells."""
    catalogue = {cell.name for cell in cells.CELLS}

    def one(command):
        family, _, sizes = library.parse(command.split() + ["--out", str(out / "cells")])
        cell = library.primitive(family, **sizes)
        if cell.name in catalogue:
            raise SizesError(f"{command} gives the catalogue's own {cell.name}")
        library.write(cell, out / "cells")
        return cell

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        drawn = dict(zip(SIZES, pool.map(one, SIZES)))
    if len({cell.name for cell in drawn.values()}) != len(drawn):
        raise SizesError("two sizes give one cell name")
    return drawn


def lone_rings(out, drawn, verdicts):
    """A lone ring's lvs verdict from its own check, where signoff refuses a cell without devices.

    Any other lvs verdict of a ring is kept, so that a change in signoff shows.
    """
    for cell in drawn.values():
        if isinstance(cell, RingCell) and verdicts[cell.name][1] == NO_DEVICE:
            failure = check_gds(cell, out / "cells" / f"{cell.name}.gds")
            verdicts[cell.name][1] = (("fail", f"own check: {failure}") if failure else
                                      ("pass", "own check (signoff: the schematic holds no device): "
                                               "one closed ring round the drawn opening, ports labelled"))
    return verdicts


def sign_off(out, names):
    """{cell: [(status, text) of drc, of lvs]} from one signoff run, and its last line."""
    (out / f"{NAME}.toml").write_text(configuration(names.values()))
    result = subprocess.run(["signoff", "run", f"{NAME}.toml", "--only", "drc,lvs"], cwd=out,
                            capture_output=True, text=True, timeout=3600)
    (out / "signoff.log").write_text(result.stdout + result.stderr)
    last = result.stdout.strip().splitlines()[-1:]
    return verdicts(out / "build" / "signoff" / NAME / "report.json", names.values()), last


def verdicts(report, names):
    """Each cell's drc and lvs item of a signoff report; an item that is not there is missing."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        found = {check: {item["name"]: (item["status"], item["text"])
                         for item in checks[check]["items"]} for check in ("drc", "lvs")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizesError(f"cannot read the signoff report {report}: {error!r}") from None
    return {name: [found[check].get(name, ("missing", "no item in the report"))
                   for check in ("drc", "lvs")] for name in names}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizesError(f"cannot name the commit of the run: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def document(names, verdicts, last_line, run):
    rows = []
    for command, name in names.items():
        (drc, drc_text), (lvs, lvs_text) = verdicts[name]
        rows += [f"   * - ``{command}``", f"     - {name}", f"     - {drc}: {drc_text}",
                 f"     - {lvs}: {lvs_text}"]
    passed = sum(all(status == "pass" for status, _ in verdicts[name]) for name in names.values())
    return "\n".join([
        f".. Generated by ``{COMMAND}`` (``make library-sizes``). Edit the generator and run it again.",
        "",
        "Primitives at other sizes",
        "=========================",
        "",
        "Every family of ``python -m camref.cells`` is drawn here at three sizes that the catalogue "
        "does not use, through the command line, and all of the cells go through one "
        "``signoff run --only drc,lvs``. The sizes reach the kit's minimum W and L, both kinds, "
        "several fingers, separate sources, a pair of three rows and a resistor array without "
        "its switch. signoff's lvs refuses a schematic without a device, so a guard ring alone "
        "gets a check of its own on its GDS instead: exactly one closed tap ring, whose opening "
        "is the one drawn, and the ring's ports as its only labels.",
        "",
        f"The run on commit {run} passed drc and lvs for {passed} of {len(names)} cells. "
        f"signoff's own verdict, which counts the lone rings' lvs as failed, was "
        f"``{' '.join(last_line)}``. The run is made once, outside CI.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Command (after ``python -m camref.cells``)",
        "     - Cell",
        "     - drc",
        "     - lvs",
        *rows,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=Path("build") / NAME)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write", action="store_true", help="write doc/library_sizes.rst")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        run = commit()
        drawn = draw(out, arguments.jobs)
        names = {command: cell.name for command, cell in drawn.items()}
        verdicts, last_line = sign_off(out, names)
        lone_rings(out, drawn, verdicts)
    except (KitError, MagicError, SizesError, OSError, subprocess.TimeoutExpired) as error:
        print(f"library sizes: {error}", file=sys.stderr)
        return 1
    failed = 0
    for command, name in names.items():
        print(f"{name}: drc {verdicts[name][0][0]}, lvs {verdicts[name][1][0]} ({command})")
        failed += any(status != "pass" for status, _ in verdicts[name])
    print(f"{len(names) - failed} of {len(names)} cells pass drc and lvs")
    if arguments.write:
        DOCUMENT.write_text(document(names, verdicts, last_line, run))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
