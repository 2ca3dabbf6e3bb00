"""Sizing of the reference and the generator by equations (2) to (13) of the paper.

The generator is, from gen_vss up: the fine string, the coarse stack and the medium bank
(architecture, The block). Every figure comes from the weak-inversion fit at the 15 corner
points, and the chosen sizes are simulated again whole at the 15 points before they are kept.

    python -m camref.sizing --out build/sizing            size and print
    python -m camref.sizing --out build/sizing --write    also write camref/sizes.toml and
                                                          doc/sizing.rst
"""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import netlist, ngspice
from .kit import GRID, KitError, check_kit
from .report import size_text, table
from .weak_inversion import BODY_SOURCES, Device, fit, fit_corner, mismatch

# limits and design targets
LSB = 2e-3                  # V, fine LSB at tt and 27 C
STEP = 9e-3                 # V, nominal medium step at tt and 27 C
STEP_LIMITS = (6e-3, 14e-3) # V, the specification's medium_step row
FLOOR_LIMIT = 0.49          # V, V_M(0) at every point (design review R16)
TARGETS = (0.5, 1.2)        # V, lowest and highest target of the coverage row
HEADROOM = 1.4              # V, highest vref that output A serves
REFERENCE_CURRENT = 20e-9   # A, I_REF at tt and 27 C
K = 8                       # area ratio of the core pair
MEDIUM_BITS = 5             # g
COARSE_DIODES = 3           # m
OVERLAP_LSBS = 2            # design review R0
OVERLAP_SIGMAS = 3          # second review, case 1
SWITCH_BUDGET = 0.5         # LSB, (N_F - 2) * R_on at the worst point (R4)
MISMATCH_TARGET = 0.02      # sigma over mean of I_BIAS the mirror is sized for (R13)
MIRROR_AREA = 120.0         # um2, smallest mirror device (R13)
WEAK_INVERSION = 2.0        # slopes below V_TN that every bank device must stay
SHORT_GAP = 6e-3            # V, least gap that N_F - 1 bits must leave at one point (review S3)
MISMATCH_SAMPLES = 100      # copies of the reference in its mismatch run, tt_mm at 27 C
MISMATCH_SEED = 5

# candidate sizes (um)
WIDEST_FINGER = 4.0
BANK_LENGTH = 1.0
CS_WIDTHS = tuple(x / 2 for x in range(2, 33))          # 1.0 to 16 um
NARROWEST_BANK = 2.0                                    # narrower devices shift V_T
COARSE_WIDTHS = (2.0, 4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0)
COARSE_LENGTH = 1.0
FINE_BITS = range(3, 13)
SWITCH_WIDTHS = (0.42, 0.84, 1.0, 2.0, 4.0)
SWITCH_LENGTH = 0.15
CORE = Device(4.0, 8.0)
MIRROR = Device(3.75, 8.0, "pfet")
STRIP_WIDTH = 0.35
STRIP_LENGTHS = (10.0, 20.0)

POINTS = tuple((corner, temperature) for corner in ngspice.CORNERS
               for temperature in ngspice.TEMPERATURES)


class SizingError(ValueError):
    """A size or figure outside a bound that the sizing applies."""


def snap(value):
    """Microns to the nearest manufacturing grid step."""
    return round(value * 1000 / GRID) * GRID / 1000


@dataclass(frozen=True)
class Group:
    """Repeated fingers of one device, as Magic extracts them."""

    width: float
    length: float
    fingers: int = 1
    kind: str = "nfet"

    def __post_init__(self):
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise KitError(f"a device needs one finger at least, not {self.fingers!r}")
        Device(self.width, self.length, self.kind)

    @property
    def device(self):
        return Device(self.width, self.length, self.kind)

    @property
    def ratio(self):
        return self.fingers * self.width / self.length

    @property
    def area(self):
        return self.fingers * self.width * self.length


# sizes that the sizing does not choose (um)
# cascode of each self-cascoded mirror branch, and the start-up devices
CASCODE = Group(4.0, 0.5, 4, "pfet")
CAPACITOR = Group(4.0, 4.0, 1, "nfet")
KICK = Group(0.42, 1.0, 1, "nfet")
SENSE = Group(1.0, 8.0, 1, "nfet")

# complement inverters; every logic pfet has L of 0.5 um at least, and the nfet is as long to
# keep its leakage down at ff and 85 C
INVERTER_N = Group(0.42, 0.5, 1, "nfet")
INVERTER_P = Group(0.42, 0.5, 1, "pfet")
SHORTEST_LOGIC_PFET = 0.5


def split(width, length, kind="nfet"):
    """A total width drawn as equal fingers no wider than WIDEST_FINGER."""
    fingers = max(1, math.ceil(width / WIDEST_FINGER - 1e-9))
    return Group(snap(width / fingers), length, fingers, kind)


# equations (9) to (11)

def omega(step, slope):
    """Equation (11): the ratio of each medium level's aspect ratio to the next one's."""
    return math.exp(step / slope)


def exponential_ratios(cs_ratio, ratio_step, bits=MEDIUM_BITS):
    """Equations (9) and (10): W_Pi/L_Pi for i = 1 .. g."""
    return [cs_ratio * (ratio_step - 1) * ratio_step ** (bits - i) for i in range(1, bits + 1)]


def linear_ratios(unit_ratio, bits=MEDIUM_BITS):
    """The linear bank of Fig. 5: every parallel device at the unit ratio."""
    return [unit_ratio] * bits


# equations (2) and (5)

def parallel_v_gs(members, current, source=0.0):
    """V_GS of diodes in parallel carrying `current`; members are (fit, aspect ratio)."""
    if current <= 0:
        raise SizingError(f"a diode bank needs a positive current, not {current}")

    # each member's body lift worked out once for the root search, in the same arithmetic
    terms = [(f.i_ss * ratio, f.v_tn, f.lift(source), f.slope) for f, ratio in members]

    def excess(v_gs):
        return sum(scale * math.exp((v_gs - v_tn - lift) / slope)
                   for scale, v_tn, lift, slope in terms) - current

    return brentq(excess, -1.0, 2.5, xtol=1e-9)


def medium_levels(cs, parallel, current, source=0.0):
    """Equation (5) with each device's own fit: V_M(j) for j = 0 .. g.

    cs and each of parallel are (fit, ratio); parallel runs P1 .. Pg. Level j has
    P(j+1) .. Pg connected to M_CS.
    """
    bits = len(parallel)
    return [parallel_v_gs([cs] + parallel[j:], current, source) for j in range(bits + 1)]


def steps(levels):
    """Equation (7): the steps between consecutive levels."""
    return [b - a for a, b in zip(levels, levels[1:])]


# bounds

def worst(figures, largest=True):
    """Key of the largest (or least) figure; equal figures go to the first key in sorted order."""
    if not figures:
        raise SizingError("no figures to pick a worst case from")
    keys = sorted(figures)
    sign = 1 if largest else -1
    return max(keys, key=lambda key: (sign * figures[key], -keys.index(key)))


def check_steps(steps_by_point):
    """Refuse any medium step outside the specification's 6 to 14 mV."""
    low, high = STEP_LIMITS
    for point, values in steps_by_point.items():
        for index, value in enumerate(values):
            if not low <= value <= high:
                raise SizingError(f"medium step {index + 1} at {point} is {value * 1e3:.2f} mV, "
                                  f"outside {low * 1e3:g} to {high * 1e3:g} mV")


def switch_sum(bits, r_on, r_lsb):
    """(N_F - 2) * R_on in LSBs: the error added at the largest carry."""
    if r_on < 0 or r_lsb <= 0:
        raise SizingError(f"switch resistance {r_on} and R_LSB {r_lsb} must be positive")
    return (bits - 2) * r_on / r_lsb


def check_switch_sum(bits, r_on, r_lsb, where=""):
    total = switch_sum(bits, r_on, r_lsb)
    if total > SWITCH_BUDGET:
        raise SizingError(f"switch sum {total:.3f} LSB {where}exceeds {SWITCH_BUDGET} LSB")
    return total


def check_floor(levels_by_point):
    for point, levels in levels_by_point.items():
        if levels[0] > FLOOR_LIMIT:
            raise SizingError(f"V_M(0) at {point} is {levels[0]:.4f} V, above {FLOOR_LIMIT} V")


# the reference

def core_drop(core, current_ratio=K):
    """I_REF * R of the beta multiplier: S ln K less the body rise of M2's source, solved."""
    target = core.slope * math.log(current_ratio)
    return brentq(lambda drop: drop + core.lift(drop) - target, 0.0, target)


def strip_count(core):
    """Unit strips of R_LSB in the reference resistor for a 2 mV LSB at tt and 27 C."""
    return max(1, round(core_drop(core) / LSB))


# the window of each coarse level

@dataclass
class Point:
    """What the generator looks like at one corner point, by the hand model."""

    current: float
    lsb: float
    bank: list              # [(fit, ratio)] for M_CS, then P1 .. Pg
    coarse: tuple           # (fit, ratio)
    floor_fine: float = 0.0 # fine-string voltage with every switch closed

    def output(self, level, fine, medium):
        """vref for a coarse level, a fine-string voltage and a medium level, capped at HEADROOM."""
        v = fine
        for _ in range(level + 1):
            # any diode on a source above the fitted range puts vref over HEADROOM
            if v > BODY_SOURCES[-1]:
                return HEADROOM
            if _ == level:
                break
            v += self.coarse[0].v_gs(self.current, source=v, ratio=self.coarse[1])
        if v > BODY_SOURCES[-1]:
            return HEADROOM
        v += medium_levels(self.bank[0], self.bank[1:], self.current, source=v)[medium]
        return min(v, HEADROOM)


def windows(point, bits):
    """Floor and top of each coarse level: [(floor, top)] for r = 0 .. m."""
    full = (2 ** bits - 1) * point.lsb
    return [(point.output(r, point.floor_fine, 0), point.output(r, full, MEDIUM_BITS))
            for r in range(COARSE_DIODES + 1)]


def overlap_shortfall(levels, margin):
    """Largest amount by which a window misses the next floor (or the top target) plus margin.

    A negative result is the least spare. Only levels whose floor lies at or below the top
    target serve targets.
    """
    shortfall = -math.inf
    for r, (floor, top) in enumerate(levels):
        if floor > TARGETS[1]:
            break
        following = levels[r + 1][0] if r + 1 < len(levels) else math.inf
        needed = min(following, TARGETS[1]) + margin
        shortfall = max(shortfall, needed - top)
    return shortfall


# sizing

@dataclass
class Sizes:
    bits: int
    strips: int                    # reference resistor in unit strips
    strip_length: float
    cs: Group
    parallel: list
    coarse: Group
    switch: Group
    mirror: Group
    ratio_step: float
    figures: dict = field(default_factory=dict)


def _fits_by_point(fits, device):
    return {(c, t): fits[(c, t, device)] for c, t in POINTS}


def _run(function, *args):
    """A kit simulation, with a failure named as a size that cannot be used."""
    try:
        return function(*args)
    except ngspice.NgspiceError as error:
        raise SizingError(f"a size could not be simulated at every corner: {error}") from error


def measure_kit(folder, switches, bits_sources, kit="sky130A", jobs=5, corners=ngspice.CORNERS):
    """Resistor strips and switch on-resistance at the three temperatures of each corner.

    bits_sources maps each candidate source voltage (V) to test; R_on is measured with
    the gate at 1.8 V, the substrate at 0 V and 20 nA through the switch.
    """
    lines = ["* resistor strips and fine switches"]

    def deck(corner):
        body = [ngspice.header(corner, 27, kit).rstrip()]
        for index, length in enumerate(STRIP_LENGTHS):
            body += [f"VR{index} r{index} 0 1.0",
                     f"XR{index} r{index} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length:g}"]
        body.append("VG gate 0 1.8")
        for index, group in enumerate(switches):
            body += [f"VS{index} s{index} 0 0",
                     f"I{index} 0 d{index} {REFERENCE_CURRENT}",
                     *[f"X{index}f{finger} d{index} gate s{index} 0 {group.device.model} "
                       f"w={group.width:g} l={group.length:g}" for finger in range(group.fingers)]]
        return "\n".join(lines + body + [".end"]) + "\n"

    def corner_run(corner):
        results = {}
        with ngspice.Session(deck(corner), Path(folder) / f"kit_{corner}") as session:
            for temperature in ngspice.TEMPERATURES:
                session.command(f"option temp={temperature}")
                for source in bits_sources:
                    commands = "".join(f"alter VS{index} dc = {source}\n"
                                       for index in range(len(switches))) + "op\n"
                    commands += "".join(ngspice.emit(f"ron{index}", f"(v(d{index})-v(s{index}))/"
                                                     f"{REFERENCE_CURRENT}")
                                        for index in range(len(switches)))
                    commands += "".join(ngspice.emit(f"strip{index}", f"1/abs(i(VR{index}))")
                                        for index in range(len(STRIP_LENGTHS)))
                    values = session.command(commands)
                    for index, group in enumerate(switches):
                        results[("ron", corner, temperature, source, group)] = values[f"ron{index}"][0]
                    for index, length in enumerate(STRIP_LENGTHS):
                        results[("strip", corner, temperature, length)] = values[f"strip{index}"][0]
        return results

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        parts = list(pool.map(lambda corner: _run(corner_run, corner), corners))
    results = {}
    for part in parts:
        results.update(part)
    return results


# res_xhigh_po temperature coefficients of the kit's model (tnom 25 C), which ngspice drops
BODY_TEMPERATURE = (-1.47e-3 - 5e-7 * 2000.0, 2.7e-6)
HEAD_TEMPERATURE = (-4.3e-4, -1.3e-5)
HEAD_RESISTANCE = 2 * 188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41)
NOMINAL_TEMPERATURE = 25.0


def with_temperature(resistance, temperature):
    """A 0.35 um strip's simulated resistance with the model's tc1 and tc2 put back."""
    delta = temperature - NOMINAL_TEMPERATURE
    body = resistance - HEAD_RESISTANCE
    return (body * (1 + BODY_TEMPERATURE[0] * delta + BODY_TEMPERATURE[1] * delta ** 2)
            + HEAD_RESISTANCE * (1 + HEAD_TEMPERATURE[0] * delta + HEAD_TEMPERATURE[1] * delta ** 2))


def strip_line(kit_figures, corner="tt", temperature=27):
    """R = a + b * L of one 0.35 um strip from two lengths."""
    r = [kit_figures[("strip", corner, temperature, length)] for length in STRIP_LENGTHS]
    b = (r[1] - r[0]) / (STRIP_LENGTHS[1] - STRIP_LENGTHS[0])
    return r[0] - b * STRIP_LENGTHS[0], b


def trim_bank(cs, parallel, folder, kit="sky130A", rounds=2):
    """Equations (9) and (10) on the effective aspect ratio I_SS * W/L of each device.

    Narrow devices carry less current per square, so each parallel device's width is scaled
    until its current at a common V_GS, relative to M_CS, is the ratio the equations ask
    for (tt, 27 C, one process).
    """
    targets = [group.ratio / cs.ratio for group in parallel]
    widths = [group.width * group.fingers for group in parallel]
    for attempt in range(rounds):
        groups = [split(width, cs.length) for width in widths]
        lines = ["* bank trim", ngspice.header("tt", 27, kit).rstrip(), "VG g 0 0.40"]
        for index, group in enumerate([cs] + groups):
            lines += [f"VD{index} g d{index} 0"]
            lines += [f"X{index}f{finger} d{index} d{index} 0 0 {group.device.model} "
                      f"w={group.width:g} l={group.length:g}" for finger in range(group.fingers)]
        control = "op\n" + "".join(ngspice.emit(f"i{index}", f"i(VD{index})")
                                   for index in range(len(groups) + 1))
        lines += [".control", control.rstrip(), ".endc", ".end"]
        values = _run(ngspice.run, "\n".join(lines) + "\n", Path(folder) / f"trim_{attempt}")
        base = values["i0"][0]
        widths = [width * target / (values[f"i{index + 1}"][0] / base)
                  for index, (width, target) in enumerate(zip(widths, targets))]
    return [split(width, cs.length) for width in widths]


def window_branches():
    """Branch names of the window check: (name, coarse level, medium level, fine at full scale)."""
    branches = [dict(name=f"b{r}m{j}", coarse=r, medium=j, fine=False)
                for r in range(COARSE_DIODES + 1) for j in range(MEDIUM_BITS + 1)]
    branches += [dict(name=f"t{r}", coarse=r, medium=MEDIUM_BITS, fine=True)
                 for r in range(COARSE_DIODES + 1)]
    return branches


def window_deck(corner, bits, strip_length, cs, parallel, coarse, kit="sky130A", branches=None):
    return netlist.render("sizing_windows.spice.j2", header=ngspice.header(corner, 27, kit).rstrip(),
                          branches=window_branches() if branches is None else branches,
                          current=REFERENCE_CURRENT,
                          fine_resistance=f"{(2 ** bits - 1) * 100e3:g}",
                          cs=cs, parallel=parallel, coarse=coarse)


def drawn_reference(strips, strip_length, mirror, kit="sky130A"):
    from .blocks.current_reference import CurrentReference

    return CurrentReference(K, strips, strip_length, Group(CORE.width, CORE.length), mirror,
                            kit=kit)


def reference_mismatch(strips, strip_length, mirror, folder, kit="sky130A",
                       samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """Output A of `samples` copies of the drawn reference in one tt_mm deck at 27 C, each
    copy its own mismatch sample, strips' tc put back: a list of A."""
    from .characterise import mismatch_deck
    from .resistor_temperature import put_back

    reference = drawn_reference(strips, strip_length, mirror, kit)
    commands = "op\n" + "".join(ngspice.emit("ia", f"i(VA{sample})") for sample in range(samples))
    deck = put_back(mismatch_deck(reference, samples, seed, kit), 27, kit)
    deck = deck.replace(".end\n", ".control\n" + commands + ".endc\n.end\n")
    values = _run(ngspice.run, deck, Path(folder), seed)
    found = values.get("ia", [])
    if len(found) != samples:
        raise SizingError(f"the reference's mismatch run printed {len(found)} of {samples} currents")
    if min(found) < 1e-9:
        raise SizingError("a mismatch sample of the reference stays in its zero state")
    return found


def all_cases():
    """Every corner point at every resistor corner: (corner, temperature, resistor)."""
    return [(corner, temperature, resistor) for corner in ngspice.CORNERS
            for resistor in ngspice.RESISTORS for temperature in ngspice.TEMPERATURES]


def reference_currents(strips, strip_length, mirror, folder, kit="sky130A", jobs=5, cases=None):
    """Output A of the reference as drawn, and the drop across its resistor, at every corner
    point and resistor corner, or at `cases` alone.

    The strips' tc1 and tc2 are put back, which ngspice would drop. Returns two maps
    {(corner, temperature, resistor): A} and {(corner, temperature, resistor): V}.
    """
    from .characterise import deck as reference_deck

    reference = drawn_reference(strips, strip_length, mirror, kit)
    commands = (".control\nop\n" + ngspice.emit("ia", "i(VA)")
                + ngspice.emit("drop", "v(xreference.rs)") + ".endc\n.end\n")

    def case_run(corner, temperature, resistor):
        deck = reference_deck(reference, corner, temperature, kit, resistor=resistor,
                              tempered=True).replace(".end\n", commands)
        values = ngspice.run(deck, Path(folder) / f"reference_{corner}_{resistor}_{temperature}")
        if len(values.get("ia", [])) != 1 or len(values.get("drop", [])) != 1:
            raise SizingError(f"the reference at {corner} {temperature} C, resistor "
                              f"{resistor}, printed no output current or drop")
        current = values["ia"][0]
        if current < 1e-9:
            raise SizingError(f"the reference at {corner} {temperature} C, resistor "
                              f"{resistor}, gives {current:.3e} A: it stays in its zero state")
        return current, values["drop"][0]

    cases = all_cases() if cases is None else list(cases)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(zip(cases, pool.map(lambda case: _run(case_run, *case), cases)))
    return ({key: value[0] for key, value in found.items()},
            {key: value[1] for key, value in found.items()})


def window_codes(bits, resistor="nominal"):
    """Codes of the block check: every medium level at fine 0 (nominal resistor only, for the
    steps), each coarse floor, each top at full scale and each top with the fine MSB clear."""
    from .search import Code

    medium = range(MEDIUM_BITS + 1) if resistor == "nominal" else (0,)
    codes = [Code(r, j, 0) for r in range(COARSE_DIODES + 1) for j in medium]
    codes += [Code(r, MEDIUM_BITS, 2 ** bits - 1) for r in range(COARSE_DIODES + 1)]
    codes += [Code(r, MEDIUM_BITS, 2 ** (bits - 1) - 1) for r in range(COARSE_DIODES + 1)]
    return codes


def block_windows(sizes, folder, kit="sky130A", jobs=5, cases=None):
    """The block camref as drawn at the window codes, at every corner point and resistor corner,
    or at `cases` alone.

    The block is built from `sizes` (a Sizes), and the strips' tc1 and tc2 are put back.
    Returns {(corner, temperature, resistor): {Code: vref}}.
    """
    from .blocks.generator import Block
    from .search import Bench

    table = parse(sizes_toml(sizes))
    text = Block.from_sizes(table, kit=kit).netlist()

    def case_run(corner, temperature, resistor):
        header = ngspice.header(corner, temperature, kit, resistor=resistor)
        where = Path(folder) / f"block_{corner}_{resistor}_{temperature}"
        with Bench(header, text, where, sizes.bits, COARSE_DIODES, MEDIUM_BITS,
                   temperature=temperature, starved=True) as bench:
            return {code: bench(code).vref for code in window_codes(sizes.bits, resistor)}

    cases = all_cases() if cases is None else list(cases)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(cases, pool.map(lambda case: _run(case_run, *case), cases)))


def block_levels(readings):
    """levels[r] = V_M(0 .. g) at vref on coarse level r with the fine string at 0."""
    from .search import Code

    return [[readings[Code(r, j, 0)] for j in range(MEDIUM_BITS + 1)]
            for r in range(COARSE_DIODES + 1)]


def block_window_list(readings, bits, short=False):
    """[(floor, top)] of each coarse level, tops capped at HEADROOM; `short` takes the tops
    with the fine MSB clear, as a string of N_F - 1 bits would give them."""
    from .search import Code

    fine = 2 ** (bits - 1) - 1 if short else 2 ** bits - 1
    return [(readings[Code(r, 0, 0)], min(readings[Code(r, MEDIUM_BITS, fine)], HEADROOM))
            for r in range(COARSE_DIODES + 1)]


def short_gap(readings_by_case, bits):
    """The widest gap that N_F - 1 bits leave, and where: (gap in V, case)."""
    gaps = {case: overlap_shortfall(block_window_list(readings, bits, short=True), 0.0)
            for case, readings in readings_by_case.items()}
    case = worst(gaps)
    return gaps[case], case


def check_short_gap(readings_by_case, bits):
    """Refuse sizes whose string without its MSB still tiles, within SHORT_GAP, everywhere."""
    gap, case = short_gap(readings_by_case, bits)
    if gap <= SHORT_GAP:
        raise SizingError(f"N_F - 1 = {bits - 1} bits leave a gap of {gap * 1e3:.1f} mV at most "
                          f"({' '.join(map(str, case))}), not over {SHORT_GAP * 1e3:g} mV")
    return gap, case


def simulated_steps(levels):
    """Medium steps of every coarse level whose output stays at or below HEADROOM."""
    return {r: steps(values) for r, values in enumerate(levels) if values[-1] <= HEADROOM}


def figure5(folder, step=10e-3, unit=Device(4.0, 4.0), kit="sky130A"):
    """The paper's Fig. 5 at tt and 27 C: medium steps of an exponential and a linear bank.

    Both banks are built on a W/L = 1 M_CS. The exponential bank follows equations (9) to
    (11) for `step`, trimmed like the generator's; the linear bank has five more W/L = 1
    devices. Returns (exponential steps, linear steps) in V for 20 nA.
    """
    check_kit(kit)
    folder = Path(folder)
    fits = _run(fit_corner, [unit], "tt", folder / "fit", kit)
    slope = next(item.slope for item in fits if item.temperature == 27)
    cs = Group(unit.width, unit.length)
    ratio_step = omega(step, slope)
    widths = [r * unit.length for r in exponential_ratios(cs.ratio, ratio_step)]
    banks = {"exponential": trim_bank(cs, [split(w, unit.length) for w in widths], folder, kit),
             "linear": [Group(unit.width, unit.length)] * MEDIUM_BITS}
    branches = [dict(name=f"m{j}", coarse=0, medium=j, fine=False) for j in range(MEDIUM_BITS + 1)]
    results = {}
    for name, parallel in banks.items():
        deck = window_deck("tt", 1, 10.0, cs, parallel, cs, kit, branches)
        deck = deck.replace(".end\n", ".control\nop\n" + "".join(
            ngspice.emit(b["name"], f"v(v{b['name']})") for b in branches) + ".endc\n.end\n")
        values = _run(ngspice.run, deck, folder / name)
        levels = [values[b["name"]][0] for b in branches]
        results[name] = steps(levels)
    return results["exponential"], results["linear"]


def size(folder, kit="sky130A", jobs=5):
    """Size every section and return the Sizes with the figures that chose them."""
    check_kit(kit)
    folder = Path(folder)
    figures = {}

    # 1. fits of the candidate devices, the mismatch run and the kit's strips and switches
    coarse_groups = [split(width, COARSE_LENGTH) for width in COARSE_WIDTHS]
    candidates = sorted({group.device for group in coarse_groups}
                        | {Device(w, BANK_LENGTH) for w in (1.0, 2.0, 3.0, 4.0)} | {CORE},
                        key=lambda d: (d.length, d.width))
    switches = [Group(width, SWITCH_LENGTH) for width in SWITCH_WIDTHS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        fitted = pool.submit(_run, fit, candidates, folder / "fit", kit, jobs)
        matched = pool.submit(_run, mismatch, [CORE, MIRROR, Device(4.0, 1.0)],
                              STRIP_LENGTHS[0], folder / "mismatch", kit)
        sources = [round(0.05 * i, 2) for i in range(0, 17)]
        measured = pool.submit(measure_kit, folder, switches, sources, kit, jobs)
    fits, (device_mismatch, strip_mismatch), kit_figures = (fitted.result(), matched.result(),
                                                            measured.result())
    figures["fits"] = fits
    figures["mismatch"] = device_mismatch
    figures["strip_mismatch"] = strip_mismatch

    # 2. the reference: K, strips of R_LSB, and I_BIAS at every point by hand
    core_tt = fits[("tt", 27, CORE)]
    strips = strip_count(core_tt)
    drop = core_drop(core_tt)
    r_lsb = drop / strips / REFERENCE_CURRENT
    a, b = strip_line(kit_figures)
    untempered = HEAD_RESISTANCE + (r_lsb - with_temperature(HEAD_RESISTANCE, 27)) / (
        with_temperature(HEAD_RESISTANCE + 1.0, 27) - with_temperature(HEAD_RESISTANCE, 27))
    strip_length = snap((untempered - a) / b)
    r_strip = {}
    for point in POINTS:
        line = strip_line(kit_figures, *point)
        r_strip[point] = with_temperature(line[0] + line[1] * strip_length, point[1])
    hand_current = {point: core_drop(fits[(*point, CORE)]) / (strips * r_strip[point])
                    for point in POINTS}
    figures.update(r_lsb=r_lsb, r_strip=r_strip, hand_current=hand_current, drop=drop)

    # 3. mismatch of I_BIAS: core pair, core mirror, output mirror and resistor
    core_mm, mirror_mm, bank_mm = device_mismatch
    fingers = 1
    while True:
        mirror = Group(MIRROR.width, MIRROR.length, fingers, "pfet")
        ratio_sigma = mirror_mm.sigma_ratio * math.sqrt(MIRROR.area / mirror.area)
        sigma_core = (core_mm.sigma_vt(CORE.area) * math.sqrt(1 + 1 / K)
                      / (core_mm.slope * math.log(K)))
        sigma_bias = math.sqrt(sigma_core ** 2 + ratio_sigma ** 2 + (ratio_sigma / math.log(K)) ** 2
                               + strip_mismatch.sigma(strips) ** 2)
        if mirror.area >= MIRROR_AREA and sigma_bias <= MISMATCH_TARGET:
            break
        fingers += 1
        if fingers > 64:
            raise SizingError("no mirror size reaches the mismatch target")
    figures.update(sigma_bias=sigma_bias, sigma_core=sigma_core, sigma_mirror=ratio_sigma)

    # I_BIAS as the drawn reference gives it, at every point and resistor corner; the hand
    # model above leaves out the mirror's and cascodes' own errors (Sizing, Overlap)
    reference, drops = reference_currents(strips, strip_length, mirror, folder / "reference", kit,
                                          jobs)
    current = {point: reference[(*point, "nominal")] for point in POINTS}
    lsb = {point: current[point] * r_strip[point] for point in POINTS}
    # at a resistor corner the LSB, I_BIAS times one strip, scales as the drop across R
    case_lsb = {key: lsb[key[:2]] * drop / drops[(*key[:2], "nominal")]
                for key, drop in drops.items()}
    figures.update(reference=reference, drops=drops, current=current, lsb=lsb, case_lsb=case_lsb)

    # the spread of I_BIAS that the margin carries: the hand sum above or the drawn reference's
    # own mismatch run, whichever is larger, and the fall of the samples' mean below nominal
    samples = reference_mismatch(strips, strip_length, mirror, folder / "reference_mismatch", kit)
    mean = float(np.mean(samples))
    sigma_simulated = float(np.std(samples, ddof=1)) / mean
    sigma_margin = max(sigma_bias, sigma_simulated)
    mean_shift = max(0.0, 1.0 - mean / current[("tt", 27)])
    figures.update(sigma_simulated=sigma_simulated, sigma_margin=sigma_margin,
                   mean_shift=mean_shift, mismatch_mean=mean)

    # 4. the medium bank: Omega from the fit, smallest M_CS that keeps V_M(0) low enough
    bank_device = Device(4.0, BANK_LENGTH)
    ratio_step = omega(STEP, fits[("tt", 27, bank_device)].slope)
    cs = parallel = None
    for width in CS_WIDTHS:
        trial = split(width, BANK_LENGTH)
        widths = [r * BANK_LENGTH for r in exponential_ratios(trial.ratio, ratio_step)]
        if min(widths) < NARROWEST_BANK:
            continue
        nearest = min((Device(w, BANK_LENGTH) for w in (1.0, 2.0, 3.0, 4.0)),
                      key=lambda d: abs(d.width - trial.width))
        floor = max(parallel_v_gs([(fits[(*point, nearest)], trial.ratio * ratio_step ** MEDIUM_BITS)],
                                  current[point]) for point in POINTS)
        if floor <= FLOOR_LIMIT - 0.005:
            cs = trial
            parallel = [split(w, BANK_LENGTH) for w in widths]
            break
    if cs is None:
        raise SizingError("no M_CS width keeps V_M(0) at or below the floor limit")
    parallel = trim_bank(cs, parallel, folder, kit)
    bank_fits = _run(fit, sorted({cs.device} | {g.device for g in parallel},
                                 key=lambda d: d.width), folder / "fit_bank", kit, jobs)

    def bank_at(point):
        return [(bank_fits[(*point, g.device)], g.ratio) for g in [cs] + parallel]

    levels = {point: medium_levels(bank_at(point)[0], bank_at(point)[1:], current[point])
              for point in POINTS}
    check_floor(levels)
    hand_steps = {point: steps(values) for point, values in levels.items()}
    check_steps(hand_steps)
    for point in POINTS:
        for fit_, ratio in bank_at(point):
            v_gs = levels[point][-1]
            if v_gs > fit_.v_tn - WEAK_INVERSION * fit_.slope:
                raise SizingError(f"M_CS leaves weak inversion at {point}")
    figures.update(levels=levels, hand_steps=hand_steps)

    # 5. the fine switch for a given N_F: the smallest width whose sum stays within half an
    # LSB at every point, with its source above the string's upper half
    def pick_switch(bits):
        highest = max(lsb.values()) * (2 ** (bits - 1) - 1)
        if highest > sources[-1]:
            return None, None, None
        source = min(s for s in sources if s >= highest - 1e-9)
        for group in switches:
            sums = {point: switch_sum(bits, kit_figures[("ron", *point, source, group)],
                                      r_strip[point]) for point in POINTS}
            if max(sums.values()) <= SWITCH_BUDGET:
                return group, source, sums
        return None, source, None

    # 6. N_F and the coarse diode together, mismatch margin included. A pair must tile by hand
    # at every point and resistor corner, with the simulated I_BIAS and LSB there; the first
    # pair that does is simulated as the block camref and kept only if the block tiles at all
    # 45 cases too
    def margin(point, bits, group):
        full = (2 ** bits - 1) * lsb[point]
        sigma = math.sqrt((sigma_margin * full) ** 2
                          + bank_mm.sigma_vt(group.area) ** 2
                          + bank_mm.sigma_vt(cs.area) ** 2
                          + (strip_mismatch.sigma(2 ** bits - 1) * full) ** 2)
        return OVERLAP_LSBS * lsb[point] + mean_shift * full + OVERLAP_SIGMAS * sigma

    cases = [(*point, resistor) for point in POINTS for resistor in ngspice.RESISTORS]
    choice = None
    attempts = []
    for bits in FINE_BITS:
        switch, source, sums = pick_switch(bits)
        if switch is None:
            attempts.append(dict(bits=bits, coarse=None, hand=None, block=None,
                                 note="no fine switch meets the switch budget"))
            continue
        for group in coarse_groups:
            spare = {}
            for case in cases:
                point = case[:2]
                r_on = kit_figures[("ron", *point, 0.0, switch)]
                state = Point(reference[case], case_lsb[case], bank_at(point),
                              (fits[(*point, group.device)], group.ratio),
                              floor_fine=bits * r_on * reference[case])
                spare[case] = -overlap_shortfall(windows(state, bits), margin(point, bits, group))
            hand_worst = worst(spare, largest=False)
            attempt = dict(bits=bits, coarse=group, hand=(spare[hand_worst], hand_worst),
                           block=None, note="")
            attempts.append(attempt)
            if spare[hand_worst] < 0:
                continue
            trial = Sizes(bits, strips, strip_length, cs, parallel, group, switch, mirror,
                          ratio_step, dict(r_lsb=r_lsb))
            readings = block_windows(trial, folder / f"block_{bits}_{group.fingers}x"
                                     f"{group.device.tag}", kit, jobs)
            block_spare = {case: -overlap_shortfall(block_window_list(readings[case], bits),
                                                    margin(case[:2], bits, group))
                           for case in cases}
            block_worst = worst(block_spare, largest=False)
            attempt["block"] = (block_spare[block_worst], block_worst)
            if block_spare[block_worst] >= 0:
                choice = (bits, group, switch, source, sums, spare, readings, block_spare)
                break
        if choice:
            break
    if choice is None:
        raise SizingError("no fine width and coarse size tile every corner point")
    bits, coarse, switch, source, sums, spare, readings, block_spare = choice

    # the string without its MSB must leave a gap somewhere, or a shorted MSB goes unseen
    gap, gap_case = check_short_gap(readings, bits)
    simulated_levels = {point: block_levels(readings[(*point, "nominal")]) for point in POINTS}
    check_floor({point: value[0] for point, value in simulated_levels.items()})
    step_sim = {(*point, r): values for point, levels_ in simulated_levels.items()
                for r, values in simulated_steps(levels_).items()}
    check_steps(step_sim)
    figures.update(spare=spare, block=readings, block_spare=block_spare,
                   simulated_levels=simulated_levels, simulated_steps=step_sim, attempts=attempts,
                   margins={point: margin(point, bits, coarse) for point in POINTS},
                   switch_sums=sums, switch_source=source, short_gap=(gap, gap_case))

    return Sizes(bits, strips, strip_length, cs, parallel, coarse, switch, mirror, ratio_step,
                 figures)


# report

def least_at(spares, point):
    """Least spare at one corner point over its resistor corners."""
    return min(value for case, value in spares.items() if case[:2] == point)


def case_text(case):
    corner, temperature, resistor = case
    return f"{corner} {temperature} C, {resistor} resistor"


def attempt_text(attempt):
    """One pair tried, as the summary and the document give it."""
    if attempt["coarse"] is None:
        return f"N_F {attempt['bits']}: {attempt['note']}"
    text = f"N_F {attempt['bits']} coarse {size_text(attempt['coarse'])}: least spare hand "
    text += f"{attempt['hand'][0] * 1e3:.1f} mV ({case_text(attempt['hand'][1])})"
    if attempt["block"] is None:
        return text + ", block not simulated"
    return text + f", block {attempt['block'][0] * 1e3:.1f} mV ({case_text(attempt['block'][1])})"


def summary(sizes):
    """Lines of the chosen sizes and their worst figures, for the terminal."""
    f = sizes.figures
    lines = [f"N_F {sizes.bits}, coarse {sizes.coarse}, switch {sizes.switch}",
             f"M_CS {sizes.cs}", *[f"P{i + 1} {g}" for i, g in enumerate(sizes.parallel)],
             f"Omega {sizes.ratio_step:.4f}, reference {sizes.strips} strips of "
             f"{sizes.strip_length} um, R_LSB {f['r_lsb'] / 1e3:.2f} kOhm",
             f"mirror {sizes.mirror}, sigma I_BIAS {f['sigma_bias'] * 100:.2f} % by hand, "
             f"{f['sigma_simulated'] * 100:.2f} % simulated, mean {f['mean_shift'] * 100:.2f} % low"]
    for point in POINTS:
        levels = f["simulated_levels"][point]
        sim = simulated_steps(levels)
        lines.append(f"{point[0]:>2} {point[1]:>4}: I {f['current'][point] * 1e9:6.2f} nA "
                     f"(hand {f['hand_current'][point] * 1e9:6.2f}), "
                     f"LSB {f['lsb'][point] * 1e3:5.2f} mV, V_M(0) {levels[0][0]:.4f} V, "
                     f"steps {min(min(v) for v in sim.values()) * 1e3:5.2f} to "
                     f"{max(max(v) for v in sim.values()) * 1e3:5.2f} mV, spare hand "
                     f"{least_at(f['spare'], point) * 1e3:5.1f} block "
                     f"{least_at(f['block_spare'], point) * 1e3:5.1f} mV, "
                     f"switch {f['switch_sums'][point]:.3f} LSB")
    for attempt in f["attempts"]:
        lines.append("tried " + attempt_text(attempt))
    gap, case = f["short_gap"]
    lines.append(f"N_F - 1 bits leave a gap of {gap * 1e3:.1f} mV at {' '.join(map(str, case))}")
    return lines


COMMAND = "python -m camref.sizing --out build/sizing --write"
SIZES = Path(__file__).parent / "sizes.toml"
DOCUMENT = Path(__file__).parent.parent / "doc" / "sizing.rst"


def _group(group):
    return (f'{{ width = {group.width:g}, length = {group.length:g}, fingers = {group.fingers}, '
            f'kind = "{group.kind}" }}')


def sizes_toml(sizes):
    """The chosen sizes as camref/sizes.toml."""
    f = sizes.figures
    lines = [f"# Generated by `{COMMAND}`; do not edit.",
             "# Widths and lengths in um; a group is `fingers` repeated instances of one device.",
             "",
             "[reference]",
             f"ratio = {K}",
             f"core = {_group(Group(CORE.width, CORE.length))}",
             f"mirror = {_group(sizes.mirror)}",
             f"strips = {sizes.strips}",
             f"strip_width = {STRIP_WIDTH:g}",
             f"strip_length = {sizes.strip_length:g}",
             f"r_lsb_ohm = {f['r_lsb']:.0f}",
             "",
             "[fine]",
             f"bits = {sizes.bits}",
             f"switch = {_group(sizes.switch)}",
             "",
             "[coarse]",
             f"diodes = {COARSE_DIODES}",
             f"diode = {_group(sizes.coarse)}",
             "",
             "[medium]",
             f"bits = {MEDIUM_BITS}",
             f"omega = {sizes.ratio_step:.5f}",
             f"cs = {_group(sizes.cs)}",
             "parallel = [",
             *[f"    {_group(group)}," for group in sizes.parallel],
             "]"]
    return "\n".join(lines) + "\n"


def _parse_group(table, where):
    try:
        return Group(float(table["width"]), float(table["length"]), int(table["fingers"]),
                     str(table["kind"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{where} in the sizes file is not a device group: {error}") from error


def load(path=SIZES):
    """Sizes written by --write, as {section: {name: value or Group}}."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizes file at {path}; run `{COMMAND}`")
    return parse(path.read_text(), path)


def parse(text, path="the sizes text"):
    """Sizes in the form of camref/sizes.toml, as load() gives them."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    groups = {("reference", "core"), ("reference", "mirror"), ("fine", "switch"),
              ("coarse", "diode"), ("medium", "cs")}
    try:
        for section, name in groups:
            data[section][name] = _parse_group(data[section][name], f"{section}.{name}")
        data["medium"]["parallel"] = [_parse_group(table, f"medium.parallel[{index}]")
                                      for index, table in enumerate(data["medium"]["parallel"])]
        for section, name in (("reference", "strips"), ("reference", "strip_length"),
                              ("fine", "bits"), ("coarse", "diodes"), ("medium", "bits")):
            if not isinstance(data[section][name], (int, float)) or data[section][name] <= 0:
                raise SizingError(f"{section}.{name} in {path} must be a positive number")
    except KeyError as error:
        raise SizingError(f"{path} has no {error.args[0]}") from error
    if len(data["medium"]["parallel"]) != data["medium"]["bits"]:
        raise SizingError(f"{path} lists {len(data['medium']['parallel'])} parallel devices "
                          f"for {data['medium']['bits']} medium bits")
    return data


def document(sizes):
    """doc/sizing.rst from one sizing run."""
    f = sizes.figures
    fits = f["fits"]
    core_mm, mirror_mm, bank_mm = f["mismatch"]
    strip_mm = f["strip_mismatch"]
    run = f"``{COMMAND}`` (``make sizing``)"
    out = ["Sizing", "======", "",
           "The generator is a stack on gen_vss: the fine string of N_F binary res_xhigh_po "
           "segments, three coarse diodes and the medium bank of M_CS with five exponentially "
           "scaled parallel diodes. The reference sets I_BIAS and, through the same strip of "
           "res_xhigh_po, the fine LSB, so the LSB follows the reference over temperature. "
           "Every size below comes from equations (2) to (13) of the background-calibrated "
           "reference paper (Section III-A) with the weak-inversion parameters fitted at all 15 "
           "corner points, and the chosen sizes are then simulated as drawn at the 15 points.",
           "",
           f"Every figure in this document was made by one run of {run}, which also writes "
           "camref/sizes.toml. The file is generated, so edit the generator and run it again. "
           "A pytest test runs the sizing again on the simulation results kept in tests/cases/ "
           "(``make cases``) and compares the result with camref/sizes.toml.",
           "",
           "Chosen sizes", "------------", "",
           "Sizes are W / L in um for one finger; a finger count means repeated instances.", ""]
    rows = [["Core pair, M1 and M2", f"1 and {K} x {size_text(Group(CORE.width, CORE.length))}",
             f"K = {K}"],
            ["Core and output mirrors", f"{size_text(sizes.mirror)} pfet",
             f"{sizes.mirror.area:g} um2 a device"],
            ["Reference resistor", f"{sizes.strips} strips of {STRIP_WIDTH:g} / "
             f"{sizes.strip_length:g}", f"R_LSB {f['r_lsb'] / 1e3:.2f} kOhm a strip"],
            ["Fine string", f"N_F = {sizes.bits} bits, segment i of 2^i strips",
             f"{2 ** sizes.bits - 1} strips at full scale"],
            ["Fine switch", f"{size_text(sizes.switch)}", "one a segment"],
            ["Coarse diode", f"{size_text(sizes.coarse)}", f"{COARSE_DIODES} in series"],
            ["M_CS", f"{size_text(sizes.cs)}", f"Omega = {sizes.ratio_step:.4f}"]]
    rows += [[f"P{index + 1}", size_text(group), f"W/L {group.ratio:.3f}"]
             for index, group in enumerate(sizes.parallel)]
    out += table(["Device", "Size", "Note"], rows, (25, 40, 35))
    out += ["Omega comes from equation (11) for a 9 mV step with the fitted slope of a 4 / 1 "
            "diode at tt and 27 C. The widths of P1 to P5 then follow from equations (9) and "
            "(10), scaled once more by their simulated current at a common V_GS, because narrow "
            "devices carry less current per square than the fit of a wide one predicts. M_CS is "
            "the narrowest that keeps V_M(0) at or below 0.49 V at every point with 5 mV to spare.",
            "",
            f"N_F and the coarse diode are chosen together. The window of each coarse level "
            f"(fine and medium at full scale) must reach the next level's floor by a margin: "
            f"{OVERLAP_LSBS} LSBs, plus the fall of the mismatch samples' mean I_BIAS below "
            f"nominal times the fine range, plus {OVERLAP_SIGMAS} sigma of the fine range (I_BIAS "
            f"and the string's own mismatch), the coarse V_T and M_CS's V_T. This must hold at the 15 corner points, "
            f"each with the resistor at its nominal, low and high corner (45 cases). The hand "
            f"model of Section III, body effect and the closed fine switches included, carries "
            f"the I_BIAS of the reference as drawn at each case, and an LSB that scales with the "
            f"drop across its resistor there; the first pair that tiles all "
            f"45 cases by hand is then simulated as the block camref itself and kept only if "
            f"the block tiles them too. Pairs tried at N_F = {sizes.bits}, with the least spare "
            f"and its case:", ""]
    out += table(["Coarse diode", "Hand (mV)", "Hand case", "Block (mV)", "Block case"],
                 [[size_text(a["coarse"]), f"{a['hand'][0] * 1e3:.1f}", case_text(a["hand"][1]),
                   "not simulated" if a["block"] is None else f"{a['block'][0] * 1e3:.1f}",
                   "-" if a["block"] is None else case_text(a["block"][1])]
                  for a in f["attempts"] if a["bits"] == sizes.bits])
    for bits in sorted({a["bits"] for a in f["attempts"] if a["bits"] < sizes.bits}):
        tried = [a for a in f["attempts"] if a["bits"] == bits]
        if tried[0]["coarse"] is None:
            out.append(f"N_F = {bits}: {tried[0]['note']}.")
            continue
        best = max(tried, key=lambda a: a["hand"][0])
        out.append(f"N_F = {bits}: all {len(tried)} coarse diodes fall short by hand, the widest "
                   f"({size_text(best['coarse'])}) by {-best['hand'][0] * 1e3:.1f} mV at "
                   f"{case_text(best['hand'][1])}.")
    out.append("")
    gap, gap_case = f["short_gap"]
    out += ["A negative spare is a gap. A pair that fails by hand is not simulated. The coarse "
            "diode's width is raised before N_F, because the fine-short fault relies on N_F "
            "being the smallest width that tiles (design review S3): with the fine MSB clear, "
            f"the block leaves a gap of {gap * 1e3:.1f} mV at {case_text(gap_case)}, and the "
            f"sizing refuses sizes whose widest such gap is not over {SHORT_GAP * 1e3:g} mV.", "",
            "Overlap: the hand model against the block", "-----------------------------------------",
            "",
            "I_BIAS by hand is I R = n v_th ln K, less the body rise of M2's source, with the "
            "strips' tc1 and tc2. The reference as drawn gives less at the slow-nfet points, and "
            "a lower I_BIAS shrinks the fine range (255 LSBs of I_BIAS R_LSB) more than it lowers "
            "the next floor. The sizing therefore carries the simulated I_BIAS of each case. "
            "The spread of I_BIAS was also larger than the hand sum of the fitted mismatch "
            f"coefficients: {MISMATCH_SAMPLES} copies of the drawn reference (tt_mm at 27 C, seed "
            f"{MISMATCH_SEED}, tc put back) give a sigma over mean of "
            f"{f['sigma_simulated'] * 100:.2f} % against {f['sigma_bias'] * 100:.2f} % by hand, "
            f"and a mean {f['mean_shift'] * 100:.2f} % below the nominal "
            f"{f['current'][('tt', 27)] * 1e9:.2f} nA. The margin takes the larger sigma "
            f"({f['sigma_margin'] * 100:.2f} %) and the fall of the mean. "
            "The other parts of the block that the old window check left out (the closed fine "
            "switches at the floor, the off transmission gates of the coarse stack) are now in "
            "it, since the check simulates the block itself.", ""]
    out += table(["Corner", "T (C)", "Hand (nA)", "Nominal R (nA)", "Low R (nA)",
                  "High R (nA)"],
                 [[c, t, f"{f['hand_current'][(c, t)] * 1e9:.2f}",
                   *[f"{f['reference'][(c, t, r)] * 1e9:.2f}" for r in ngspice.RESISTORS]]
                  for c, t in POINTS])
    out += ["Figures at the 15 corner points", "-------------------------------", "",
            "I_BIAS is the simulated output A of the reference at the nominal resistor and the "
            "LSB is I_BIAS times the tempered strip. V_M(0), the medium steps and the block's "
            "spare come from the block camref as drawn. Steps are listed for every coarse level "
            "whose top medium level stays at or below 1.4 V. The spare is the least, over the "
            "three resistor corners, of the amount by which a window passes the next floor "
            "beyond the margin, and the switch sum is (N_F - 2) R_on of the fine switch in LSBs.",
            "",
            "ngspice drops the temperature coefficients of the kit's res_xhigh_po model, so "
            "every simulation here puts tc1 and tc2 of the strip's body back, and the hand "
            "figures carry them for the body and heads. They move I_BIAS over temperature but "
            "not the LSB, which is I_BIAS times the same strip.", ""]
    rows = []
    for point in POINTS:
        levels = f["simulated_levels"][point]
        sim = simulated_steps(levels)
        rows.append([point[0], point[1], f"{f['current'][point] * 1e9:.2f}",
                     f"{f['lsb'][point] * 1e3:.2f}", f"{levels[0][0]:.4f}",
                     f"{min(min(v) for v in sim.values()) * 1e3:.2f}",
                     f"{max(max(v) for v in sim.values()) * 1e3:.2f}",
                     f"{f['margins'][point] * 1e3:.1f}",
                     f"{least_at(f['spare'], point) * 1e3:.1f}",
                     f"{least_at(f['block_spare'], point) * 1e3:.1f}",
                     f"{f['switch_sums'][point]:.3f}"])
    out += table(["Corner", "T (C)", "I_BIAS (nA)", "LSB (mV)", "V_M(0) (V)", "Least step (mV)",
                   "Largest step (mV)", "Margin (mV)", "Spare, hand (mV)",
                   "Spare, block (mV)", "Switch sum (LSB)"], rows)
    out += [f"The switch sum is taken with the switch's source at {f['switch_source']:.2f} V, "
            "above the highest LSB times the string's upper half, with the gate at 1.8 V.", "",
            "Weak-inversion fit", "------------------", "",
            "Each diode-connected nfet_01v8 carries 2 to 40 nA. The slope S = n_n v_th is the "
            "least-squares slope of V_GS against ln I, and v_th is fitted from a vertical pnp "
            "(two emitter voltages at each temperature) as a line through absolute zero, so "
            "v_th is not assumed. V_TN is the model's threshold at 20 nA and I_SS the current a "
            "unit W/L at V_GS = V_TN. The body coefficient is the rise of V_GS with 0.6 V on the "
            "source (substrate at 0 V) divided by 0.6 V.", ""]
    for device, name in ((sizes.coarse.device, "coarse and bank unit"), (CORE, "core pair")):
        out += [f"nfet_01v8 {device.width:g} / {device.length:g} ({name}):", ""]
        rows = []
        for point in POINTS:
            item = fits[(*point, device)]
            rows.append([point[0], point[1], f"{item.n:.3f}", f"{item.v_th * 1e3:.2f}",
                         f"{item.v_tn:.4f}", f"{item.i_ss * 1e9:.2f}", f"{item.body:.3f}"])
        out += table(["Corner", "T (C)", "n_n", "v_th (mV)", "V_TN (V)", "I_SS (nA)",
                       "Body coefficient"], rows)
    out += ["Mismatch", "--------", "",
            f"Pairs of like devices in the kit's tt_mm section at 27 C, {core_mm.pairs} pairs "
            f"with seed {11}. A_VT is the pair sigma of V_GS times sqrt(W L / 2).", ""]
    rows = [[f"{m.device.kind}_01v8 {m.device.width:g} / {m.device.length:g}",
             f"{m.sigma_pair * 1e3:.2f}", f"{m.a_vt * 1e3:.2f}"]
            for m in (core_mm, mirror_mm, bank_mm)]
    rows.append([f"res_xhigh_po 0.35 / {strip_mm.length:g}", f"{strip_mm.sigma_pair * 100:.2f} % "
                 "of R", "-"])
    out += table(["Device", "Pair sigma (mV)", "A_VT (mV um)"], rows)
    out += [f"sigma over mean of I_BIAS comes to {f['sigma_bias'] * 100:.2f} % ({f['sigma_core'] * 100:.2f} % "
            f"from the core pair of {CORE.area:g} um2 and {K * CORE.area:g} um2, "
            f"{f['sigma_mirror'] * 100:.2f} % from each mirror of {sizes.mirror.area:g} um2, and the "
            f"resistor's share), against the 2 % that the mirror is sized for. This is a hand sum of the fitted "
            f"coefficients; the mismatch run of the drawn reference gives "
            f"{f['sigma_simulated'] * 100:.2f} % (Overlap: the hand model against the block)."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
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
    # run from the package module, so that the blocks share this module's Group
    from camref.sizing import main as package_main
    sys.exit(package_main())
