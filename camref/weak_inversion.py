"""Weak-inversion parameters of nfet_01v8 diodes, fitted from ngspice operating points."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .kit import DEVICE_MINIMUM, KitError, check_kit, to_nm

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15

FIT_CURRENTS = (2e-9, 5e-9, 10e-9, 20e-9, 40e-9)
REFERENCE_CURRENT = 20e-9
BODY_SOURCES = (0.0, 0.3, 0.6, 0.9, 1.2)
PNP_EMITTER = (0.50, 0.55)


@dataclass(frozen=True)
class Device:
    """An nfet_01v8 or pfet_01v8 of one finger (um)."""

    width: float
    length: float
    kind: str = "nfet"

    def __post_init__(self):
        if self.kind not in ("nfet", "pfet"):
            raise KitError(f"unknown transistor kind {self.kind!r} (nfet or pfet)")
        minimum = DEVICE_MINIMUM[f"{self.kind}_01v8"]
        for name in ("width", "length"):
            to_nm(getattr(self, name), name)
            if getattr(self, name) < minimum[name]:
                raise KitError(f"{self.kind}_01v8 {name} {getattr(self, name)} um is below the "
                               f"kit minimum of {minimum[name]} um")

    @property
    def ratio(self):
        return self.width / self.length

    @property
    def area(self):
        return self.width * self.length

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_01v8"

    @property
    def tag(self):
        return f"w{self.width:g}_l{self.length:g}".replace(".", "p")


@dataclass(frozen=True)
class DiodeFit:
    """Equation (2) of the paper for one diode at one corner point, plus its body term."""

    corner: str
    temperature: float
    device: Device
    slope: float        # n_n * v_th (V)
    n: float
    v_th: float
    v_tn: float         # the model's threshold at REFERENCE_CURRENT
    i_ss: float         # A per unit W/L
    rise: tuple         # V_GS rise at each of BODY_SOURCES, substrate grounded (V)

    @property
    def body(self):
        """Mean dV_GS / dV_S from 0 to 0.6 V of source."""
        return self.lift(0.6) / 0.6

    def lift(self, source):
        """V_GS rise of a diode whose source sits at `source` (V), interpolated."""
        if source < 0 or source > BODY_SOURCES[-1]:
            raise ValueError(f"source {source:.3f} V lies outside the fitted 0 to "
                             f"{BODY_SOURCES[-1]} V")
        return float(np.interp(source, BODY_SOURCES, self.rise))

    def v_gs(self, current, source=0.0, ratio=None):
        ratio = self.device.ratio if ratio is None else ratio
        return (self.v_tn + self.slope * math.log(current / (self.i_ss * ratio))
                + self.lift(source))

    def current(self, v_gs, ratio=None):
        ratio = self.device.ratio if ratio is None else ratio
        return self.i_ss * ratio * math.exp((v_gs - self.v_tn) / self.slope)


def thermal_voltage_line(slopes):
    """Least-squares line through absolute zero of {celsius: measured kT/q-like slope}."""
    if len(slopes) < 2:
        raise ValueError("the thermal voltage needs slopes at two temperatures at least")
    kelvin = np.array([t + KELVIN for t in slopes])
    values = np.array(list(slopes.values()))
    return float(kelvin @ values / (kelvin @ kelvin))


def line_fit(x, y):
    """Slope and intercept of y against x by least squares."""
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("a line needs two points at least")
    slope, intercept = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(slope), float(intercept)


def _instance(device):
    return f"{device.model} w={device.width:g} l={device.length:g}"


def _deck(devices, corner, kit):
    lines = [f"* weak-inversion fit at {corner}", ngspice.header(corner, 27, kit).rstrip()]

    # vertical pnp for the thermal voltage: emitter driven, base and collector at ground
    lines += ["VE e 0 0.5", "VB b 0 0", "VC c 0 0",
              "XQ c b e sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    for index, device in enumerate(devices):
        lines += [f"I{index} 0 g{index} {REFERENCE_CURRENT}",
                  f"XD{index} g{index} g{index} 0 0 {_instance(device)}",
                  f"IB{index} 0 h{index} {REFERENCE_CURRENT}",
                  f"VS{index} s{index} 0 0",
                  f"XB{index} h{index} h{index} s{index} 0 {_instance(device)}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _threshold(index, device):
    return f"@m.xd{index}.m{device.model}[vth]"


def fit_corner(devices, corner, folder, kit="sky130A"):
    """Fits at the three temperatures of one corner, in one ngspice process."""
    devices = list(devices)
    raw = {}
    with ngspice.Session(_deck(devices, corner, kit), folder) as session:
        for temperature in ngspice.TEMPERATURES:
            point = raw[temperature] = {"pnp": [], "vgs": [], "body": []}
            session.command(f"option temp={temperature}")

            for emitter in PNP_EMITTER:
                values = session.command(f"alter VE dc = {emitter}\nop\n"
                                         + ngspice.emit("ic", "abs(i(VC))"))
                point["pnp"].append(values["ic"][0])

            for current in FIT_CURRENTS:
                commands = "".join(f"alter I{index} dc = {current}\n" for index in range(len(devices)))
                commands += "op\n" + "".join(ngspice.emit(f"vgs{index}", f"v(g{index})")
                                             for index in range(len(devices)))
                if current == REFERENCE_CURRENT:
                    commands += "".join(ngspice.emit(f"vth{index}", _threshold(index, device))
                                        for index, device in enumerate(devices))
                    point["vth"] = session.command(commands)
                    point["vgs"].append(point["vth"])
                else:
                    point["vgs"].append(session.command(commands))

            for source in BODY_SOURCES:
                commands = "".join(f"alter VS{index} dc = {source}\n" for index in range(len(devices)))
                commands += "op\n" + "".join(ngspice.emit(f"vgs{index}", f"v(h{index})-v(s{index})")
                                             for index in range(len(devices)))
                point["body"].append(session.command(commands))
            session.command("".join(f"alter VS{index} dc = 0\n" for index in range(len(devices))))

    return _reduce(devices, corner, raw)


def _reduce(devices, corner, raw):
    slopes = {t: (PNP_EMITTER[1] - PNP_EMITTER[0]) / math.log(point["pnp"][1] / point["pnp"][0])
              for t, point in raw.items()}
    per_kelvin = thermal_voltage_line(slopes)

    fits = []
    for temperature, point in raw.items():
        v_th = per_kelvin * (temperature + KELVIN)
        for index, device in enumerate(devices):
            v_gs = [values[f"vgs{index}"][0] for values in point["vgs"]]
            slope, intercept = line_fit([math.log(current) for current in FIT_CURRENTS], v_gs)
            v_tn = point["vth"][f"vth{index}"][0]
            v_ref = intercept + slope * math.log(REFERENCE_CURRENT)
            i_ss = REFERENCE_CURRENT / device.ratio * math.exp(-(v_ref - v_tn) / slope)
            raised = [values[f"vgs{index}"][0] for values in point["body"]]
            rise = tuple(value - raised[0] for value in raised)
            fits.append(DiodeFit(corner, temperature, device, slope, slope / v_th, v_th,
                                 v_tn, i_ss, rise))
    return fits


def fit(devices, folder, kit="sky130A", jobs=5):
    """Fits at all 15 corner points; {(corner, temperature, device): DiodeFit}."""
    check_kit(kit)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner: pool.submit(fit_corner, devices, corner, folder / f"fit_{corner}", kit)
                   for corner in ngspice.CORNERS}
    fits = {}
    for corner, future in futures.items():
        for item in future.result():
            fits[(item.corner, item.temperature, item.device)] = item
    return fits


# mismatch run: pairs of like diodes and strips in the kit's tt_mm section
MISMATCH_PAIRS = 40
MISMATCH_SEED = 11
MISMATCH_CURRENTS = (20e-9, 40e-9)
STRIP_VOLTAGE = 1.0


@dataclass(frozen=True)
class Mismatch:
    """Pair mismatch of one device from a fixed-seed run."""

    device: Device
    pairs: int
    sigma_pair: float   # sigma of the V_GS difference of a pair (V) at 20 nA
    slope: float        # n * v_th of the device at tt and 27 C (V)

    @property
    def a_vt(self):
        """Pelgrom coefficient of V_T in V um."""
        return self.sigma_pair * math.sqrt(self.device.area / 2)

    @property
    def sigma_ratio(self):
        """sigma of the current ratio of a pair of these devices in weak inversion."""
        return self.sigma_pair / self.slope

    def sigma_vt(self, area):
        """sigma of one device's V_T at a gate area (um2)."""
        return self.a_vt / math.sqrt(area)


@dataclass(frozen=True)
class StripMismatch:
    length: float
    pairs: int
    sigma_pair: float   # sigma of the resistance ratio minus one of a pair

    def sigma(self, strips):
        """sigma over mean of a series string of `strips` strips."""
        return self.sigma_pair / math.sqrt(2 * strips)


def _mismatch_deck(devices, strip_length, pairs, seed, kit):
    lines = ["* mismatch pairs at tt_mm", ngspice.header("tt", 27, kit, mismatch=True, seed=seed).rstrip(),
             "VDD vdd 0 1.8", f"VR r 0 {STRIP_VOLTAGE}"]
    for index, device in enumerate(devices):
        for pair in range(pairs):
            for side in "ab":
                node = f"g{index}{side}{pair}"
                if device.kind == "nfet":
                    lines += [f"I{index}{side}{pair} 0 {node} {MISMATCH_CURRENTS[0]}",
                              f"X{index}{side}{pair} {node} {node} 0 0 {_instance(device)}"]
                else:
                    lines += [f"I{index}{side}{pair} {node} 0 {MISMATCH_CURRENTS[0]}",
                              f"X{index}{side}{pair} {node} {node} vdd vdd {_instance(device)}"]
    for pair in range(pairs):
        for side in "ab":
            lines += [f"VS{side}{pair} r s{side}{pair} 0",
                      f"XR{side}{pair} s{side}{pair} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={strip_length:g}"]

    def prints():
        text = "op\n"
        for index in range(len(devices)):
            for pair in range(pairs):
                text += ngspice.emit(f"d{index}", f"v(g{index}a{pair})-v(g{index}b{pair})")
                text += ngspice.emit(f"v{index}", f"v(g{index}a{pair})")
        return text

    control = prints()
    for index in range(len(devices)):
        for pair in range(pairs):
            for side in "ab":
                control += f"alter I{index}{side}{pair} dc = {MISMATCH_CURRENTS[1]}\n"
    control += prints().replace(f"{ngspice.PREFIX}d", f"{ngspice.PREFIX}e").replace(
        f"{ngspice.PREFIX}v", f"{ngspice.PREFIX}w")
    for pair in range(pairs):
        control += ngspice.emit("strip", f"i(VSa{pair})/i(VSb{pair})")
    lines += [".control", control.rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch(devices, strip_length, folder, kit="sky130A", pairs=MISMATCH_PAIRS, seed=MISMATCH_SEED):
    """Pair mismatch of each device and of a resistor strip from one tt_mm run."""
    check_kit(kit)
    devices = list(devices)
    values = ngspice.run(_mismatch_deck(devices, strip_length, pairs, seed, kit), folder, seed=seed)
    results = []
    for index, device in enumerate(devices):
        delta = values.get(f"d{index}", [])
        low, high = values.get(f"v{index}", []), values.get(f"w{index}", [])
        if len(delta) != pairs or len(low) != pairs or len(high) != pairs:
            raise ngspice.NgspiceError(f"mismatch run printed {len(delta)} of {pairs} pairs "
                                       f"for {device.model} {device.tag}")
        # a pfet diode hangs from vdd, so its V_GS is vdd minus the node
        sign = 1 if device.kind == "nfet" else -1
        slope = sign * float(np.mean(np.subtract(high, low))) / math.log(
            MISMATCH_CURRENTS[1] / MISMATCH_CURRENTS[0])
        results.append(Mismatch(device, pairs, float(np.std(delta, ddof=1)), slope))
    ratios = values.get("strip", [])
    if len(ratios) != pairs:
        raise ngspice.NgspiceError(f"mismatch run printed {len(ratios)} of {pairs} strip pairs")
    strip = StripMismatch(strip_length, pairs, float(np.std(np.asarray(ratios) - 1, ddof=1)))
    return results, strip
