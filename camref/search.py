"""The calibration bench: the code for every 10 mV target from 0.5 to 1.2 V at one corner point.

Run by signoff as the calibration bench's command, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR set, or by hand:

    python -m camref.search --corner tt --temperature 27 --netlist build/netlist/camref.spice
    python -m camref.search steps --corner tt --temperature 27 --netlist ...   the medium steps only
"""

import argparse
import io
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import ngspice
from .blocks.current_reference import CurrentReference
from .kit import KitError
from .netlist import subckt_ports
from .resistor_temperature import put_back
from .window_model import ModelError, WindowModel

TARGETS = tuple(round(0.5 + 0.01 * index, 2) for index in range(71))
HEADROOM = 1.4          # V, highest vref at which output A still serves
HOLD = 0.6              # V on iout, as in every bench
SUPPLY = 1.8
LOGIC_HIGH = 1.8

# ngspice's default reltol of 1e-3 would leave vref about 1 mV loose, half an LSB
RELTOL = "1e-5"
OPTIONS = f".option reltol={RELTOL} abstol=1e-15 gmin=1e-15"
# the transients (the power-up run here, the start-up bench's) run at reltol 1e-4, and the
# operating points after them at 1e-5 again: at tt 27 C the start-up bench's code for 0.5 V
# settled in 30.7 us against 35.4 us at 1e-5 (the 1% band is crossed between time points),
# and its transient took 43% less time
TRANSIENT_RELTOL = "1e-4"

# below this, an output's current is taken for the zero state of the core (leakage only);
# the search judges output B, held at 0.6 V, since output A starves where vref leaves it no
# headroom
ZERO_STATE = 1e-9

# a reading outside these is a false operating point: code (1, 5, 126) at tt 27 C converges to
# vref 1.850 V and I_BIAS -0.138 A with no ngspice error
BIAS_RANGE = (10e-9, 40e-9)

# floors drawn on past the headroom by more than this are not read
FLOOR_REACH = 0.15      # V
# a window's top is read just this far past the headroom
HEADROOM_REACH = 0.01   # V

# window fit: readings at these shares of the codes that reach past the targets by REACH
REACH = 0.02            # V
SHARES = (0.25, 0.5, 0.75)
# a window whose floor lies just under the highest target is still fitted over this many codes,
# so that its shares fall on distinct codes
LEAST_TOP = 16
# least error that the fit is assumed to carry before any check has measured it
PRIOR_ERROR = 0.05e-3   # V
# a window is checked while its predicted error lies within the fit's error, less this, of the
# best error read so far; the search then ends within this of the best code of any window
AIM = 0.1e-3            # V
# a neighbour is read only where the fit says it lies closer to the target by more than this
NEIGHBOUR_GAIN = 0.01e-3
# The fit's error is only known where a check has landed, and a window between the fit's
# readings can be off by more (0.3 mV over codes 10 to 50 of one window, in design review U1).
# So the second pass reads the first window skipped for each target once where it lies within
# AIM of the best reading, unless a check has read that window within this many fine codes.
PROBE_SPAN = 8
# a fit that misses its own readings by more than this does not describe the string (0.03 mV
# is usual), and a window checked on its word would cost hundreds of readings a corner point
# (a shorted fine MSB misses by 15 mV); then no window is checked, and every target takes the
# best code read, which can only make its error look larger
FIT_LIMIT = 1e-3        # V
# readings for checks at one corner point, all targets together: about one a target is usual
CHECK_LIMIT = 300

# power-up run, for a netlist that names none of the reference's nodes: vdd rises from zero,
# the start-up cell kicks the core, and the run ends at the start-up limit of 2 ms
POWER_UP_RAMP = 10e-6
POWER_UP_END = 2e-3
POWER_UP_STEP = 20e-6
NODES_FILE = "nodes.txt"
NODE_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")
NODESET_WIDTH = 6           # nodes on one .nodeset line
ITERATIONS_LINE = re.compile(r"^Total iterations = (\d+)\s*$")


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


def unphysical(reading, supply=SUPPLY, starved=False):
    """Why a reading cannot be a state of the block, or None when it can.

    With `starved`, I_BIAS under its range is accepted where vref lies above the headroom,
    since output A starves there (the sizing reads the windows' tops that far up).
    """
    low, high = BIAS_RANGE
    if starved and reading.vref > HEADROOM and 0 < reading.ibias < low:
        pass
    elif not low <= reading.ibias <= high:
        return f"I_BIAS {reading.ibias * 1e9:.4g} nA lies outside {low * 1e9:g} to {high * 1e9:g} nA"
    if reading.vref >= supply:
        return f"vref {reading.vref:.4f} V is not below the supply of {supply:g} V"
    if reading.idd <= 0:
        return f"the supply current {reading.idd * 1e9:.4g} nA is not positive"
    return None


def floors(measure, diodes=3, levels=5):
    """vref with the fine string at zero, {(coarse, medium): V}, from coarse 0 up to the first
    coarse level whose lowest medium level lies above the headroom.

    A coarse level whose floor, drawn on from the two below it, lies more than FLOOR_REACH above
    the headroom is not read: there output A starves and I_BIAS falls out of its range (9.8 nA
    at coarse 3 at tt 27 C). The coarse steps grow upwards, so the line drawn on falls short.
    """
    found = {}
    for coarse in range(diodes + 1):
        if coarse >= 2:
            ahead = 2 * found[coarse - 1, 0] - found[coarse - 2, 0]
            if ahead > HEADROOM + FLOOR_REACH:
                break
        found[coarse, 0] = measure(Code(coarse, 0, 0)).vref
        if found[coarse, 0] > HEADROOM:
            break
        for medium in range(1, levels + 1):
            found[coarse, medium] = measure(Code(coarse, medium, 0)).vref
    return found


def medium_steps(measure, diodes=3, levels=5):
    """Medium steps at vref with the fine string at zero, for every coarse code within headroom."""
    found = floors(measure, diodes, levels)
    steps = {}
    for coarse in range(diodes + 1):
        values = [found.get((coarse, level)) for level in range(levels + 1)]
        if None not in values and max(values) <= HEADROOM:
            steps[coarse] = [b - a for a, b in zip(values, values[1:])]
    return steps


@dataclass
class Fit:
    """The fitted windows of one corner point: {window: highest fine code fitted}, the model,
    and the largest error of the model that any reading has shown so far."""

    tops: dict
    model: object
    error: float
    predictions: dict
    readings: int = 0
    checks_left: int = CHECK_LIMIT
    # {target: predicted error of the first window not checked, less the best error read}
    skipped: dict = field(default_factory=dict)

    def usable(self):
        return self.model.residual <= FIT_LIMIT


def fit_windows(measure, targets, bits, diodes=3, levels=5):
    """Read every window that reaches a target, and fit the window model.

    A window is read at its floor, at the code that first passes the highest target by REACH
    (the whole string where none does) and at SHARES of that code. Codes past it are never read,
    because far above the headroom output A starves and I_BIAS falls out of its range. The first
    window of coarse 0 is read at mid-scale first, so that the code past the targets can be found.
    """
    full = 2 ** bits - 1
    low, high = min(targets) - REACH, max(targets) + REACH
    readings, tops, lsb, carried = {}, {}, {}, set()
    for (coarse, medium), floor in sorted(floors(measure, diodes, levels).items()):
        if floor > high:
            continue
        slope = lsb.get(coarse, lsb.get(coarse - 1))
        if slope is None:
            # the code under mid-scale as well, where the MSB adds nothing (its switch shorted)
            for fine in ((full + 1) // 2, (full + 1) // 2 - 1):
                readings[coarse, medium, fine] = measure(Code(coarse, medium, fine)).vref
                slope = (readings[coarse, medium, fine] - floor) / fine
                if slope > 0:
                    break
        if slope <= 0:
            raise SearchError(f"vref does not rise with the fine code at coarse {coarse} "
                              f"medium {medium}")
        top = min(full, max(LEAST_TOP, math.ceil((high - floor) / slope)))
        # a larger LSB on this coarse level lands past the targets; a smaller one is read again
        for _ in range(3):
            value = measure(Code(coarse, medium, top)).vref
            lsb[coarse] = (value - floor) / top
            if value >= high or top == full or lsb[coarse] <= 0:
                break
            top = min(full, max(LEAST_TOP, math.ceil((high - floor) / lsb[coarse])))
        if value < low:
            continue
        tops[coarse, medium] = top
        readings[coarse, medium, 0] = floor
        readings[coarse, medium, top] = value
        for share in SHARES:
            fine = round(share * top)
            readings[coarse, medium, fine] = measure(Code(coarse, medium, fine)).vref
        # the carries of the lowest window set the bits' own offsets, which every window shares
        if not carried:
            carried.add(coarse)
            for bit in range(1, bits):
                for fine in (2 ** bit - 1, 2 ** bit):
                    if fine <= top:
                        readings[coarse, medium, fine] = measure(Code(coarse, medium, fine)).vref
    if not tops:
        raise SearchError("no window of the generator reaches the targets")
    try:
        model = WindowModel(readings, bits)
    except ModelError as error:
        raise SearchError(f"the window fit failed: {error}") from None
    predictions = {window: model(*window, numpy.arange(top + 1)) for window, top in tops.items()}
    return Fit(tops, model, max(model.residual, PRIOR_ERROR), predictions)


def search(measure, fit, target, probe=False):
    """Best code for one target from the fitted windows; returns (code, reading, new readings,
    skipped), where skipped is the predicted error of the first window not checked less the
    best error read (None where every window was checked).

    Each window predicts its code nearest the target. The windows are checked in the order of
    their predicted error, each with one reading, and a neighbour is read only where the check
    shows that it lies closer. Checking stops at the first window whose predicted error is worse
    than the best error read so far by more than the fit's error less AIM; every reading widens
    the fit's error where it lands further from its prediction. With `probe`, the first window
    not read before that this rule skips is checked all the same where it lies within AIM of the
    best error read and no check has read its window within PROBE_SPAN codes of it, and the rule
    then goes on. The best code read so far is kept, the lower code on a tie, so a floor outside
    the fitted windows counts as well.
    """
    candidates = []
    for window, values in fit.predictions.items():
        fine = int(numpy.argmin(numpy.abs(values - target)))
        candidates.append((abs(values[fine] - target), Code(*window, fine)))
    candidates.sort()

    def best_error():
        return min(abs(reading.vref - target) for reading in measure.known.values())

    def checked_near(code):
        # the readings after the fit's own are the checks, in the order they were taken
        checks = itertools.islice(measure.known, fit.readings, None)
        return code not in measure.known and any(
            (other.coarse, other.medium) == (code.coarse, code.medium)
            and abs(other.fine - code.fine) <= PROBE_SPAN for other in checks)

    before = len(measure.known)
    skipped = None
    for predicted, code in candidates:
        if not fit.usable() or fit.checks_left <= 0:
            skipped = predicted
            break
        if predicted > best_error() + max(0.0, fit.error - AIM):
            if not probe or predicted - best_error() >= AIM or checked_near(code):
                skipped = predicted
                break
            # a code read before costs nothing, and a later pass meets the earlier checks again
            probe = code in measure.known
        window, fine = (code.coarse, code.medium), code.fine
        values = fit.predictions[window]
        value = measure(code).vref
        fit.error = max(fit.error, abs(value - values[fine]))
        step = 1 if value < target else -1
        while True:
            if (value < target) != (step > 0):
                break
            after = fine + step
            if not 0 <= after <= fit.tops[window]:
                break
            guess = value + values[after] - values[fine]
            if abs(guess - target) > abs(value - target) - NEIGHBOUR_GAIN:
                break
            fine, value = after, measure(Code(*window, after)).vref
            fit.error = max(fit.error, abs(value - values[fine]))
        fit.checks_left = CHECK_LIMIT - (len(measure.known) - fit.readings)
    code = min(measure.known, key=lambda code: (abs(measure.known[code].vref - target), code))
    if skipped is not None:
        skipped -= best_error()
    return code, measure.known[code], len(measure.known) - before, skipped


def search_all(measure, bits, diodes=3, levels=5, targets=TARGETS):
    """{target: (code, reading, checks)} for every target, with one fit of the windows.

    A window skipped early, on a smaller error of the fit than a later check shows, would stay
    skipped, so once every target is checked the targets are run again with probes, and again
    until the fit's error no longer grows. The readings are memoised, so a later run costs only
    its probes and the windows that a larger error reopens. The last run's distance to the
    first skipped window of each target is kept in the fit's `skipped`.
    """
    if not isinstance(measure, Memo):
        measure = Memo(measure)
    fit = fit_windows(measure, targets, bits, diodes, levels)
    fit.readings = len(measure.known)
    checks = dict.fromkeys(targets, 0)
    results = {}

    def run(probe):
        for target in targets:
            code, reading, read, fit.skipped[target] = search(measure, fit, target, probe)
            checks[target] += read
            results[target] = code, reading, checks[target]

    run(probe=False)
    error = None
    while error != fit.error:
        error = fit.error
        run(probe=True)
    return results, fit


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


# the vectors that read_point() prints; ngspice keeps no others, which spares it a vector for
# each of the extracted block's nodes at every operating point
SAVE = ".save v(vref) i(VGEN) i(VDD) i(VOUT)"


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
    return "\n".join(lines + [nodeset, SAVE, ".end"]) + "\n"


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
    lines += [".control", f"option reltol={TRANSIENT_RELTOL}",
              f"tran {POWER_UP_STEP:g} {POWER_UP_END:g} 0 {POWER_UP_STEP:g}",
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


def read_point(session, code, commands=""):
    """(Reading, iout) of one operating point in an ngspice session, after `commands`."""
    values = session.command(
        commands + "op\n" + ngspice.emit("vref", "v(vref)") + ngspice.emit("ibias", "i(VGEN)")
        + ngspice.emit("idd", "-i(VDD)") + ngspice.emit("iout", "i(VOUT)"))
    try:
        return Reading(*(values[name][0] for name in ("vref", "ibias", "idd"))), values["iout"][0]
    except (KeyError, IndexError):
        raise SearchError(f"the bench printed no vref, ibias, idd or iout at {code}") from None


def physical_point(session, code, commands="", supply=SUPPLY, starved=False, retries=None):
    """(Reading, iout) at `code`, refused unless physical (unphysical()) and on.

    A reading that is not physical is solved once more by gmin stepping alone, in the same
    session, and fails if it is still not physical. Each retry joins `retries` as "code: why".
    The zero-state check (check_on()) comes last, because a false point can also leave iout
    under 1 nA.
    """
    reading, iout = read_point(session, code, commands)
    if why := unphysical(reading, supply, starved):
        # ngspice's first Newton pass from the .nodeset can land on a false solution;
        # noopiter goes straight to gmin stepping, which costs about three times as much
        if retries is not None:
            retries.append(f"{code}: {why}")
        reading, iout = read_point(session, code, "option noopiter\n")
        session.command("option noopiter=0\n")
        if why := unphysical(reading, supply, starved):
            raise SearchError(f"no physical operating point at {code}: {why}")
    check_on(iout, f"at {code}")
    return reading, iout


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
    power-up run in the folder's power_up. A reading that is not physical (unphysical(), with
    `starved` passed on) is solved once more by gmin stepping alone, and fails the bench if it
    is still not physical.
    """

    def __init__(self, header, netlist, folder, bits, diodes=3, levels=5, supply=SUPPLY,
                 temperature=27, nodeset=None, starved=False):
        self.bits, self.diodes, self.levels, self.supply = bits, diodes, levels, supply
        self.starved = starved
        if nodeset is None:
            nodeset = block_nodeset(header, netlist, Path(folder) / "power_up", bits, diodes,
                                    levels, supply, temperature)
        self.session = ngspice.Session(deck(header, netlist, bits, diodes, levels, supply,
                                            temperature, nodeset), folder)
        self.pins = {}
        self.readings = 0
        self.retries = []

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.session.close()

    def operating_point(self, code, commands=""):
        reading, _ = physical_point(self.session, code, commands, self.supply, self.starved,
                                    self.retries)
        return reading

    def __call__(self, code):
        pins = bits_of(code, self.bits, self.diodes, self.levels)
        commands = "".join(f"alter V{pin} dc = {volts}\n" for pin, volts in pins.items()
                           if self.pins.get(pin) != volts)
        reading = self.operating_point(code, commands)
        self.pins = pins
        self.readings += 1
        return reading

    def iterations(self):
        """Newton iterations of every analysis that this process has run."""
        self.session.command("rusage totiter\n")
        for line in self.session.lines:
            if match := ITERATIONS_LINE.match(line.strip()):
                return int(match.group(1))
        raise SearchError("ngspice printed no iteration count")


def netlist_bits(netlist):
    """N_F, coarse diodes and medium bits from the camref subcircuit's ports."""
    ports = subckt_ports(netlist, "camref")
    count = {name: sum(port.startswith(f"{name}[") for port in ports)
             for name in ("coarse", "medium", "fine")}
    if not all(count.values()):
        raise SearchError(f"the camref subcircuit has no complete code ports: {count}")
    return count["fine"], count["coarse"], count["medium"]


def print_steps(steps, out):
    for values in steps.values():
        for step in values:
            print(f"medium_step_mv = {step * 1e3:.4f}", file=out)
    for coarse, values in steps.items():
        print(f"steps coarse {coarse}: {' '.join(f'{step * 1e3:.4f}' for step in values)} mV",
              file=out)


def window_top(measure, coarse, bits, levels=5):
    """The reading at the top of a coarse level (medium and fine at full scale), or None where
    it lies above the headroom or the level's floor was not read within it.

    Full scale is read only where the codes below show it within HEADROOM_REACH of the
    headroom, because further up output A starves. Otherwise the code that the readings so far
    put just past the headroom is read, and None follows once one lies above it.
    """
    full = 2 ** bits - 1
    floor = measure.known.get(Code(coarse, 0, 0))
    if floor is None or floor.vref > HEADROOM:
        return None
    for _ in range(4):
        known = sorted((code.fine, reading.vref) for code, reading in measure.known.items()
                       if (code.coarse, code.medium) == (coarse, levels))
        if known and known[-1][1] > HEADROOM:
            return None
        if known and known[-1][0] == full:
            return measure(Code(coarse, levels, full))
        if len(known) < 2:
            measure(Code(coarse, levels, 0))
            measure(Code(coarse, levels, LEAST_TOP))
            continue
        (low, at_low), (high, at_high) = known[0], known[-1]
        slope = (at_high - at_low) / (high - low)
        if slope > 0:
            fine = math.ceil(high + (HEADROOM + HEADROOM_REACH - at_high) / slope)
        else:
            fine = high + LEAST_TOP
        measure(Code(coarse, levels, min(full, max(high + 1, fine))))
    raise SearchError(f"the top of coarse {coarse} was not found in four readings")


def calibrate(measure, bits, diodes=3, levels=5, targets=TARGETS, out=sys.stdout):
    """Search every target and print the calibration bench's figures.

    Returns (target, code, reading, error) for every target. Each target's line gives its code,
    the readings its checks took and how much worse than its best reading the first window
    that it skipped was predicted. The medium steps come from the windows' floors, which the
    fit reads anyway. Window and step lines are not `name = number`, so that signoff does not
    take them for figures of its own.
    """
    memo = measure if isinstance(measure, Memo) else Memo(measure)
    results, fit = search_all(memo, bits, diodes, levels, targets)
    checks = len(memo.known) - fit.readings
    picked = [(target, code, reading, reading.vref - target)
              for target, (code, reading, _) in results.items()]
    for target, (code, reading, read) in results.items():
        skipped = fit.skipped[target]
        beside = ("no window skipped" if skipped is None
                  else f"first window skipped predicted {skipped * 1e3:.4f} mV worse")
        print(f"target {target:.2f} V: {code}, vref {reading.vref:.5f} V, {read} checks, "
              f"{beside}", file=out)
        print(f"target_error_mv = {abs(reading.vref - target) * 1e3:.4f}", file=out)
        print(f"ibias_na = {reading.ibias * 1e9:.4f}", file=out)
        print(f"idd_na = {reading.idd * 1e9:.4f}", file=out)
    print_steps(medium_steps(memo, diodes, levels), out)
    for coarse in range(diodes + 1):
        ends = [memo.known.get(Code(coarse, 0, 0)), window_top(memo, coarse, bits, levels)]
        floor, top = (f"{end.vref:.5f}" if end else f">{HEADROOM:g}" for end in ends)
        print(f"window coarse {coarse}: floor {floor} V, top {top} V", file=out)
    for window, top in sorted(fit.tops.items()):
        floor, high = memo(Code(*window, 0)).vref, memo(Code(*window, top)).vref
        print(f"fitted coarse {window[0]} medium {window[1]}: floor {floor:.5f} V, "
              f"{high:.5f} V at fine {top}", file=out)
    print(f"fit error {fit.model.residual * 1e3:.4f} mV on its own readings, "
          f"{fit.error * 1e3:.4f} mV at the checks", file=out)
    if not fit.usable():
        print(f"the fit misses its own readings by more than {FIT_LIMIT * 1e3:g} mV, so no "
              "window was checked and each target took the best code read", file=out)
    if fit.checks_left <= 0:
        print(f"the checks reached their limit of {CHECK_LIMIT} readings", file=out)
    print(f"readings {len(memo.known)}: {fit.readings} for floors and fit, {checks} for checks, "
          f"{len(memo.known) - fit.readings - checks} for window tops", file=out)
    return picked


def add_model_arguments(parser, folder):
    """Netlist, model section, temperature and run folder, from signoff's variables."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="file with the model section and temperature")
    parser.add_argument("--corner", help="kit section, when there is no header file")
    parser.add_argument("--resistor", default="nominal", choices=ngspice.RESISTORS,
                        help="resistor and capacitor corner, with --corner")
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
        return ngspice.header(arguments.corner, arguments.temperature, seed=seed,
                              resistor=getattr(arguments, "resistor", "nominal"))
    raise SearchError("neither a header file nor a corner was given")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", nargs="?", default="calibration", choices=("calibration", "steps"))
    add_model_arguments(parser, "build/search")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", SUPPLY)))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist or not Path(arguments.netlist).is_file():
            raise SearchError(f"no netlist at {arguments.netlist!r}")
        netlist = Path(arguments.netlist).read_text()
        header = model_header(arguments)
        bits, diodes, levels = netlist_bits(netlist)
        out = io.StringIO()
        with Bench(header, netlist, Path(arguments.folder) / arguments.bench, bits, diodes,
                   levels, arguments.supply, arguments.temperature) as bench:
            if arguments.bench == "steps":
                memo = Memo(bench)
                print_steps(medium_steps(memo, diodes, levels), out)
            else:
                calibrate(bench, bits, diodes, levels, out=out)
            print(f"operating points {bench.readings}, Newton iterations {bench.iterations()}, "
                  f"retried {len(bench.retries)}", file=out)
            for retry in bench.retries:
                print(f"retried by gmin stepping: {retry}", file=out)
    except (SearchError, KitError, ngspice.NgspiceError, ValueError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    # figures reach stdout only once the whole bench has run
    sys.stdout.write(out.getvalue())
    return 0


if __name__ == "__main__":
    sys.exit(main())
