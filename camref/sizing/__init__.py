"""Sizing of the reference and the generator, which `python -m camref.sizing` runs."""

from ..records import (CAPACITOR, CASCODE, COMMAND, CORE, INVERTER_N, INVERTER_P, KICK, MIRROR,
                       SENSE, SHORTEST_LOGIC_PFET, SIZES, Device, Group, SizingError, load, parse,
                       snap)
from .choose import Sizes, size
from .equations import (BANK_LENGTH, COARSE_DIODES, COARSE_LENGTH, COARSE_WIDTHS, CS_WIDTHS,
                        FINE_BITS, FLOOR_LIMIT, HEADROOM, LSB, K, MEDIUM_BITS, MIRROR_AREA,
                        MISMATCH_SAMPLES, MISMATCH_SEED, MISMATCH_TARGET, NARROWEST_BANK,
                        OVERLAP_LSBS, OVERLAP_SIGMAS, POINTS, REFERENCE_CURRENT, SHORT_GAP, STEP,
                        STEP_LIMITS, STRIP_LENGTHS, STRIP_WIDTH, SWITCH_BUDGET, SWITCH_LENGTH,
                        SWITCH_WIDTHS, TARGETS, WEAK_INVERSION, WIDEST_FINGER, Point, all_cases,
                        check_floor, check_steps, check_switch_sum, core_drop,
                        exponential_ratios, linear_ratios, medium_levels, omega,
                        overlap_shortfall, parallel_v_gs, simulated_steps, split, steps,
                        strip_count, switch_sum, windows, worst)
from .kit_runs import (BODY_TEMPERATURE, HEAD_RESISTANCE, HEAD_TEMPERATURE, NOMINAL_TEMPERATURE,
                       _run, measure_kit, strip_line, trim_bank, with_temperature)
from .output import DOCUMENT, attempt_text, case_text, document, least_at, sizes_toml, summary
from .reference_runs import drawn_reference, reference_currents, reference_mismatch
from .window_runs import (block_levels, block_window_list, block_windows, check_short_gap,
                          figure5, short_gap, window_branches, window_codes, window_deck)
