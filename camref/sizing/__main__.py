"""Sizing of the reference and the generator by equations (2) to (13) of the paper.

The generator is, from gen_vss up: the fine string, the coarse stack and the medium bank
(architecture, The block). Every figure comes from the weak-inversion fit at the 15 corner
points, and the chosen sizes are simulated again whole at the 15 points before they are kept.

    python -m camref.sizing --out build/sizing            size and print
    python -m camref.sizing --out build/sizing --write    also write camref/sizes.toml and
                                                          doc/sizing.rst
"""

import argparse
import sys

from .. import ngspice
from ..kit import KitError
from ..records import SIZES, SizingError
from .choose import size
from .output import DOCUMENT, document, sizes_toml, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m camref.sizing",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sizing", help="run folder")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--write", action="store_true",
                        help="write camref/sizes.toml and doc/sizing.rst")
    arguments = parser.parse_args(argv)
    try:
        sizes = size(arguments.out, arguments.kit, arguments.jobs)
    except (SizingError, KitError, ngspice.NgspiceError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(sizes)))
    if arguments.write:
        SIZES.write_text(sizes_toml(sizes))
        DOCUMENT.write_text(document(sizes))
        print(f"wrote {SIZES} and {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
