"""The model bench: the Verilog-A model against the block at every code of camref/codes.toml.

Run by signoff as the model bench's command, or by hand after `make views`:

    python -m camref.model_bench --corner tt --temperature 27 --netlist build/extracted/camref.spice
"""

import argparse
import io
import os
import re
import sys
import time
from pathlib import Path

from . import codes as picked_codes
from . import ngspice
from .kit import KitError
from .search import (HOLD, OPTIONS, SAVE, SUPPLY, Bench, SearchError, TARGETS,
                     add_model_arguments, code_ports, model_header, netlist_bits)

DEFAULT_OSDI = "build/veriloga/camref.osdi"
MODULE = "camref"
# the folder whose .spiceinit holds signoff's [spice] osdi
USERINIT = "SPICE_USERINIT_DIR"
OSDI_LINE = re.compile(r"^\s*osdi\s+'?([^']+?)'?\s*$")


class ModelBenchError(RuntimeError):
    pass


def osdi_from_signoff(environment=os.environ):
    """The compiled models that signoff's [spice] osdi names, or None outside signoff.

    signoff hands [spice] osdi to ngspice as `osdi` lines in the .spiceinit of
    $SPICE_USERINIT_DIR, and puts nothing of it in $SIGNOFF_HEADER. ngspice reads that file only
    in a folder without a .spiceinit of its own, and our sessions write one (seed, numdgt), so the
    bench reads the paths from it and loads them itself with pre_osdi.
    """
    folder = environment.get(USERINIT)
    if not folder:
        return None
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise ModelBenchError(f"{USERINIT} is {folder}, but it holds no .spiceinit")
    found = [match.group(1) for line in path.read_text().splitlines()
             if (match := OSDI_LINE.match(line))]
    if not found:
        raise ModelBenchError(f"{path} loads no compiled model; [spice] osdi must name "
                              f"{DEFAULT_OSDI}")
    return found


def model_deck(header, osdi, bits, diodes=3, levels=5, supply=SUPPLY):
    """The block's bench with the compiled model in the block's place: the same sources, meters
    and saved vectors as search.deck()."""
    lines = ["* camref model bench", header.rstrip(), OPTIONS,
             f"VDD vdd 0 {supply}", "VGEN gen_vss 0 0", f"VOUT iout 0 {HOLD}"]
    for name, count in (("coarse", diodes), ("medium", levels), ("fine", bits)):
        lines += [f"V{name}{bit} {name}[{bit}] 0 0" for bit in range(count)]
    lines += [f"Ndut vdd 0 gen_vss vref iout {' '.join(code_ports(bits, diodes, levels))} "
              f"{MODULE}_model",
              f".model {MODULE}_model {MODULE}", SAVE,
              # pre_osdi, because the model must be known before the netlist is parsed
              ".control", *(f"pre_osdi {Path(path).resolve()}" for path in osdi), ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


class Model(Bench):
    """The compiled model in one ngspice process, read as the block's Bench reads the block:
    the same alter lines, the physical check and the on state."""

    def __init__(self, header, osdi, folder, bits, diodes=3, levels=5, supply=SUPPLY):
        for path in osdi:
            if not Path(path).is_file():
                raise ModelBenchError(f"no compiled model at {path}; `make views` builds it")
        self.bits, self.diodes, self.levels, self.supply = bits, diodes, levels, supply
        self.starved = False
        self.session = ngspice.Session(model_deck(header, osdi, bits, diodes, levels, supply),
                                       folder)
        self.pins = {}
        self.readings = 0
        self.retries = []


def timed(bench, codes, name):
    """({target: Reading}, seconds) at every code, timed over the operating points alone.

    The kit and the netlist load before the clock starts: an empty command returns only once
    ngspice has read the deck.
    """
    readings, seconds = {}, 0.0
    try:
        bench.session.command("")
        for target, code in codes.items():
            start = time.perf_counter()
            readings[target] = bench(code)
            seconds += time.perf_counter() - start
    except (SearchError, ngspice.NgspiceError) as error:
        raise ModelBenchError(f"{name}: {error}") from None
    return readings, seconds


def worst(errors):
    """(target, error) of the largest error, the lower target on a tie."""
    if not errors:
        raise ModelBenchError("no code was compared")
    return min(errors.items(), key=lambda item: (-item[1], item[0]))


def speedup(count, model_seconds, block_seconds):
    """Operating points a second of the model over those of the block."""
    if count <= 0 or model_seconds <= 0 or block_seconds <= 0:
        raise ModelBenchError(f"no speed from {count} operating points in {model_seconds:g} s "
                              f"(model) and {block_seconds:g} s (block)")
    return (count / model_seconds) / (count / block_seconds)


def spread(block, model, name):
    """Largest relative difference of one current, model against block, over every code."""
    return max(abs(getattr(model[target], name) / getattr(block[target], name) - 1)
               for target in block)


def compare(codes, block, model, block_seconds, model_seconds, out=sys.stdout):
    """Print each code's vref from both and error_mv, then the speed of each and speedup."""
    errors = {}
    for target, code in codes.items():
        ours, theirs = model[target].vref, block[target].vref
        errors[target] = abs(ours - theirs)
        print(f"target {target:.2f} V: {code}, block {theirs:.6f} V, model {ours:.6f} V, "
              f"model - block {(ours - theirs) * 1e3:+.4f} mV", file=out)
        print(f"error_mv = {errors[target] * 1e3:.4f}", file=out)
    target, error = worst(errors)
    print(f"largest error {error * 1e3:.4f} mV at {target:.2f} V ({codes[target]})", file=out)
    print(f"I_BIAS of the model within {spread(block, model, 'ibias'):.2%} of the block's, "
          f"its supply current within {spread(block, model, 'idd'):.2%}", file=out)
    count = len(codes)
    for name, seconds in (("block", block_seconds), ("model", model_seconds)):
        print(f"{name}: {count} operating points in {seconds:.3f} s, "
              f"{count / seconds:.2f} a second", file=out)
    print("each timed over its operating points alone (alter lines, op and the printed "
          "vectors) in its own ngspice process, after the kit and netlist have loaded", file=out)
    print(f"speedup = {speedup(count, model_seconds, block_seconds):.3f}", file=out)


def run(header, netlist, sizes, codes, osdi, folder, supply=SUPPLY, temperature=27,
        out=sys.stdout):
    """The block, then the model, each at every code in its own ngspice process."""
    folder = Path(folder)
    with Bench(header, netlist, folder / "block", *sizes, supply, temperature) as bench:
        block, block_seconds = timed(bench, codes, "block")
        retries = [f"block {retry}" for retry in bench.retries]
    with Model(header, osdi, folder / "model", *sizes, supply) as model:
        found, model_seconds = timed(model, codes, "model")
        retries += [f"model {retry}" for retry in model.retries]
    compare(codes, block, found, block_seconds, model_seconds, out)
    for retry in retries:
        print(f"retried by gmin stepping: {retry}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_model_arguments(parser, "build/model_bench")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", SUPPLY)))
    parser.add_argument("--codes", default=str(picked_codes.PATH))
    parser.add_argument("--osdi", action="append",
                        help=f"compiled model; by default the one that signoff names, else "
                             f"{DEFAULT_OSDI}")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist or not Path(arguments.netlist).is_file():
            raise ModelBenchError(f"no netlist at {arguments.netlist!r}")
        netlist = Path(arguments.netlist).read_text()
        sizes = netlist_bits(netlist)
        codes = picked_codes.load(arguments.codes, *sizes, targets=TARGETS)
        osdi = arguments.osdi or osdi_from_signoff() or [DEFAULT_OSDI]
        header = model_header(arguments)
        out = io.StringIO()
        run(header, netlist, sizes, codes, osdi, arguments.folder, arguments.supply,
            arguments.temperature, out)
    except (ModelBenchError, SearchError, KitError, ngspice.NgspiceError,
            picked_codes.CodesError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    # figures reach stdout only once the whole bench has run
    sys.stdout.write(out.getvalue())
    return 0


if __name__ == "__main__":
    sys.exit(main())
