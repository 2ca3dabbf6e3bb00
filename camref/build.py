"""Build the netlists and layouts of the primitive cells into build/."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells
from .blocks.generator import Block
from .layout.magic import MagicError, run_magic
from .layout.tcl import cell_tcl, magic_box
from .netlist import render


def write_netlist(cell, out):
    path = out / "netlist" / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cells.template(cell), **cell.netlist_context()))
    return path


def write_block_netlist(out):
    """The block's schematic netlist, every subcircuit included."""
    path = out / "netlist" / "camref.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(Block.from_sizes().netlist())
    return path


def write_layout(cell, out):
    layout = cell.layout()
    script = cell_tcl(layout)
    tcl = out / "tcl" / f"{cell.name}.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script)

    # a fresh run folder, so that Magic never loads an older copy of the cell
    folder = out / "run" / cell.name
    shutil.rmtree(folder, ignore_errors=True)
    log = run_magic(script, folder)
    drawn = re.search(r"camref-bbox (-?\d+ -?\d+ -?\d+ -?\d+)", log)
    if not drawn or drawn.group(1) != magic_box(layout.bbox()):
        raise MagicError(f"{cell.name}: Magic's cell box {drawn and drawn.group(1)} is not the "
                         f"drawn {magic_box(layout.bbox())}")
    for kind in ("mag", "gds"):
        made = folder / f"{cell.name}.{kind}"
        if not made.is_file():
            raise MagicError(f"magic wrote no {made}")
        (out / kind).mkdir(parents=True, exist_ok=True)
        made.replace(out / kind / made.name)
    return out / "gds" / f"{cell.name}.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("names", nargs="*", help="cells to build (default: every cell)")
    args = parser.parse_args(argv)

    chosen = [cells.by_name(name) for name in args.names] if args.names else cells.CELLS
    for cell in chosen:
        write_netlist(cell, args.out)
    if not args.names:
        write_block_netlist(args.out)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {cell.name: pool.submit(write_layout, cell, args.out) for cell in chosen}
    failed = 0
    for name, future in futures.items():
        try:
            future.result()
        except (MagicError, OSError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
    print(f"built {len(chosen) - failed} of {len(chosen)} cells into {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
