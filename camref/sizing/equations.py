"""Equations (2) to (13) of the paper by hand, and the bounds that the sizing applies."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .. import ngspice
from ..records import Group, SizingError, snap
from ..weak_inversion import BODY_SOURCES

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
STRIP_WIDTH = 0.35
STRIP_LENGTHS = (10.0, 20.0)

POINTS = tuple((corner, temperature) for corner in ngspice.CORNERS
               for temperature in ngspice.TEMPERATURES)


def all_cases():
    """Every corner point at every resistor corner: (corner, temperature, resistor)."""
    return [(corner, temperature, resistor) for corner in ngspice.CORNERS
            for resistor in ngspice.RESISTORS for temperature in ngspice.TEMPERATURES]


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


def simulated_steps(levels):
    """Medium steps of every coarse level whose output stays at or below HEADROOM."""
    return {r: steps(values) for r, values in enumerate(levels) if values[-1] <= HEADROOM}
