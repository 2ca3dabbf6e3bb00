"""The kit's own devices simulated for the sizing: resistor strips, fine switches and the bank."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice
from ..records import SizingError
from .equations import REFERENCE_CURRENT, STRIP_LENGTHS, split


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
