"""Build the netlists and layouts of the primitive cells and the blocks into build/."""

import argparse
import hashlib
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells
from .blocks.bias_tree import BiasTree
from .blocks.current_reference import CurrentReference
from .blocks.generator import Block, Generator
from .blocks.oscillator import Oscillator
from .blocks.parts import layout_of
from .layout.magic import MagicError, draw_cell
from .layout.tcl import cell_tcl
from .netlist import render


STAMP = "source.sha256"


def source_digest():
    """Digest of the package's code, templates and sizes, from which a whole build follows."""
    package = Path(__file__).resolve().parent
    digest = hashlib.sha256()
    for path in sorted(package.rglob("*")):
        if path.is_file() and path.suffix in (".py", ".j2", ".toml"):
            digest.update(path.relative_to(package).as_posix().encode() + b"\0")
            digest.update(path.read_bytes())
    return digest.hexdigest()


def built_from_this_source(out):
    """Whether `out` holds a whole build made from the package as it is now."""
    stamp = Path(out) / STAMP
    return stamp.is_file() and stamp.read_text().strip() == source_digest()


def blocks():
    """The laid-out blocks, each after the cells that it places."""
    return [CurrentReference.from_sizes(), Generator.from_sizes(), Block.from_sizes(),
            BiasTree.from_sizes(), Oscillator.from_sizes()]


def write_netlist(cell, out):
    path = out / "netlist" / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if hasattr(cell, "netlist"):
        path.write_text(cell.netlist())
    else:
        path.write_text(render(cells.template(cell), **cell.netlist_context()))
    return path


def write_layout(cell, out, kept=None):
    """Draw the cell with Magic and return its GDS. Where `kept` is a list, a cell that places
    no other cell keeps the views that Magic drew from the same script before, and its name
    joins the list."""
    laid_out = (CurrentReference, Generator, Block)
    layout = layout_of(cell) if isinstance(cell, laid_out) else cell.layout()
    library = (out / "mag").resolve()
    script = cell_tcl(layout, library if layout.instances else None)
    tcl = out / "tcl" / f"{cell.name}.tcl"
    views = [out / kind / f"{cell.name}.{kind}" for kind in ("mag", "gds")]
    if kept is not None and not layout.instances and tcl.is_file() and tcl.read_text() == script \
            and all(view.is_file() for view in views):
        kept.append(cell.name)
        return views[1]
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.unlink(missing_ok=True)

    # a fresh run folder, and no older copy of the cell on the search path, so that Magic
    # never loads one
    (library / f"{cell.name}.mag").unlink(missing_ok=True)
    for made in draw_cell(cell.name, script, layout, out / "run" / cell.name):
        kind = made.suffix[1:]
        (out / kind).mkdir(parents=True, exist_ok=True)
        made.replace(out / kind / made.name)
    # the script last, so that a build stopped half way never leaves views it did not draw
    tcl.write_text(script)
    return views[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--keep", action="store_true",
                        help="keep the views of a primitive whose Magic script has not changed")
    parser.add_argument("names", nargs="*", help="cells to build (default: every cell)")
    args = parser.parse_args(argv)
    (args.out / STAMP).unlink(missing_ok=True)

    laid_out = blocks()
    if args.names:
        by_name = {cell.name: cell for cell in laid_out}
        chosen = [by_name[name] if name in by_name else cells.by_name(name) for name in args.names]
    else:
        chosen = list(cells.CELLS) + laid_out
    for cell in chosen:
        write_netlist(cell, args.out)

    # primitives side by side, then each block once the cells below it are built
    primitives = [cell for cell in chosen if cell not in laid_out]
    failed = 0
    kept = [] if args.keep else None
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {cell.name: pool.submit(write_layout, cell, args.out, kept) for cell in primitives}
    failed += _report(futures)
    for cell in (cell for cell in chosen if cell in laid_out):
        if failed:
            print(f"{cell.name}: not built, because a cell below it failed", file=sys.stderr)
            failed += 1
            continue
        try:
            write_layout(cell, args.out)
        except (MagicError, OSError, ValueError) as error:
            print(f"{cell.name}: {error}", file=sys.stderr)
            failed += 1
    print(f"built {len(chosen) - failed} of {len(chosen)} cells into {args.out}"
          + (f", {len(kept)} of them kept from an unchanged Magic script" if args.keep else ""))
    if failed:
        return 1
    if not args.names:
        (args.out / STAMP).write_text(source_digest() + "\n")
    return 0


def _report(futures):
    failed = 0
    for name, future in futures.items():
        try:
            future.result()
        except (MagicError, OSError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
