"""Benches of the block camref at a held code: startup, mc, line, noise and drift.

Run by signoff as the benches' commands, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR
and $SIGNOFF_TEMP set, or by hand:

    python -m camref.bench startup --corner tt --temperature 27 --netlist build/netlist/camref.spice
"""

import argparse
import io
import os
import sys
from pathlib import Path

from . import codes as picked_codes
from . import ngspice
from .characterise import BenchError, read_table, settle_time
from .kit import KitError
from .resistor_temperature import put_back
from .search import (HOLD, OPTIONS, RELTOL, SUPPLY, TRANSIENT_RELTOL, SearchError,
                     add_model_arguments, bits_of, block_nodeset, instance, model_header,
                     netlist_bits, physical_point, reference_nodeset)

# start-up: 10 us ramp, and a run that ends 1 ms after the 2 ms limit; the bench runs at all
# 24 corner points and again under the startup_open fault, so every millisecond counts twice
RAMP = 10e-6
RUN = 3e-3
STEP = 20e-6
LARGEST_STEP = 20e-6
BAND = 0.01

LINE_SUPPLIES = (1.6, 1.7, 1.8, 1.9, 2.0)
# at the 19 to 26 MOhm of the 1.2 V code, 20 pA moves vref by 0.4 to 0.5 mV, far inside its
# linear range
LOAD_STEP = 20e-12
LOAD_SHIFT = 1e-3
# the load for 1 mV must move vref by LOAD_SHIFT within this share at its own operating point
LOAD_CHECK = 0.1
NOISE_BAND = (0.1, 10.0)
NOISE_POINTS = 20                   # a decade
DRIFT_TEMPERATURES = (-20, 27, 85)

# the mc, line, noise and drift benches hold the code for 1.2 V
HELD_TARGET = 1.2


def read_netlist(path):
    """The netlist's text and (N_F, coarse diodes, medium bits); refuses one without camref."""
    if not path or not Path(path).is_file():
        raise BenchError(f"no netlist at {path!r}")
    text = Path(path).read_text()
    if not text.strip():
        raise BenchError(f"the netlist {path} is empty")
    try:
        return text, netlist_bits(text)
    except ValueError as error:
        raise BenchError(f"the netlist {path} has no usable camref subcircuit: {error}") from None


def deck(header, netlist, code, sizes, supply=SUPPLY, temperature=27, ramp=None, title="block",
         wave=None, extra=(), nodeset=None, switched=False):
    """The block at one code, strips tempered at `temperature`.

    With `ramp`, vdd and every set code bit rise from 0 V together in a transient, and sit at
    `supply` for an operating point. `wave` gives them any other course instead, as (time,
    volts) points, and `extra` lines join the deck ahead of the block. `nodeset` is the on
    state's .nodeset (on_state()); by default the reference's nodes by name. With `switched`,
    a clear code bit gets a course of zeros as well, so that alter_code() can set it.
    """
    bits, diodes, levels = sizes
    pins = bits_of(code, bits, diodes, levels)
    lines = [f"* camref {title} bench", header.rstrip(), OPTIONS,
             put_back(netlist, temperature).rstrip()]
    if ramp and not wave:
        wave = ((0, 0), (ramp, supply))
    course = " ".join(f"{time:g} {volts:g}" for time, volts in wave) if wave else ""

    def source(name, node, level):
        if course and level:
            return f"V{name} {node} 0 dc {supply} pwl({course})"
        if course and switched:
            return f"V{name} {node} 0 dc 0 pwl({zeros(wave)})"
        return f"V{name} {node} 0 {supply if level else 0}"

    # the supply is the noise analysis' input source, which needs an ac value
    lines.append(source("DD", "vdd", 1) + " ac 1")
    lines += ["VGEN gen_vss 0 0", f"VOUT iout 0 {HOLD}"]
    for pin, level in pins.items():
        name, bit = pin.rstrip("0123456789"), pin[len(pin.rstrip("0123456789")):]
        lines.append(source(pin, f"{name}[{bit}]", level))
    if nodeset is None:
        try:
            nodeset = reference_nodeset(netlist, temperature)
        except SearchError as error:
            raise BenchError(str(error)) from None
    lines += [*extra, instance(bits, diodes, levels), nodeset, ".end"]
    return "\n".join(lines) + "\n"


def zeros(wave):
    return " ".join(f"{time:g} 0" for time, _ in wave)


def alter_code(code, previous, sizes, wave, supply=SUPPLY):
    """alter lines that take the code sources of a `switched` deck from `previous` to `code`."""
    course = " ".join(f"{time:g} {volts:g}" for time, volts in wave)
    lines = []
    before = bits_of(previous, *sizes)
    for pin, level in bits_of(code, *sizes).items():
        if level != before[pin]:
            lines += [f"alter @V{pin}[pwl] = [ {course if level else zeros(wave)} ]",
                      f"alter V{pin} dc = {supply if level else 0}"]
    return "".join(line + "\n" for line in lines)


def on_state(header, netlist, sizes, folder, supply=SUPPLY, temperature=27):
    """The on state's .nodeset, with any power-up run in folder/power_up (block_nodeset())."""
    try:
        return block_nodeset(header, netlist, Path(folder) / "power_up", *sizes, supply,
                             temperature)
    except SearchError as error:
        raise BenchError(str(error)) from None


def operating_point(session, code="the held code", supply=SUPPLY, retries=None, commands=""):
    """vref, I_BIAS, iout and idd at the operating point after `commands`, with the search's
    checks.

    A false point is solved again by gmin stepping in the same session, so an mc bench's retry
    keeps its mismatch sample; see search.physical_point().
    """
    try:
        reading, iout = physical_point(session, code, commands, supply=supply, retries=retries)
    except SearchError as error:
        raise BenchError(str(error)) from None
    return {"vref": reading.vref, "ibias": reading.ibias, "iout": iout, "idd": reading.idd}


def print_retries(retries, out):
    for retry in retries:
        print(f"retried by gmin stepping: {retry}", file=out)


# figures

def slope(supplies, values):
    """Change of vref over the supply range, in V/V, with its sign."""
    (low, high), (at_low, at_high) = supplies, values
    if high <= low:
        raise BenchError(f"supplies {low} and {high} V give no range")
    return (at_high - at_low) / (high - low)


def box_coefficient(values):
    """(largest - least vref) / (vref at 27 C * temperature span), in 1/C."""
    if len(values) < 2 or 27 not in values:
        raise BenchError(f"a drift needs 27 C and one more temperature, not {sorted(values)}")
    span = max(values) - min(values)
    return (max(values.values()) - min(values.values())) / (values[27] * span)


# benches

def transient_commands(end, written):
    """A transient to `end` at TRANSIENT_RELTOL, vref written to `written`, and the bench's
    reltol back for the operating points that follow."""
    return (f"option reltol={TRANSIENT_RELTOL}\n"
            f"tran {STEP:g} {end:g} 0 {LARGEST_STEP:g}\n"
            f"wrdata {written} v(vref)\n"
            f"option reltol={RELTOL}\n")


def transient(header, netlist, sizes, code, folder, temperature, supply=SUPPLY, wave=None,
              end=RAMP + RUN, retries=None):
    """(on-state vref at `supply`, vref waveform) of a transient from zero to `end`.

    vdd and the set code bits follow `wave`, by default the 10 us ramp.
    """
    wave = wave or ((0, 0), (RAMP, supply))
    text = deck(header, netlist, code, sizes, supply=supply, temperature=temperature, wave=wave,
                title="startup",
                nodeset=on_state(header, netlist, sizes, folder, supply, temperature))
    with ngspice.Session(text, folder) as session:
        final = operating_point(session, code, supply, retries)["vref"]
        written = Path(folder) / "startup.txt"
        session.command(transient_commands(end, written.name))
    return final, read_table(written)


def startup(header, netlist, sizes, codes, folder, temperature, out=sys.stdout):
    """settle_ms at each picked code: vdd ramps from zero, the final value is the on state.

    The codes share one ngspice process, so the kit loads once a corner point: each code's
    operating point and transient follow alter lines that set the code sources' courses.
    """
    retries = []
    targets = sorted(codes)
    folder = Path(folder) / "startup"
    wave = ((0, 0), (RAMP, SUPPLY))
    previous = codes[targets[0]]
    text = deck(header, netlist, previous, sizes, temperature=temperature, wave=wave,
                title="startup", switched=True,
                nodeset=on_state(header, netlist, sizes, folder, SUPPLY, temperature))
    with ngspice.Session(text, folder) as session:
        runs = {}
        for target in targets:
            code = codes[target]
            final = operating_point(session, code, SUPPLY, retries,
                                    alter_code(code, previous, sizes, wave))["vref"]
            written = folder / f"startup_{target:g}.txt"
            session.command(transient_commands(RAMP + RUN, written.name))
            runs[target] = final, read_table(written)
            previous = code
    for target in targets:
        code = codes[target]
        final, wave = runs[target]
        settle, settled = settle_time(wave[:, 0], wave[:, 1], final, BAND, RAMP)
        print(f"target {target:g} V: {code}, final vref {final:.5f} V, "
              + (f"settled {settle * 1e3:.4f} ms after the ramp" if settled
                 else f"not settled by the end of the run ({settle * 1e3:.4f} ms)"), file=out)
        print(f"settle_ms = {settle * 1e3:.5f}", file=out)
    print_retries(retries, out)


def mc(header, netlist, sizes, codes, folder, temperature, out=sys.stdout, seed=1):
    """I_BIAS and iout of one mismatch sample at the held code."""
    code, retries = codes[HELD_TARGET], []
    text = deck(header, netlist, code, sizes, temperature=temperature, title="mc",
                nodeset=on_state(header, netlist, sizes, folder, temperature=temperature))
    with ngspice.Session(text, Path(folder) / "mc", seed=seed) as session:
        point = operating_point(session, code, retries=retries)
    print(f"vref = {point['vref']:.6f}", file=out)
    print(f"ibias_na = {point['ibias'] * 1e9:.5f}", file=out)
    print(f"iout_na = {point['iout'] * 1e9:.5f}", file=out)
    print_retries(retries, out)


def alter_supply(code, sizes, supply):
    """alter lines that put vdd and every set code bit of a plain deck at `supply`."""
    pins = [pin for pin, level in bits_of(code, *sizes).items() if level]
    return "".join(f"alter V{name} dc = {supply:g}\n" for name in ["DD", *pins])


def line(header, netlist, sizes, codes, folder, temperature, out=sys.stdout):
    """vref at the held code from 1.6 to 2.0 V, and its output resistance at 1.8 V.

    Every point runs in one ngspice process: vdd and the set code bits are altered together
    between operating points. At 1.8 V a bench current source draws LOAD_STEP from vref, and
    output_resistance_mohm is the fall of vref over that current. load_for_1mv_pa extends that
    resistance linearly to a fall of 1 mV, and an operating point at that load then measures
    the fall it really gives, which must lie within LOAD_CHECK of 1 mV.
    """
    code, retries = codes[HELD_TARGET], []
    folder = Path(folder) / "line"
    text = deck(header, netlist, code, sizes, supply=LINE_SUPPLIES[0], temperature=temperature,
                title="line", extra=["ILOAD vref 0 dc 0"],
                nodeset=on_state(header, netlist, sizes, folder, SUPPLY, temperature))
    values = {}
    with ngspice.Session(text, folder) as session:
        def vref(supply, commands, drawn=""):
            return operating_point(session, f"{code} at {supply:g} V{drawn}", supply, retries,
                                   commands)["vref"]

        for supply in LINE_SUPPLIES:
            values[supply] = vref(supply, alter_supply(code, sizes, supply))
        unloaded = values[SUPPLY]
        loaded = vref(SUPPLY, alter_supply(code, sizes, SUPPLY)
                      + f"alter ILOAD dc = {LOAD_STEP:g}\n", f" with {LOAD_STEP * 1e12:g} pA drawn")
        resistance = (unloaded - loaded) / LOAD_STEP
        if resistance <= 0:
            raise BenchError(f"vref does not fall when {LOAD_STEP * 1e12:g} pA is drawn at "
                             f"{SUPPLY:g} V ({unloaded:.6f} V, then {loaded:.6f} V)")
        load = LOAD_SHIFT / resistance
        checked = vref(SUPPLY, f"alter ILOAD dc = {load:.6g}\n",
                       f" with {load * 1e12:.4g} pA drawn")
    for supply, value in values.items():
        print(f"vref at {supply:g} V: {value:.6f} V", file=out)
    low, high = LINE_SUPPLIES[0], LINE_SUPPLIES[-1]
    sensitivity = slope((low, high), (values[low], values[high]))
    print(f"sensitivity_mv_per_v = {sensitivity * 1e3:.4f}", file=out)
    print(f"vref at {SUPPLY:g} V with {LOAD_STEP * 1e12:g} pA drawn: {loaded:.6f} V", file=out)
    print(f"output_resistance_mohm = {resistance * 1e-6:.4f}", file=out)
    print(f"load_for_1mv_pa = {load * 1e12:.3f}", file=out)
    fall = unloaded - checked
    print(f"vref at {SUPPLY:g} V with {load * 1e12:.3f} pA drawn: {checked:.6f} V, "
          f"{fall * 1e3:.4f} mV below no load", file=out)
    if abs(fall - LOAD_SHIFT) > LOAD_CHECK * LOAD_SHIFT:
        raise BenchError(f"{load * 1e12:.4g} pA drawn moves vref by {fall * 1e3:.4f} mV, more "
                         f"than {LOAD_CHECK:.0%} away from the {LOAD_SHIFT * 1e3:g} mV that the "
                         "output resistance predicts")
    print_retries(retries, out)


def noise(header, netlist, sizes, codes, folder, temperature, out=sys.stdout):
    """Output noise of vref integrated over the band, at the held code."""
    code, retries = codes[HELD_TARGET], []
    text = deck(header, netlist, code, sizes, temperature=temperature, title="noise",
                nodeset=on_state(header, netlist, sizes, folder, temperature=temperature))
    low, high = NOISE_BAND
    with ngspice.Session(text, Path(folder) / "noise") as session:
        operating_point(session, code, retries=retries)
        written = Path(folder) / "noise" / "spectrum.txt"
        # ngspice numbers plots across analyses, so a retried operating point shifts the
        # noise plots' names; the total's plot is the current one, the spectrum's the one before
        values = session.command(f"noise v(vref) vdd dec {NOISE_POINTS} {low:g} {high:g}\n"
                                 + ngspice.emit("total", "onoise_total")
                                 + f"setplot previous\nwrdata {written.name} onoise_spectrum\n")
    try:
        total = values["total"][0]
    except (KeyError, IndexError):
        raise BenchError("the noise analysis printed no total") from None
    spectrum = read_table(written)
    print(f"spectral density at {spectrum[0, 0]:g} Hz: {spectrum[0, 1] * 1e6:.4g} uV/sqrt(Hz)",
          file=out)
    print(f"vn_uvrms = {total * 1e6:.5f}", file=out)
    print_retries(retries, out)


def drift(header, netlist, sizes, codes, folder, temperature, out=sys.stdout):
    """vref at the held code from -20 to 85 C, by the box method over three temperatures."""
    code, retries = codes[HELD_TARGET], []
    values = {}
    for point in DRIFT_TEMPERATURES:
        point_header = f"{header.rstrip()}\n.temp {point}"
        text = deck(point_header, netlist, code, sizes, temperature=point, title="drift",
                    nodeset=on_state(point_header, netlist, sizes,
                                     Path(folder) / f"drift_{point}", temperature=point))
        with ngspice.Session(text, Path(folder) / f"drift_{point}") as session:
            values[point] = operating_point(session, f"{code} at {point} C",
                                            retries=retries)["vref"]
        print(f"vref at {point} C: {values[point]:.6f} V", file=out)
    print(f"tc_ppm_per_c = {box_coefficient(values) * 1e6:.3f}", file=out)
    print_retries(retries, out)


BENCHES = {"startup": startup, "mc": mc, "line": line, "noise": noise, "drift": drift}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=BENCHES)
    add_model_arguments(parser, "build/bench")
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    parser.add_argument("--codes", default=str(picked_codes.PATH))
    arguments = parser.parse_args(argv)
    try:
        netlist, sizes = read_netlist(arguments.netlist)
        codes = picked_codes.load(arguments.codes, *sizes)
        header = model_header(arguments, arguments.seed)
        bench = BENCHES[arguments.bench]
        extra = {"seed": arguments.seed} if arguments.bench == "mc" else {}
        # figures reach stdout only once the whole bench has run
        out = io.StringIO()
        bench(header, netlist, sizes, codes, arguments.folder, arguments.temperature, out=out,
              **extra)
    except (BenchError, SearchError, KitError, ngspice.NgspiceError,
            picked_codes.CodesError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(out.getvalue())
    return 0


if __name__ == "__main__":
    sys.exit(main())
