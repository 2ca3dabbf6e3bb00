"""The oscillator's bench: period, formula ratio, duty, supply and start from one transient."""

import argparse
import io
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from .characterise import BenchError, read_table
from .kit import KitError
from .reference_bench import read_block_netlist
from .netlist import TEMPLATES, subckt_ports

BENCHES = Path(__file__).resolve().parents[1] / "benches"

CELL = "oscillator"
PORTS = ["vdd", "vss", "ib", "clk"]
SUPPLY = 1.8
IB = 20e-9
RAMP = 10e-6
# Gear integration: with the trapezoidal rule clk rang past the supply at its fast edges and
# crossed mid-supply twice at three of the 21 corner points.
OPTIONS = ".option reltol=1e-4 abstol=1e-15 gmin=1e-15 method=gear"

# The run covers a start at the 2 ms limit and two periods at the 1 ms limit, so that every
# point inside the rows shows two whole periods after its first edge.
RUN = 4.3e-3
LARGEST_STEP = 2e-6

# the middle of each half period, away from the edges, where the ramps and currents are read
WINDOW = (0.25, 0.75)

# the least change of C_P's voltage across a window that counts as a ramp (V)
LEAST_RAMP = 0.01

PROBES = ["v(clk)", "v(xdut.cp)", "v(xdut.vr1)", "v(xdut.vbn)", "i(vdd)", "i(vib)"]
MIM = "sky130_fd_pr__cap_mim_m3_1"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SCALE = {"": 1.0, "u": 1.0, "m": 1e3, "n": 1e-3}


# decks

def render(template, **context):
    if not BENCHES.is_dir():
        raise BenchError(f"no bench folder at {BENCHES}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([BENCHES, TEMPLATES]),
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(**context).rstrip("\n") + "\n"


def read_netlist(path):
    """The netlist's text, refused without an oscillator of the contract's ports."""
    return read_block_netlist(path, CELL, PORTS)


def deck(header, netlist, ib=IB):
    nodes = {"vdd": "vdd", "vss": "0", "ib": "ib", "clk": "clk"}
    return render("oscillator.spice.j2", header=f"{header.rstrip()}\n{OPTIONS}",
                  netlist=netlist.rstrip(), supply=f"{SUPPLY:g}", ib=f"{ib:.6g}",
                  ramp=f"{RAMP:g}",
                  pins=[nodes[port] for port in subckt_ports(netlist, CELL)])


# the drawn capacitor

def _microns(text):
    """A width or length as a netlist writes it (26, 26u, 2.6e-05), in um."""
    match = re.fullmatch(rf"({_NUMBER})([umn]?)", text.strip(), re.I)
    if not match:
        raise BenchError(f"cannot read the MIM size {text!r}")
    value = float(match.group(1)) * _SCALE[match.group(2).lower()]
    # a bare number below a nanometre is in metres
    if not match.group(2) and value < 1e-3:
        value *= 1e6
    if not value > 0:
        raise BenchError(f"the MIM size {text!r} is not positive")
    return value


def mim_sizes(netlist):
    """(width, length, count) in um of every MIM instance in the netlist."""
    found = []
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or MIM not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise BenchError(f"a {MIM} line gives no w and l: {line.strip()!r}")
        count = 1.0
        for key in ("m", "mult"):
            if key in values:
                try:
                    count *= float(values[key])
                except ValueError:
                    raise BenchError(f"cannot read {key}={values[key]} on {line.strip()!r}") from None
        found.append((_microns(values["w"]), _microns(values["l"]), count))
    if not found:
        raise BenchError(f"the netlist holds no {MIM}")
    return found


def drawn_capacitance(netlist, density, shrink):
    """C_P in F from the drawn rectangles, as the kit's model takes them at one corner."""
    if not density > 0:
        raise BenchError(f"the MIM density must be positive, not {density!r}")
    return sum(count * density * (width + shrink * 1e6) * (length + shrink * 1e6)
               for width, length, count in mim_sizes(netlist))


# figures

def crossings(times, values, level, rising):
    """Times at which `values` crosses `level`, upward or downward, interpolated."""
    times = np.asarray(times, float)
    values = np.asarray(values, float) - level
    if rising:
        found = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        found = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    fraction = values[found] / (values[found] - values[found + 1])
    return times[found] + fraction * (times[found + 1] - times[found])


def _mean(times, values, start, end):
    """Time average of a waveform over [start, end]."""
    inside = (times > start) & (times < end)
    points = np.concatenate(([start], times[inside], [end]))
    samples = np.interp(points, times, values)
    return float(np.trapezoid(samples, points) / (end - start))


def _slope(times, values, start, end):
    inside = (times >= start) & (times <= end)
    if inside.sum() < 3:
        raise BenchError(f"too few points to read the ramp from {start * 1e3:.4f} to "
                         f"{end * 1e3:.4f} ms")
    return float(np.polyfit(times[inside], values[inside], 1)[0])


def _windows(first, second):
    """The middle of the half period from `first` to `second`."""
    low, high = WINDOW
    return first + low * (second - first), first + high * (second - first)


@dataclass
class Figures:
    period: float           # s
    duty: float
    start: float            # s after the ramp
    supply: float           # A, the ib current excluded
    formula_ratio: float = None
    difference: float = None  # V_R1 - V_R2
    charge: float = None      # A
    discharge: float = None   # A
    capacitance: float = None  # F
    periods: int = 0
    note: str = ""
    high: float = None        # V_R1
    low: float = None         # V_R2

    @property
    def current(self):
        """I_B, the current that gives the formula's period from both half periods."""
        return 2 * self.charge * self.discharge / (self.charge + self.discharge)

    @property
    def formula(self):
        return 2 * self.capacitance * self.difference / self.current


def figures(table, capacitance, run=RUN, ramp=RAMP, supply=SUPPLY):
    """The bench's figures from the transient's columns (time, then PROBES) and the drawn
    capacitance at the corner (F).

    Where clk has fewer than two rising edges, the run's length stands as the period and the
    start, and there is no formula ratio.
    """
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(PROBES) + 1 or table.shape[0] < 3:
        raise BenchError("the transient has no usable waveforms")
    times, clk, cp, vr1, vbn, vdd_current, ib_current = table.T
    if np.any(np.diff(times) <= 0):
        raise BenchError("the transient's times do not rise")
    # ngspice gives a source's current into its positive node
    drawn = -vdd_current
    sunk = ib_current
    level = supply / 2
    rises = crossings(times, clk, level, True)
    rises = rises[rises > ramp]
    falls = crossings(times, clk, level, False)
    end = times[-1]
    if len(rises) < 2:
        after = times > ramp
        high = float(np.mean(clk[after] > level)) if after.any() else 0.0
        return Figures(period=run, duty=high, start=run,
                       supply=_mean(times, drawn - sunk, ramp, end), periods=0)

    # two whole periods where there are three rising edges, else the one there is
    edges = rises[:3]
    periods = len(edges) - 1
    first, last = edges[0], edges[-1]
    period = (last - first) / periods
    high_time = 0.0
    charging, discharging = [], []
    for rise, following in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if len(fall) != 1:
            raise BenchError(f"clk falls {len(fall)} times between its rising edges at "
                             f"{rise * 1e3:.4f} and {following * 1e3:.4f} ms")
        high_time += fall[0] - rise
        # clk high discharges C_P, clk low charges it
        discharging.append(_windows(rise, fall[0]))
        charging.append(_windows(fall[0], following))

    supply_current = _mean(times, drawn - sunk, first, last)
    # The comparator's own supply current changes within each half period, so the supply
    # cannot separate the charge current; both currents are read from the ramps on C_P.
    # Where C_P does not ramp up and down, the period and the rest still stand and the
    # formula ratio is left out, which fails its row.
    result = Figures(period=period, duty=high_time / (last - first), start=first - ramp,
                     supply=supply_current, capacitance=capacitance, periods=periods)
    try:
        rising = [_slope(times, cp, *window) for window in charging]
        falling = [-_slope(times, cp, *window) for window in discharging]
    except BenchError as error:
        result.note = f"no formula ratio: {error}"
        return result
    up, down = float(np.mean(rising)), float(np.mean(falling))
    moves = [slope * (end - start) for slope, (start, end)
             in zip(rising + falling, charging + discharging)]
    if min(moves) < LEAST_RAMP:
        result.note = (f"no formula ratio: C_P does not ramp up and down (slopes {up:.4g} and "
                       f"{-down:.4g} V/s)")
        return result
    result.high = _mean(times, vr1, first, last)
    result.low = _mean(times, vbn, first, last)
    difference = result.high - result.low
    if not difference > 0:
        raise BenchError(f"V_R1 - V_R2 is {difference:.4g} V, not positive")
    result.difference = difference
    result.charge = float(capacitance * up)
    result.discharge = float(capacitance * down)
    result.formula_ratio = period / result.formula
    return result


def report(result, out):
    if result.periods == 0:
        print("clk has fewer than two rising edges; the run's length stands as the period",
              file=out)
    elif result.note:
        print(result.note, file=out)
    else:
        print(f"over {result.periods} periods: V_R1 = {result.high:.5f} V, V_R2 = "
              f"{result.low:.5f} V, V_R1 - V_R2 = {result.difference:.5f} V, "
              f"charge {result.charge * 1e9:.4f} nA, discharge {result.discharge * 1e9:.4f} nA, "
              f"I_B {result.current * 1e9:.4f} nA, C_P {result.capacitance * 1e12:.5f} pF, "
              f"formula {result.formula * 1e3:.5f} ms", file=out)
    print(f"period_ms = {result.period * 1e3:.6f}", file=out)
    if result.formula_ratio is not None:
        print(f"formula_ratio = {result.formula_ratio:.6f}", file=out)
    print(f"duty = {result.duty:.6f}", file=out)
    print(f"supply_na = {result.supply * 1e9:.5f}", file=out)
    print(f"start_ms = {result.start * 1e3:.6f}", file=out)


# simulation

def _one(values, name):
    found = values.get(name, [])
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} values for {name}, expected 1")
    return found[0]


def simulate(header, netlist, folder, ib=IB, run=RUN, step=LARGEST_STEP):
    """(transient table, MIM density, MIM width correction)."""
    folder = Path(folder)
    with ngspice.Session(deck(header, netlist, ib), folder) as session:
        values = session.command("op\n" + ngspice.emit("density", "v(ca)")
                                 + ngspice.emit("shrink", "v(dw)"))
        written = folder / "tran.txt"
        session.command(f"tran {step / 10:g} {run:g} 0 {step:g}\n"
                        f"set wr_singlescale\nwrdata {written.name} {' '.join(PROBES)}\n")
        table = read_table(written, columns=len(PROBES) + 1)
    return table, _one(values, "density"), _one(values, "shrink")


def bench(header, netlist, folder, ib=IB, out=sys.stdout, run=RUN, step=LARGEST_STEP):
    table, density, shrink = simulate(header, netlist, folder, ib, run, step)
    capacitance = drawn_capacitance(netlist, density, shrink)
    result = figures(table, capacitance, run=run)
    report(result, out)
    return result


def header_text(arguments):
    """The header file that signoff wrote, or a kit section for a run by hand."""
    if arguments.header:
        if not Path(arguments.header).is_file():
            raise BenchError(f"no header at {arguments.header!r}")
        return f".include {Path(arguments.header).resolve()}"
    if arguments.corner:
        return ngspice.header(arguments.corner, arguments.temperature,
                              resistor=arguments.resistor)
    raise BenchError("neither a header file nor a corner was given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("osc",))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", help="kit section, when there is no header file")
    parser.add_argument("--resistor", default="nominal", choices=ngspice.RESISTORS,
                        help="resistor and capacitor corner, with --corner")
    parser.add_argument("--temperature", type=float,
                        default=float(os.environ.get("SIGNOFF_TEMP") or 27))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/oscillator")
    arguments = parser.parse_args(argv)
    try:
        netlist = read_netlist(arguments.netlist)
        header = header_text(arguments)
        # figures reach stdout only once the whole bench has run
        out = io.StringIO()
        bench(header, netlist, Path(arguments.folder) / "osc", out=out)
    except (BenchError, KitError, ngspice.NgspiceError) as error:
        print(f"osc failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(out.getvalue())
    return 0


if __name__ == "__main__":
    sys.exit(main())
