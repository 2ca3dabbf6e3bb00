"""Benches of the bias tree: dc, settle and mc, run by signoff or by hand."""

import argparse
import io
import math
import os
import re
import sys
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from .characterise import BenchError, read_table, settle_time
from .kit import KitError
from .reference_bench import read_block_netlist
from .netlist import TEMPLATES, subckt_ports

BENCHES = Path(__file__).resolve().parents[1] / "benches"

CELL = "bias_tree"
OUTPUTS = 8
PORTS = ["vdd", "vss", "iin"] + [f"out[{k}]" for k in reversed(range(OUTPUTS))]
SUPPLY = 1.8
OPTIONS = ".option reltol=1e-5 abstol=1e-15 gmin=1e-15"

# dc bench
HOLD = 0.6
INPUT = 20e-9
COMPLIANCE_INPUT = 20e-9
COMPLIANCE_RANGE = (0.3, 1.5)
COMPLIANCE_MIDDLE = 0.9
COMPLIANCE_STEP = 0.05

# settle bench, whose run ends 1 ms past the 1 ms limit
RAMP = 10e-6
RUN = 2e-3
LARGEST_STEP = 2e-6
BAND = 0.01

# the input node must sit inside the rails, or the tree does not sink iin
GATE_LIMITS = (0.0, SUPPLY)

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15

_CURRENT = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)a?\s*$", re.I)
_PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + KELVIN)


def parse_current(text):
    """A current as signoff's `at` gives it (10n, 2e-8, 20nA), in A; refuses the rest."""
    match = _CURRENT.match(str(text))
    if not match:
        raise BenchError(f"cannot read the input current {text!r}")
    value = float(match.group(1)) * _PREFIX[match.group(2).lower()]
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the input current must be positive, not {text!r}")
    return value


# decks

def _environment():
    if not BENCHES.is_dir():
        raise BenchError(f"no bench folder at {BENCHES}")
    return jinja2.Environment(loader=jinja2.FileSystemLoader([BENCHES, TEMPLATES]),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **context):
    return _environment().get_template(template).render(**context).rstrip("\n") + "\n"


def standin(bottom, top):
    """The tree drawn flat from two device groups, for the sizing and the tests."""
    return render("bias_tree_standin.spice.j2", ports=PORTS, outputs=OUTPUTS, bottom=bottom,
                  top=top)


def read_netlist(path):
    """The netlist's text, refused without a bias_tree of the contract's ports."""
    return read_block_netlist(path, CELL, PORTS)


def pins(netlist, nodes):
    """The subcircuit's ports in its own order, each on the bench node that `nodes` names."""
    return [nodes[port] for port in subckt_ports(netlist, CELL)]


def bench_nodes():
    nodes = {"vdd": "vdd", "vss": "0", "iin": "iin"}
    nodes.update({f"out[{k}]": f"out{k}" for k in range(OUTPUTS)})
    return nodes


def deck(header, netlist, iin=INPUT, hold=HOLD, ramp=None, bench="dc"):
    return render("bias_tree.spice.j2", bench=bench,
                  header=f"{header.rstrip()}\n{OPTIONS}", netlist=netlist.rstrip(),
                  iin=f"{iin:.6g}", ramp=None if ramp is None else f"{ramp:g}",
                  supply=f"{SUPPLY:g}", hold=f"{hold:g}", outputs=OUTPUTS,
                  pins=pins(netlist, bench_nodes()))


def mismatch_deck(header, netlist, copies, iin=INPUT, hold=HOLD):
    """`copies` trees in one deck; with the kit's mismatch section each is its own sample."""
    nodes = []
    for copy in range(copies):
        named = {"vdd": "vdd", "vss": "0", "iin": f"iin{copy}"}
        named.update({f"out[{k}]": f"o{copy}_{k}" for k in range(OUTPUTS)})
        nodes.append(pins(netlist, named))
    return render("bias_tree_mismatch.spice.j2", header=f"{header.rstrip()}\n{OPTIONS}",
                  netlist=netlist.rstrip(), copies=copies, iin=f"{iin:.6g}", hold=f"{hold:g}",
                  supply=f"{SUPPLY:g}", outputs=OUTPUTS, pins=nodes)


# readings in one ngspice session

def _one(values, name):
    found = values.get(name, [])
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} values for {name}, expected 1")
    return found[0]


def currents(session, iin, hold, probes=()):
    """(gate voltage, [current into out[k]], {probe: value}) at one operating point.

    `probes` are ngspice expressions read at the same point, such as inner nodes.
    """
    commands = f"alter iin dc = {iin:.6g}\nalter vhold dc = {hold:g}\nop\n"
    commands += ngspice.emit("gate", "v(iin)")
    commands += "".join(ngspice.emit(f"out{k}", f"i(va{k})") for k in range(OUTPUTS))
    commands += "".join(ngspice.emit(f"probe{index}", probe) for index, probe in enumerate(probes))
    values = session.command(commands)
    gate = _one(values, "gate")
    low, high = GATE_LIMITS
    if not low < gate < high:
        raise BenchError(f"the input sits at {gate:.4g} V with {iin * 1e9:g} nA, outside "
                         f"{low:g} to {high:g} V, so the tree does not sink it")
    return (gate, [_one(values, f"out{k}") for k in range(OUTPUTS)],
            {probe: _one(values, f"probe{index}") for index, probe in enumerate(probes)})


def sweep(session, written, iin=COMPLIANCE_INPUT):
    """(volts, currents[point, output]) with every output swept over COMPLIANCE_RANGE."""
    low, high = COMPLIANCE_RANGE
    vectors = " ".join(f"i(va{k})" for k in range(OUTPUTS))
    session.command(f"alter iin dc = {iin:.6g}\n"
                    f"dc vhold {low:g} {high:g} {COMPLIANCE_STEP:g}\n"
                    f"set wr_singlescale\nwrdata {Path(written).name} {vectors}\n")
    table = read_table(written, columns=OUTPUTS + 1)
    return table[:, 0], table[:, 1:]


def transient(session, written, end):
    """(times, currents[time, output]) of the transient that ramps iin from zero."""
    vectors = " ".join(f"i(va{k})" for k in range(OUTPUTS))
    session.command("option reltol=1e-4\n"
                    f"tran {LARGEST_STEP:g} {end:g} 0 {LARGEST_STEP:g}\n"
                    f"set wr_singlescale\nwrdata {Path(written).name} {vectors}\n")
    table = read_table(written, columns=OUTPUTS + 1)
    return table[:, 0], table[:, 1:]


# figures

def ratios(outputs, iin):
    """Each output's current over the input's."""
    if not iin > 0:
        raise BenchError(f"the input current must be positive, not {iin!r}")
    if len(outputs) != OUTPUTS:
        raise BenchError(f"{len(outputs)} output currents, expected {OUTPUTS}")
    return [current / iin for current in outputs]


def compliance(volts, table, middle=COMPLIANCE_MIDDLE, span=COMPLIANCE_RANGE):
    """Each output's change over the swept range (greatest less least current), over its
    current at `middle`."""
    volts = np.asarray(volts, float)
    table = np.asarray(table, float)
    if table.ndim != 2 or len(volts) != table.shape[0] or len(volts) < 3:
        raise BenchError("the compliance sweep has no usable points")
    if volts.min() > span[0] + 1e-9 or volts.max() < span[1] - 1e-9:
        raise BenchError(f"the compliance sweep covers {volts.min():g} to {volts.max():g} V, "
                         f"not {span[0]:g} to {span[1]:g} V")
    inside = (volts >= span[0] - 1e-9) & (volts <= span[1] + 1e-9)
    figures = []
    for k in range(table.shape[1]):
        nominal = float(np.interp(middle, volts, table[:, k]))
        if nominal <= 0:
            raise BenchError(f"out[{k}] sinks {nominal:.4g} A at {middle:g} V, so its "
                             "compliance has no scale")
        values = table[inside, k]
        figures.append(float(values.max() - values.min()) / nominal)
    return figures


def slowest(times, table, finals, band=BAND, start=0.0):
    """(settling time of the slowest output after `start`, its index, whether all settled)."""
    times = np.asarray(times, float)
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(finals) or len(times) != table.shape[0]:
        raise BenchError("the transient has no usable waveforms")
    settled = [settle_time(times, table[:, k], final, band, start)
               for k, final in enumerate(finals)]
    worst = max(range(len(settled)), key=lambda k: settled[k][0])
    return settled[worst][0], worst, all(done for _, done in settled)


def spread(samples):
    """sigma over mean of each column of samples[sample, output], sigma with n - 1."""
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape[0] < 2:
        raise BenchError("a spread needs two samples at least")
    means = samples.mean(axis=0)
    if (means <= 0).any():
        raise BenchError("an output's mean current is not positive")
    return list(samples.std(axis=0, ddof=1) / means)


# benches

def dc(header, netlist, folder, iin=INPUT, hold=HOLD, out=sys.stdout):
    """ratio of every output at `iin` with the outputs at `hold`; compliance at 20 nA."""
    folder = Path(folder) / "dc"
    with ngspice.Session(deck(header, netlist, iin, hold), folder) as session:
        gate, outputs, _ = currents(session, iin, hold)
        volts, table = sweep(session, folder / "compliance.txt")
    print(f"input at {iin * 1e9:g} nA sits at {gate:.4f} V, outputs at {hold:g} V", file=out)
    for ratio in ratios(outputs, iin):
        print(f"ratio = {ratio:.6f}", file=out)
    for figure in compliance(volts, table):
        print(f"compliance = {figure:.6f}", file=out)
    print("each list runs from out[0] to out[7]; compliance at "
          f"{COMPLIANCE_INPUT * 1e9:g} nA", file=out)


def settle(header, netlist, folder, iin=INPUT, out=sys.stdout):
    """settle_ms: from the start of the ramp until every output stays within BAND."""
    folder = Path(folder) / "settle"
    with ngspice.Session(deck(header, netlist, iin, HOLD, RAMP, "settle"), folder) as session:
        _, finals, _ = currents(session, iin, HOLD)
        times, table = transient(session, folder / "settle.txt", RUN)
    if min(finals) <= 0:
        raise BenchError(f"an output sinks {min(finals):.4g} A at the final point")
    time, worst, settled = slowest(times, table, finals)
    print(f"slowest output out[{worst}] " + ("settled" if settled else
          "never settled; the run's length stands") + f" at {time * 1e3:.4f} ms", file=out)
    print(f"settle_ms = {time * 1e3:.5f}", file=out)


def mc(header, netlist, folder, iin=INPUT, out=sys.stdout, seed=1):
    """ratio_out0 to ratio_out7 of one mismatch sample."""
    text = deck(header, netlist, iin, HOLD, bench="mc")
    with ngspice.Session(text, Path(folder) / "mc", seed=seed) as session:
        _, outputs, _ = currents(session, iin, HOLD)
    for k, ratio in enumerate(ratios(outputs, iin)):
        print(f"ratio_out{k} = {ratio:.6f}", file=out)


def cascode_resistance(gm, gmbs, gds_top, gds_bottom):
    """r_top + r_bottom + (gm + gmbs) r_top r_bottom: the top's gate is held by the input, so
    its source moves against gate and body both."""
    if gds_top <= 0 or gds_bottom <= 0:
        raise BenchError(f"drain conductances must be positive, not {gds_top!r} and "
                         f"{gds_bottom!r}")
    r_top, r_bottom = 1 / gds_top, 1 / gds_bottom
    return r_top + r_bottom + (gm + gmbs) * r_top * r_bottom


def swept_resistance(volts, column, span=COMPLIANCE_RANGE):
    """The output's resistance from the ends of its sweep."""
    low, high = (float(np.interp(v, volts, column)) for v in span)
    if high <= low:
        raise BenchError(f"the output's current does not rise from {span[0]:g} to {span[1]:g} V")
    return (span[1] - span[0]) / (high - low)


def header_text(arguments, mismatch, seed):
    """The header file that signoff wrote, or a kit section for a run by hand."""
    if arguments.header:
        if not Path(arguments.header).is_file():
            raise BenchError(f"no header at {arguments.header!r}")
        return f".include {Path(arguments.header).resolve()}"
    if arguments.corner:
        return ngspice.header(arguments.corner, arguments.temperature, mismatch=mismatch,
                              seed=seed)
    raise BenchError("neither a header file nor a corner was given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("dc", "settle", "mc"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", help="kit section, when there is no header file")
    parser.add_argument("--temperature", type=float,
                        default=float(os.environ.get("SIGNOFF_TEMP") or 27))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/bias_tree")
    parser.add_argument("--iin", default=os.environ.get("SIGNOFF_IIN") or "20n")
    parser.add_argument("--hold", type=float, default=HOLD, help="output voltage of dc (V)")
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED") or "1")
    arguments = parser.parse_args(argv)
    try:
        try:
            seed = int(arguments.seed)
        except ValueError:
            raise BenchError(f"cannot read the seed {arguments.seed!r}") from None
        iin = parse_current(arguments.iin)
        netlist = read_netlist(arguments.netlist)
        header = header_text(arguments, arguments.bench == "mc", seed)
        # figures reach stdout only once the whole bench has run
        out = io.StringIO()
        if arguments.bench == "dc":
            dc(header, netlist, arguments.folder, iin, arguments.hold, out)
        elif arguments.bench == "settle":
            settle(header, netlist, arguments.folder, iin, out)
        else:
            mc(header, netlist, arguments.folder, iin, out, seed)
    except (BenchError, KitError, ngspice.NgspiceError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(out.getvalue())
    return 0


if __name__ == "__main__":
    sys.exit(main())
