"""The calibration loop: a code search for every 10 mV target from 0.5 to 1.2 V.

Run by signoff as the calibration bench's command, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR set, or by hand:

    python -m camref.search --corner tt --temperature 27 --netlist build/netlist/camref.spice
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .blocks.current_reference import CurrentReference
from .kit import KitError
from .netlist import subckt_ports
from .resistor_temperature import put_back

TARGETS = tuple(round(0.5 + 0.01 * index, 2) for index in range(71))
HEADROOM = 1.4          # V, highest vref at which output A still serves
HOLD = 0.6              # V on iout, as in every bench
SUPPLY = 1.8
LOGIC_HIGH = 1.8

# four ngspice processes a corner point: signoff checks a fault's corner points two at a time,
# and four workers took 104 s at ss -20 C where two took 152 s, with the same codes
WORKERS = 4

# ngspice's default reltol of 1e-3 would leave vref about 1 mV loose, half an LSB
OPTIONS = ".option reltol=1e-5 abstol=1e-15 gmin=1e-15"

# below this, an output's current is taken for the zero state of the core (leakage only);
# the search judges output B, held at 0.6 V, since output A starves where vref leaves it no
# headroom
ZERO_STATE = 1e-9

# power-up run, for a netlist that names none of the reference's nodes: vdd rises from zero,
# the start-up cell kicks the core, and the run ends at the start-up limit of 2 ms
POWER_UP_RAMP = 10e-6
POWER_UP_END = 2e-3
POWER_UP_STEP = 20e-6
NODES_FILE = "nodes.txt"
NODE_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")
NODESET_WIDTH = 6           # nodes on one .nodeset line


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Code:
    """Coarse and medium as thermometer levels, fine as a binary number."""

    coarse: int
    medium: int
    fine: int

    def __str__(self):
        return f"coarse {self.coarse} medium {self.medium} fine {self.fine}"


@dataclass(frozen=True)
class Reading:
    vref: float
    ibias: float
    idd: float


class Memo:
    """A measure(code) -> Reading callable that simulates each code once at a corner point.

    `known` holds every reading so far, so its length is the simulations spent.
    """

    def __init__(self, measure):
        self.measure = measure
        self.known = {}

    def __call__(self, code):
        if code not in self.known:
            reading = self.measure(code)
            if not isinstance(reading, Reading):
                raise SearchError(f"the model gave {reading!r} for {code}")
            self.known[code] = reading
        return self.known[code]


def search(measure, target, bits, diodes=3, levels=5):
    """Best code for one target; returns (code, reading, error, codes read).

    The coarse level is the lowest whose output with the medium and fine sections at full
    scale reaches the target. The medium bank then steps down from the top until the output
    with the fine string at zero falls below the target, a successive approximation sets
    the fine bits, and the fine search is repeated one medium level lower, so that a carry
    gap in the string can be stepped round. When the best code so far has its fine string at
    full scale, or its error exceeds half an LSB of that coarse level,
    the same medium and fine search runs once more on the next coarse level, whose window
    overlaps this one's top. The best code seen is kept, the lower code on a tie.
    """
    full = 2 ** bits - 1
    seen = {}

    def read(code):
        seen[code] = measure(code)
        return seen[code]

    def best():
        return min(seen, key=lambda code: (abs(seen[code].vref - target), code))

    def window(coarse):
        """Medium and fine search on one coarse level; none when every medium level's floor
        lies above the target."""
        medium = None
        for level in range(levels, -1, -1):
            if read(Code(coarse, level, 0)).vref < target:
                medium = level
                break
        if medium is None:
            return
        for level in (medium, medium - 1):
            if level < 0:
                continue
            fine = 0
            for bit in range(bits - 1, -1, -1):
                trial = fine | (1 << bit)
                if read(Code(coarse, level, trial)).vref <= target:
                    fine = trial
            if fine < full:
                read(Code(coarse, level, fine + 1))
            read(Code(coarse, level, fine))

    # coarse
    coarse = diodes
    for level in range(diodes + 1):
        if read(Code(level, levels, full)).vref >= target:
            coarse = level
            break

    window(coarse)
    if coarse < diodes:
        lsb = (read(Code(coarse, levels, full)).vref - read(Code(coarse, levels, 0)).vref) / full
        if best().fine == full or abs(seen[best()].vref - target) > lsb / 2:
            window(coarse + 1)

    code = best()
    return code, seen[code], seen[code].vref - target, len(seen)


def medium_steps(measure, diodes=3, levels=5):
    """Medium steps at vref with the fine string at zero, for every coarse code within headroom."""
    steps = {}
    for coarse in range(diodes + 1):
        values = [measure(Code(coarse, level, 0)).vref for level in range(levels + 1)]
        if max(values) <= HEADROOM:
            steps[coarse] = [b - a for a, b in zip(values, values[1:])]
    return steps


# ngspice

def bits_of(code, bits, diodes=3, levels=5):
    """Pin levels {pin: volts} of a code."""
    if not 0 <= code.coarse <= diodes or not 0 <= code.medium <= levels \
            or not 0 <= code.fine < 2 ** bits:
        raise SearchError(f"{code} lies outside the block's code range")
    pins = {}
    for bit in range(diodes):
        pins[f"coarse{bit}"] = LOGIC_HIGH if bit < code.coarse else 0.0
    for bit in range(levels):
        pins[f"medium{bit}"] = LOGIC_HIGH if bit < code.medium else 0.0
    for bit in range(bits):
        pins[f"fine{bit}"] = LOGIC_HIGH if code.fine >> bit & 1 else 0.0
    return pins


def code_ports(bits, diodes=3, levels=5):
    """The block's code ports in the order of its subcircuit line, MSB first in each bus."""
    return ([f"coarse[{bit}]" for bit in range(diodes - 1, -1, -1)]
            + [f"medium[{bit}]" for bit in range(levels - 1, -1, -1)]
            + [f"fine[{bit}]" for bit in range(bits - 1, -1, -1)])


def instance(bits, diodes=3, levels=5):
    """The block's instance line: vss on ground, gen_vss and iout on their meters."""
    return f"Xdut vdd 0 gen_vss vref iout {' '.join(code_ports(bits, diodes, levels))} camref"


def block_lines(title, header, netlist, bits, diodes, levels, vdd, temperature):
    """The deck's head: models, the block's netlist with its strips tempered, vdd's source,
    gen_vss and iout on meters, and every code bit on a source at 0 V."""
    lines = [f"* camref {title}", header.rstrip(), OPTIONS,
             put_back(netlist, temperature).rstrip(),
             f"VDD vdd 0 {vdd}", "VGEN gen_vss 0 0", f"VOUT iout 0 {HOLD}"]
    for name, count in (("coarse", diodes), ("medium", levels), ("fine", bits)):
        lines += [f"V{name}{bit} {name}[{bit}] 0 0" for bit in range(count)]
    return lines + [instance(bits, diodes, levels)]


def deck(header, netlist, bits, diodes, levels, supply, temperature, nodeset):
    """The bench: the block with its code pins on sources, gen_vss and iout on meters.

    The strips' tc1 and tc2 are put back at `temperature`, which ngspice would drop.
    `nodeset` is the on state's .nodeset (block_nodeset()).
    """
    lines = block_lines("calibration bench", header, netlist, bits, diodes, levels, supply,
                        temperature)
    return "\n".join(lines + [nodeset, ".end"]) + "\n"


def reference_nodeset(netlist, temperature):
    """The reference's on-state .nodeset inside the block, for a schematic or a flat extracted
    netlist alike."""
    try:
        return CurrentReference.from_sizes().checked_nodeset(netlist, "xdut.xreference",
                                                             temperature, within="camref")
    except KitError as error:
        raise SearchError(str(error)) from None


def block_nodeset(header, netlist, folder, bits, diodes=3, levels=5, supply=SUPPLY,
                  temperature=27):
    """The block's on-state .nodeset: the reference's nodes by name where the netlist keeps
    them, else the core's nets from a power-up run in `folder`.

    signoff names the nets of an extracted netlist only where its match with the schematic
    succeeds, so the netlist of a layout that differs from the schematic names none of the
    reference's nodes. A schematic that holds the reference must name them all.
    """
    try:
        return reference_nodeset(netlist, temperature)
    except SearchError as error:
        if f".subckt {CurrentReference.name} " in netlist.lower() or folder is None:
            raise
        print(f"{error}; the on state comes from a power-up run in {folder}", file=sys.stderr)
    return power_up_nodeset(header, netlist, folder, bits, diodes, levels, supply, temperature)


def power_up_deck(header, netlist, bits, diodes=3, levels=5, supply=SUPPLY, temperature=27):
    """vdd ramps from zero with every code bit low, and the node voltages at the end are
    written to NODES_FILE."""
    lines = block_lines("power-up run", header, netlist, bits, diodes, levels,
                        f"pwl(0 0 {POWER_UP_RAMP:g} {supply:g})", temperature)
    lines += [".control", f"tran {POWER_UP_STEP:g} {POWER_UP_END:g} 0 {POWER_UP_STEP:g}",
              f"wrnodev {NODES_FILE}", "let last = length(time) - 1",
              ngspice.emit("iout", "i(VOUT)[last]").rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_node_voltages(path):
    """{node: volts} from ngspice's wrnodev file, whose lines read .ic v(node) = volts."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"the power-up run wrote no node voltages at {path}")
    voltages = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise SearchError(f"cannot read node voltage line {line!r} in {path}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SearchError(f"cannot read node voltage line {line!r} in {path}") from None
        if not math.isfinite(value):
            raise SearchError(f"node voltage line {line!r} in {path} is not finite")
        voltages[match.group(1)] = value
    if not voltages:
        raise SearchError(f"the power-up run wrote no node voltages at {path}")
    return voltages


def nodeset_lines(voltages):
    """.nodeset lines, NODESET_WIDTH nodes to a line."""
    entries = [f"v({node})={value:.6g}" for node, value in voltages.items()]
    return "\n".join(".nodeset " + " ".join(entries[start:start + NODESET_WIDTH])
                     for start in range(0, len(entries), NODESET_WIDTH))


def core_nets(netlist, reference=None):
    """The block's nets on the reference's core and mirror devices, found by their kind, width
    and length in a flat netlist, supplies left out.

    These are the nets of the core's two states; a .nodeset on them alone costs an operating
    point about a quarter of what one on every node costs.
    """
    reference = reference or CurrentReference.from_sizes()
    sizes = {(group.kind, group.width, group.length) for group in (reference.core, reference.mirror)}
    nets = set()
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][:1] not in "XxMm":
            continue
        kind = next((kind for kind in ("nfet", "pfet") if kind in fields[5].lower()), None)
        options = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = (kind, float(options["w"]), float(options["l"]))
        except (KeyError, ValueError):
            continue
        if any(size[0] == want[0] and math.isclose(size[1], want[1], rel_tol=1e-6)
               and math.isclose(size[2], want[2], rel_tol=1e-6) for want in sizes):
            nets.update(net.lower() for net in fields[1:5])
    return nets - {"vdd", "vss", "gen_vss", "0"}


def check_on(iout, where):
    """Refuse a current of output B that only leakage leaves: the core's zero state."""
    if iout < ZERO_STATE:
        raise SearchError(f"the core sits in its zero state {where} (iout {iout * 1e9:.3g} nA)")


def power_up_nodeset(header, netlist, folder, bits, diodes=3, levels=5, supply=SUPPLY,
                     temperature=27):
    """The on state that the start-up cell reaches from a power-up, as .nodeset lines over the
    core's nets (every node where none is found); fails where the core is still in its zero
    state at the end."""
    folder = Path(folder)
    values = ngspice.run(power_up_deck(header, netlist, bits, diodes, levels, supply,
                                       temperature), folder)
    try:
        iout = values["iout"][0]
    except (KeyError, IndexError):
        raise SearchError(f"the power-up run in {folder} printed no iout") from None
    check_on(iout, f"{POWER_UP_END * 1e3:g} ms after power-up")
    voltages = read_node_voltages(folder / NODES_FILE)
    # the core's nets where the sizes find them, else every node
    nets = core_nets(netlist)
    core = {node: value for node, value in voltages.items()
            if node.rpartition(".")[2].lower() in nets}
    return nodeset_lines(core or voltages)


class Bench:
    """One ngspice process in pipe mode for one corner point.

    `nodeset` is the on state's .nodeset; by default block_nodeset() finds it, with any
    power-up run in the folder's power_up.
    """

    def __init__(self, header, netlist, folder, bits, diodes=3, levels=5, supply=SUPPLY,
                 temperature=27, nodeset=None):
        self.bits, self.diodes, self.levels = bits, diodes, levels
        if nodeset is None:
            nodeset = block_nodeset(header, netlist, Path(folder) / "power_up", bits, diodes,
                                    levels, supply, temperature)
        self.session = ngspice.Session(deck(header, netlist, bits, diodes, levels, supply,
                                            temperature, nodeset), folder)
        self.pins = {}

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.session.close()

    def __call__(self, code):
        pins = bits_of(code, self.bits, self.diodes, self.levels)
        commands = "".join(f"alter V{pin} dc = {volts}\n" for pin, volts in pins.items()
                           if self.pins.get(pin) != volts)
        commands += ("op\n" + ngspice.emit("vref", "v(vref)") + ngspice.emit("ibias", "i(VGEN)")
                     + ngspice.emit("idd", "-i(VDD)") + ngspice.emit("iout", "i(VOUT)"))
        values = self.session.command(commands)
        self.pins = pins
        try:
            reading = Reading(*(values[name][0] for name in ("vref", "ibias", "idd")))
            iout = values["iout"][0]
        except (KeyError, IndexError):
            raise SearchError(f"the bench printed no vref, ibias, idd or iout for {code}") from None
        check_on(iout, f"at {code}")
        return reading


def netlist_bits(netlist):
    """N_F, coarse diodes and medium bits from the camref subcircuit's ports."""
    ports = subckt_ports(netlist, "camref")
    count = {name: sum(port.startswith(f"{name}[") for port in ports)
             for name in ("coarse", "medium", "fine")}
    if not all(count.values()):
        raise SearchError(f"the camref subcircuit has no complete code ports: {count}")
    return count["fine"], count["coarse"], count["medium"]


def shares(targets, workers):
    """The targets in `workers` contiguous runs of nearly equal length."""
    if workers < 1:
        raise SearchError(f"the search needs one worker at least, not {workers}")
    size, extra = divmod(len(targets), workers)
    parts, start = [], 0
    for worker in range(workers):
        end = start + size + (worker < extra)
        parts.append(tuple(targets[start:end]))
        start = end
    return parts


def shared(memos, code):
    """A code's reading from whichever worker has read it, else from the first."""
    for memo in memos:
        if code in memo.known:
            return memo.known[code]
    return memos[0](code)


def calibrate(measures, bits, diodes=3, levels=5, targets=TARGETS, out=sys.stdout):
    """Search every target and print the calibration bench's figures.

    `measures` is one measure(code) for each worker, or a single one. Each worker takes a
    contiguous share of the targets, and readings are shared between the targets of a share,
    so a code is simulated once there; each target's line gives the codes its search read
    and how many were new. The medium steps come from the first worker. Each coarse level's
    window and steps follow, in lines that are not `name = number`, so that signoff does not
    take them for figures of its own.
    """
    if callable(measures):
        measures = [measures]
    memos = [Memo(measure) for measure in measures]

    def work(memo, share):
        lines, results = [], []
        for target in share:
            before = len(memo.known)
            code, reading, error, read = search(memo, target, bits, diodes, levels)
            results.append((target, code, reading, error))
            lines += [f"target {target:.2f} V: {code}, vref {reading.vref:.5f} V, {read} "
                      f"simulations ({len(memo.known) - before} new)",
                      f"target_error_mv = {abs(error) * 1e3:.4f}",
                      f"ibias_na = {reading.ibias * 1e9:.4f}",
                      f"idd_na = {reading.idd * 1e9:.4f}"]
        return lines, results

    parts = shares(targets, len(memos))
    with ThreadPoolExecutor(max_workers=len(memos)) as pool:
        done = list(pool.map(work, memos, parts))
    results = []
    for lines, part in done:
        print("\n".join(lines), file=out)
        results += part
    steps = medium_steps(memos[0], diodes, levels)
    for values in steps.values():
        for step in values:
            print(f"medium_step_mv = {step * 1e3:.4f}", file=out)
    for coarse in range(diodes + 1):
        floor = shared(memos, Code(coarse, 0, 0)).vref
        top = shared(memos, Code(coarse, levels, 2 ** bits - 1)).vref
        print(f"window coarse {coarse}: floor {floor:.5f} V, top {top:.5f} V", file=out)
    for coarse, values in steps.items():
        print(f"steps coarse {coarse}: {' '.join(f'{step * 1e3:.4f}' for step in values)} mV",
              file=out)
    print(f"simulations in all: {sum(len(memo.known) for memo in memos)}", file=out)
    return results


def add_model_arguments(parser, folder):
    """Netlist, model section, temperature and run folder, from signoff's variables."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="file with the model section and temperature")
    parser.add_argument("--corner", help="kit section, when there is no header file")
    parser.add_argument("--temperature", type=float,
                        default=float(os.environ.get("SIGNOFF_TEMP", 27)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", folder))


def model_header(arguments, seed=1):
    """The header file that signoff wrote, or a kit section when there is none."""
    if arguments.header:
        if not Path(arguments.header).is_file():
            raise SearchError(f"no header at {arguments.header!r}")
        return f".include {Path(arguments.header).resolve()}"
    if arguments.corner:
        return ngspice.header(arguments.corner, arguments.temperature, seed=seed)
    raise SearchError("neither a header file nor a corner was given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_model_arguments(parser, "build/search")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", SUPPLY)))
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice processes, each searching a share of the targets")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist or not Path(arguments.netlist).is_file():
            raise SearchError(f"no netlist at {arguments.netlist!r}")
        netlist = Path(arguments.netlist).read_text()
        header = model_header(arguments)
        bits, diodes, levels = netlist_bits(netlist)
        # one power-up run at most, shared by the workers
        nodeset = block_nodeset(header, netlist, Path(arguments.folder) / "power_up", bits,
                                diodes, levels, arguments.supply, arguments.temperature)
        with ExitStack() as stack:
            benches = [stack.enter_context(Bench(header, netlist,
                                                 Path(arguments.folder) / f"calibration_{worker}",
                                                 bits, diodes, levels, arguments.supply,
                                                 arguments.temperature, nodeset))
                       for worker in range(arguments.workers)]
            calibrate(benches, bits, diodes, levels)
    except (SearchError, KitError, ngspice.NgspiceError, ValueError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
