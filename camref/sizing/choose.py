"""The sizes of every section, chosen by hand and kept only once the drawn blocks agree."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import check_kit
from ..records import CORE, MIRROR, Device, Group, SizingError, snap
from ..weak_inversion import fit, mismatch
from .equations import (BANK_LENGTH, COARSE_LENGTH, COARSE_WIDTHS, CS_WIDTHS, FINE_BITS,
                        FLOOR_LIMIT, K, MEDIUM_BITS, MIRROR_AREA, MISMATCH_TARGET,
                        NARROWEST_BANK, OVERLAP_LSBS, OVERLAP_SIGMAS, POINTS, REFERENCE_CURRENT,
                        STEP, STRIP_LENGTHS, SWITCH_BUDGET, SWITCH_LENGTH, SWITCH_WIDTHS,
                        WEAK_INVERSION, Point, check_floor, check_steps, core_drop,
                        exponential_ratios, medium_levels, omega, overlap_shortfall,
                        parallel_v_gs, simulated_steps, split, steps, strip_count,
                        switch_sum, windows, worst)
from .kit_runs import (HEAD_RESISTANCE, _run, measure_kit, strip_line, trim_bank,
                       with_temperature)
from .reference_runs import reference_currents, reference_mismatch
from .window_runs import block_levels, block_window_list, block_windows, check_short_gap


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
