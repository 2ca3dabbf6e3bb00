"""camref's LEF abstract, written by Magic's `lef write` from the built layout.

    python -m camref.lef --library build/mag --out build/lef
"""

import argparse
import re
import sys
from pathlib import Path

from .blocks.generator import Block
from .kit import KitError
from .layout.magic import MagicError, run_magic

# direction and use of each pin; every code bit is an input
PINS = {
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
    "gen_vss": ("inout", "ground"),
    "vref": ("output", "signal"),
    "iout": ("output", "signal"),
}
CODE = ("input", "signal")


class LefError(RuntimeError):
    pass


def pin_kinds(ports):
    return {port: PINS.get(port, CODE) for port in ports}


def script(cell, library, ports, path):
    """Magic Tcl that loads the built cell, sets each pin's direction and use, and writes the
    abstract with every other shape as obstruction (-hide)."""
    lines = ["drc off", f"addpath {Path(library).resolve()}", f"load {cell} -silent",
             "select top cell"]
    for port, (direction, use) in pin_kinds(ports).items():
        lines += [f"port {{{port}}} class {direction}", f"port {{{port}}} use {use}"]
    lines.append(f"lef write {Path(path).resolve()} -hide")
    return "".join(line + "\n" for line in lines)


def check(text, cell, ports):
    """What the written abstract lacks: the macro, a pin of each port with the right direction
    and use, no pin besides, and an obstruction."""
    problems = []
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text,
                      re.M | re.S)
    if not macro:
        return [f"no MACRO {cell}"]
    body = macro.group(1)
    pins = {name: block for name, block in
            re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S)}
    for port, (direction, use) in pin_kinds(ports).items():
        if port not in pins:
            problems.append(f"no PIN {port}")
            continue
        if not re.search(rf"DIRECTION {direction.upper()} ;", pins[port]):
            problems.append(f"PIN {port} is not DIRECTION {direction.upper()}")
        if not re.search(rf"USE {use.upper()} ;", pins[port]):
            problems.append(f"PIN {port} is not USE {use.upper()}")
        if "RECT" not in pins[port]:
            problems.append(f"PIN {port} has no shape")
    problems += [f"PIN {name} is not a port of {cell}" for name in pins if name not in ports]
    if not re.search(r"^\s*OBS\s*$", body, re.M):
        problems.append("no OBS")
    return problems


def write(library, out, cell="camref", ports=None):
    ports = Block.from_sizes().ports if ports is None else ports
    if not (Path(library) / f"{cell}.mag").is_file():
        raise LefError(f"no {cell}.mag in {library}: run make build first")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.lef"
    path.unlink(missing_ok=True)
    run_magic(script(cell, library, ports, path), out / "run")
    if not path.is_file():
        raise LefError(f"magic wrote no {path}")
    problems = check(path.read_text(), cell, ports)
    if problems:
        raise LefError(f"{path}: " + "; ".join(problems))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--library", default="build/mag", help="folder of the built .mag cells")
    parser.add_argument("--cell", default="camref")
    parser.add_argument("--out", default="build/lef")
    arguments = parser.parse_args(argv)
    try:
        path = write(arguments.library, arguments.out, arguments.cell)
    except (LefError, MagicError, KitError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
