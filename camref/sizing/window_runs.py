"""The windows of the coarse levels, on the block camref as drawn and on the bank alone."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import netlist, ngspice
from ..blocks.generator import Block
from ..kit import check_kit
from ..records import Device, Group, SizingError, parse
from ..search import Bench, Code
from ..weak_inversion import fit_corner
from .equations import (COARSE_DIODES, HEADROOM, MEDIUM_BITS, REFERENCE_CURRENT, SHORT_GAP,
                        all_cases, exponential_ratios, omega, overlap_shortfall, split, steps,
                        worst)
from .kit_runs import _run, trim_bank
from .output import sizes_toml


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


def window_codes(bits, resistor="nominal"):
    """Codes of the block check: every medium level at fine 0 (nominal resistor only, for the
    steps), each coarse floor, each top at full scale and each top with the fine MSB clear."""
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
    return [[readings[Code(r, j, 0)] for j in range(MEDIUM_BITS + 1)]
            for r in range(COARSE_DIODES + 1)]


def block_window_list(readings, bits, short=False):
    """[(floor, top)] of each coarse level, tops capped at HEADROOM; `short` takes the tops
    with the fine MSB clear, as a string of N_F - 1 bits would give them."""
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
