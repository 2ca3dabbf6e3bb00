"""Calibration studies on the block's schematic.

    python -m camref.studies --out build/studies --write    the three studies, and doc/calibration.rst

The cross-check runs the code search and an exhaustive sweep of coarse and medium, with a
fine search at each of the 24 points, at tt 27 C and ss -20 C. The fine-width study searches
the 3-bit configuration exhaustively at the 15 corner points. The boundary study runs the
search for the targets next to each coarse level's floor on mismatch samples.
"""

import argparse
import itertools
import json
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import extracted_generator, margins, ngspice, report, sizing, wire_resistance
from .blocks.generator import Block
from .kit import KitError
from .report import table
from .search import TARGETS, Bench, Code, Memo, SearchError, floors, search_all

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "calibration.rst"
COMMAND = "python -m camref.studies --out build/studies --write"
# (corner, temperature, resistor corner): fs -20 C with the low resistor has the narrowest
# coarse overlap
CROSS_CHECK_POINTS = (("tt", 27, "nominal"), ("ss", -20, "nominal"), ("fs", -20, "low"))
# (corner, temperature, resistor corner): fs -20 C has the least spare by sizing, ff 85 C the
# most current; the strips' tc is put back in every case
BOUNDARY_CASES = (("tt", 27, "nominal"), ("fs", -20, "nominal"), ("fs", -20, "low"),
                  ("fs", -20, "high"), ("ff", 85, "low"), ("ff", 85, "high"))
BOUNDARY_SEEDS = tuple(range(1, 17))
BOUNDARY_REACH = 0.02   # V either side of a coarse floor
LIMIT = 3e-3            # V, the coverage row
AGREEMENT = 1e-6        # V, search against sweep
AIM = 1e-4              # V, the search's aimed distance from the sweep
AIM_READS = 25          # codes a target, the search's aimed cost
MARGIN_LSBS = 2         # a window is searched when the target lies this close to it
FLOOR_MARGIN = 0.01     # V, more than two LSBs at every corner point


def fine_search(measure, target, coarse, medium, bits):
    """The fine code nearest the target at one coarse and medium level, by interpolation
    between the closest codes read so far on either side (a monotone string is assumed, as a
    successive approximation assumes it).

    Readings that the memo already holds for the level narrow the first bracket, so a target
    next to a searched one costs two or three operating points.
    """
    full = 2 ** bits - 1
    for end in (0, full):
        measure(Code(coarse, medium, end))
    known = {code.fine: reading.vref for code, reading in measure.known.items()
             if (code.coarse, code.medium) == (coarse, medium)}
    below = [fine for fine, value in known.items() if value <= target]
    above = [fine for fine, value in known.items() if value >= target]
    if not below or not above:
        return Code(coarse, medium, 0 if not below else full)
    low, high = max(below), min(fine for fine in above if fine >= max(below))
    while high - low > 1:
        share = (target - known[low]) / (known[high] - known[low]) if known[high] > known[low] else 0.5
        fine = min(high - 1, max(low + 1, round(low + share * (high - low))))
        known[fine] = measure(Code(coarse, medium, fine)).vref
        if known[fine] <= target:
            low = fine
        if known[fine] >= target:
            high = fine
    return min((Code(coarse, medium, low), Code(coarse, medium, high)),
               key=lambda code: (abs(measure(code).vref - target), code))


def sweep(measure, target, bits, diodes=3, levels=5):
    """Best code over every coarse and medium level within headroom, with a fine search at each.

    A level pair whose fine range lies more than two LSBs from the target is judged by its
    two end codes alone, since a fine search there can only end on one of them. A level pair
    whose floor lies that far above the target is judged by its floor alone, because its
    upper codes leave output A no headroom and the bench refuses them as unphysical.
    """
    measure = measure if isinstance(measure, Memo) else Memo(measure)
    full = 2 ** bits - 1
    best = None
    for (coarse, medium), low in floors(measure, diodes, levels).items():
        if low - FLOOR_MARGIN > target:
            candidates = [Code(coarse, medium, 0)]
        else:
            high = measure(Code(coarse, medium, full)).vref
            margin = MARGIN_LSBS * (high - low) / full
            if low - margin <= target <= high + margin:
                candidates = [fine_search(measure, target, coarse, medium, bits)]
            else:
                candidates = [Code(coarse, medium, 0), Code(coarse, medium, full)]
        for code in candidates:
            key = (abs(measure(code).vref - target), code)
            if best is None or key < best[0]:
                best = (key, code)
    return best[1]


def beaten(measure, target, error, bits, diodes=3, levels=5, allowance=AIM):
    """The code of a window that lies closer to the target than `error` less `allowance`, or
    None; each window in reach gets the sweep's fine search.

    The answer is the sweep's: a window whose whole range lies further off cannot hold such a
    code, and where `error` is within the allowance no code can beat it by more.
    """
    reach = abs(error) - allowance
    if reach <= 0:
        return None
    measure = measure if isinstance(measure, Memo) else Memo(measure)
    full = 2 ** bits - 1
    for (coarse, medium), low in floors(measure, diodes, levels).items():
        if low - reach >= target:
            continue
        if measure(Code(coarse, medium, full)).vref + reach <= target:
            continue
        code = fine_search(measure, target, coarse, medium, bits)
        if abs(measure(code).vref - target) < reach:
            return code
    return None


def search_against_sweep(corner, temperature, resistor, folder, kit="sky130A"):
    """{target: code that beats the search by more than AIM} at one corner point; empty where
    the search holds everywhere. Returns (misses, readings, {target: (code, vref)} of the
    search)."""
    block = Block.from_sizes(kit=kit)
    generator = block.generator
    sizes = generator.bits, generator.diodes, generator.medium_bits
    with Bench(ngspice.header(corner, temperature, kit, resistor=resistor), block.netlist(),
               Path(folder) / f"against_{corner}_{temperature}_{resistor}", *sizes,
               temperature=temperature) as bench:
        memo = Memo(bench)
        results, _ = search_all(memo, *sizes)
        misses = {}
        for target, (_, reading, _) in results.items():
            code = beaten(memo, target, reading.vref - target, *sizes)
            if code is not None:
                misses[target] = (reading.vref - target, code, memo(code).vref - target)
    picked = {target: (code, reading.vref) for target, (code, reading, _) in results.items()}
    return misses, len(memo.known), picked


def cross_check(corner, temperature, resistor, folder, kit="sky130A"):
    """Search against sweep for all 71 targets at one corner point."""
    block = Block.from_sizes(kit=kit)
    generator = block.generator
    rows = []
    with Bench(ngspice.header(corner, temperature, kit, resistor=resistor), block.netlist(),
               Path(folder) / f"cross_{corner}_{temperature}_{resistor}", generator.bits,
               generator.diodes, generator.medium_bits, temperature=temperature) as bench:
        memo = Memo(bench)
        results, _ = search_all(memo, generator.bits, generator.diodes, generator.medium_bits)
        count = len(memo.known)
        for target in TARGETS:
            code, reading, read = results[target]
            best = sweep(memo, target, generator.bits, generator.diodes, generator.medium_bits)
            rows.append({"target": target, "search": code, "search_error": reading.vref - target,
                         "reads": read, "sweep": best, "sweep_error": memo(best).vref - target})
    return {"corner": corner, "temperature": temperature, "resistor": resistor, "rows": rows,
            "simulations": count}


def three_bit(corner, temperature, folder, kit="sky130A"):
    """Every code of the 3-bit configuration; the best error of each target."""
    block = Block.from_sizes(bits=3, kit=kit)
    generator = block.generator
    readings = {}
    with Bench(ngspice.header(corner, temperature, kit), block.netlist(),
               Path(folder) / f"three_{corner}_{temperature}", 3, generator.diodes,
               generator.medium_bits, temperature=temperature, starved=True) as bench:
        for code in itertools.product(range(generator.diodes + 1),
                                      range(generator.medium_bits + 1), range(8)):
            readings[Code(*code)] = bench(Code(*code)).vref
    errors = [min(abs(value - target) for value in readings.values()) for target in TARGETS]
    return {"corner": corner, "temperature": temperature, "errors": errors,
            "reached": sum(error <= LIMIT for error in errors)}


def overlaps(measure, bits, diodes=3, levels=5):
    """Top of each coarse level (medium and fine at full scale) less the next level's floor,
    for every level whose next floor lies at or below the highest target: {level: V}."""
    full = 2 ** bits - 1
    result = {}
    for level in range(diodes):
        floor = measure(Code(level + 1, 0, 0)).vref
        if floor > TARGETS[-1]:
            break
        result[level] = measure(Code(level, levels, full)).vref - floor
    return result


def least_overlap(sample):
    """(overlap, level) of the narrowest crossing of one sample; the lower level on a tie."""
    if not sample["overlaps"]:
        raise SearchError(f"sample {sample['seed']} has no coarse crossing below the top target")
    level = min(sample["overlaps"], key=lambda key: (sample["overlaps"][key], key))
    return sample["overlaps"][level], level


def boundary(corner, temperature, resistor, seed, folder, kit="sky130A"):
    """One mismatch sample: the overlap at each coarse crossing, and the search for every
    target within reach of a coarse floor."""
    block = Block.from_sizes(kit=kit)
    generator = block.generator
    header = ngspice.header(corner, temperature, kit, mismatch=True, seed=seed, resistor=resistor)
    # the highest floor can lie above the headroom, where output A starves (I_BIAS 9.83 nA at
    # coarse 3 in a run of make studies on commit 3bc7b30)
    with Bench(header, block.netlist(),
               Path(folder) / f"boundary_{corner}_{temperature}_{resistor}_{seed}",
               generator.bits, generator.diodes, generator.medium_bits,
               temperature=temperature, starved=True) as bench:
        memo = Memo(bench)
        floors = [memo(Code(level, 0, 0)).vref for level in range(1, generator.diodes + 1)]
        crossing = overlaps(memo, generator.bits, generator.diodes, generator.medium_bits)
        targets = [t for t in TARGETS if any(abs(t - floor) <= BOUNDARY_REACH for floor in floors)]
        results, _ = search_all(memo, generator.bits, generator.diodes, generator.medium_bits,
                                targets)
        errors = {target: reading.vref - target for target, (_, reading, _) in results.items()}
    return {"corner": corner, "temperature": temperature, "resistor": resistor, "seed": seed,
            "floors": floors, "overlaps": crossing, "errors": errors}


def run(folder, kit="sky130A", jobs=8, chosen=("cross", "three", "boundary")):
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        checks = [pool.submit(cross_check, *point, folder, kit) for point in CROSS_CHECK_POINTS
                  if "cross" in chosen]
        studies = [pool.submit(three_bit, *point, folder, kit) for point in sizing.POINTS
                   if "three" in chosen]
        samples = [pool.submit(boundary, *case, seed, folder, kit)
                   for case in BOUNDARY_CASES for seed in BOUNDARY_SEEDS if "boundary" in chosen]
        return ([future.result() for future in checks], [future.result() for future in studies],
                [future.result() for future in samples])


def disagreements(check, allowance=AGREEMENT):
    """Targets where the search ends further from the target than the sweep, by more than
    `allowance`."""
    return [row for row in check["rows"]
            if abs(row["search_error"]) > abs(row["sweep_error"]) + allowance]


def boundary_misses(samples):
    """(sample, target, error) of every boundary target that the search leaves over 3 mV."""
    return [(sample, target, error) for sample in samples
            for target, error in sorted(sample["errors"].items()) if abs(error) > LIMIT]


def document(checks, studies, samples, commit="(not named)"):
    run_name = f"``{COMMAND}`` (``make studies``)"
    out = ["Calibration", "===========", "",
           "The calibration bench picks a code for every 10 mV target from 0.5 to 1.2 V at one "
           "corner point, in one ngspice process (camref/search.py). It reads the floor of every "
           "coarse and medium window within headroom, fits each window that reaches a target as "
           "a cubic in the fine code with one offset for each fine bit shared by every window, "
           "predicts each target's code in every window, and checks the windows in the order of "
           "their predicted error, one operating point each, reading a neighbour only where a "
           "check shows it closer. Checking stops at the first window that cannot beat the best "
           "reading by more than the fit's error less 0.1 mV. Once every target is checked, the "
           "targets run again with the fit's final error, and each reads its first skipped "
           "window once where its prediction lies within 0.1 mV of the best reading. signoff "
           "runs the bench at every corner point.",
           "",
           "The on-chip loop of the background-calibrated reference paper walks coarse, medium "
           "and fine in turn with its comparator. The bench can read any code, so it fits the "
           "generator instead, and the sweep below holds it to the best code of every window.",
           "",
           f"The figures below come from one run of {run_name} on the block's schematic at "
           f"commit {commit}. This "
           "document is generated, so edit the generator and run it again.", "",
           "Search against an exhaustive sweep", "-----------------------------------", "",
           "The sweep tries every coarse and medium level and runs a fine search at each. A level "
           "pair whose fine range lies more than two LSBs from the target is judged by its two "
           "end codes. Its fine search interpolates between the closest codes read on either "
           "side of the target, so it assumes a monotone string. The search agrees on a target "
           "when its error is no larger than the sweep's. The aim is a search within 0.1 mV of "
           "the sweep on every target. A target's codes are the readings that its checks took, "
           "so most targets cost none or one beyond the fit's.", ""]
    rows = []
    for check in checks:
        worst_search = max(abs(row["search_error"]) for row in check["rows"])
        worst_sweep = max(abs(row["sweep_error"]) for row in check["rows"])
        excess = max(abs(row["search_error"]) - abs(row["sweep_error"]) for row in check["rows"])
        rows.append([check["corner"], check["temperature"], len(check["rows"]),
                     len(check["rows"]) - len(disagreements(check)),
                     len(check["rows"]) - len(disagreements(check, AIM)), f"{excess * 1e3:.3f}",
                     f"{worst_search * 1e3:.3f}", f"{worst_sweep * 1e3:.3f}",
                     max(row["reads"] for row in check["rows"]),
                     sum(row["reads"] > AIM_READS for row in check["rows"])])
    out += table(["Corner", "T (C)", "Targets", "Agreeing", "Within 0.1 mV",
                  "Largest excess of the search (mV)", "Largest error, search (mV)",
                  "Largest error, sweep (mV)", "Most codes a search",
                  f"Searches over {AIM_READS} codes"], rows)
    worst = max(((check, row) for check in checks for row in disagreements(check)),
                key=lambda pair: abs(pair[1]["search_error"]) - abs(pair[1]["sweep_error"]),
                default=None)
    if worst:
        check, row = worst
        out.append(f"The largest excess is at {check['corner']} {check['temperature']} C for "
                   f"{row['target']:.2f} V, where the search ends "
                   f"{abs(row['search_error']) * 1e3:.3f} mV off ({row['search']}) and the sweep "
                   f"{abs(row['sweep_error']) * 1e3:.3f} mV ({row['sweep']}). Every target ends "
                   "within the 3 mV of the coverage row either way, but by the measure above the "
                   "search does not agree with the sweep on every target.")
    out += ["", "The 3-bit configuration", "-----------------------", "",
            "With a 3-bit fine string (the paper's width) and every other size unchanged, every "
            "one of the 192 codes was simulated at each corner point, and a target counts as "
            "reached when some code lies within 3 mV of it.", ""]
    rows = [[s["corner"], s["temperature"], f"{s['reached']} of {len(TARGETS)}",
             f"{max(s['errors']) * 1e3:.1f}"] for s in studies]
    out += table(["Corner", "T (C)", "Targets reached", "Largest error (mV)"], rows)
    least = min(studies, key=lambda s: (s["reached"], s["corner"], s["temperature"]))
    out += [f"The 3-bit configuration reaches at most {max(s['reached'] for s in studies)} and "
            f"at least {least['reached']} of the 71 targets ({least['corner']} "
            f"{least['temperature']} C), so the block keeps the wider string.", "",
            "Coverage at the coarse boundaries in mismatch", "---------------------------------"
            "------------", "",
            "The overlap between one coarse level's window and the next level's floor is sized "
            "for 3 sigma of mismatch (Sizing). Each sample below is one draw of the kit's "
            "mismatch models at the case's corner, with the resistor at the case's corner and the "
            f"strips' tc put back, seeds {BOUNDARY_SEEDS[0]} to {BOUNDARY_SEEDS[-1]}. The search "
            f"runs for every target within {BOUNDARY_REACH * 1e3:g} mV of a coarse floor. The "
            "overlap of a crossing is the top of one coarse level (medium and fine at full "
            "scale) less the floor of the next; a negative overlap is a gap.", ""]
    rows = []
    for case in BOUNDARY_CASES:
        group = [x for x in samples
                 if (x["corner"], x["temperature"], x["resistor"]) == case]
        if not group:
            continue
        errors = [abs(e) for x in group for e in x["errors"].values()]
        least = [least_overlap(x)[0] for x in group]
        rows.append([case[0], case[1], case[2], len(group), len(errors),
                     f"{max(errors) * 1e3:.3f}", len(boundary_misses(group)),
                     f"{min(least) * 1e3:.1f}", f"{statistics.mean(least) * 1e3:.1f}",
                     f"{statistics.stdev(least) * 1e3:.1f}" if len(least) > 1 else "-"])
    out += table(["Corner", "T (C)", "Resistor", "Samples", "Searches", "Largest error (mV)",
                  "Over 3 mV", "Least overlap (mV)", "Mean (mV)", "sd (mV)"], rows)
    for sample, target, error in boundary_misses(samples):
        out.append(f"Seed {sample['seed']} at {sample['corner']} {sample['temperature']} C, "
                   f"{sample['resistor']} resistor, leaves {target:.2f} V "
                   f"{abs(error) * 1e3:.3f} mV off.")
    out += ["", "The narrowest crossing of every sample, in mV, with its lower coarse level:", ""]
    cases = [case for case in BOUNDARY_CASES
             if any((x["corner"], x["temperature"], x["resistor"]) == case for x in samples)]
    by_key = {(x["corner"], x["temperature"], x["resistor"], x["seed"]): x for x in samples}
    rows = []
    for seed in BOUNDARY_SEEDS:
        row = [seed]
        for case in cases:
            sample = by_key.get((*case, seed))
            if sample is None:
                row.append("not run")
                continue
            value, level = least_overlap(sample)
            row.append(f"{value * 1e3:.1f} ({level})")
        rows.append(row)
    out += table(["Seed", *[f"{c} {t} C, {r}" for c, t, r in cases]], rows)
    return "\n".join(out) + "\n"


def _encode(value):
    if isinstance(value, Code):
        return {"coarse": value.coarse, "medium": value.medium, "fine": value.fine}
    raise TypeError(f"cannot write {value!r}")


def _decode(results):
    for check in results.get("cross", []):
        for row in check["rows"]:
            row["search"], row["sweep"] = Code(**row["search"]), Code(**row["sweep"])
    for sample in results.get("boundary", []):
        sample["errors"] = {float(target): error for target, error in sample["errors"].items()}
        sample["overlaps"] = {int(level): value for level, value in sample["overlaps"].items()}
    return results


# the sections that come from runs of their own, in the document's order
KEPT_SECTIONS = (extracted_generator.HEADING, margins.HEADING, wire_resistance.HEADING)


def keep_sections(text, old):
    """The new document `text` with the sections of KEPT_SECTIONS taken over from `old`."""
    for heading in KEPT_SECTIONS:
        kept = report.section_of(old, heading)
        if kept is not None:
            text = report.with_section(text, heading, kept)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--only", nargs="*", default=["cross", "three", "boundary"],
                        choices=["cross", "three", "boundary"])
    parser.add_argument("--write", action="store_true",
                        help="write doc/calibration.rst from the results of all three studies")
    parser.add_argument("--commit", default=None,
                        help="the commit that the studies ran on, named in the document")
    arguments = parser.parse_args(argv)
    if arguments.write and not arguments.commit:
        print("study failed: --write needs --commit, the commit that the studies ran on",
              file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        checks, studies, samples = run(out, arguments.kit, arguments.jobs, arguments.only)
    except (SearchError, KitError, ngspice.NgspiceError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    for name, results in (("cross", checks), ("three", studies), ("boundary", samples)):
        if name in arguments.only:
            (out / f"{name}.json").write_text(json.dumps(results, indent=1, default=_encode))
    for check in checks:
        print(f"cross-check {check['corner']} {check['temperature']} C: "
              f"{len(check['rows']) - len(disagreements(check))} of {len(check['rows'])} agree")
    for study in studies:
        print(f"3-bit {study['corner']} {study['temperature']} C: {study['reached']} of 71 reached")
    for sample, target, error in boundary_misses(samples):
        print(f"boundary seed {sample['seed']} {sample['corner']} {sample['temperature']} C: "
              f"{target:.2f} V {error * 1e3:+.3f} mV")
    if arguments.write:
        results = {}
        for name in ("cross", "three", "boundary"):
            path = out / f"{name}.json"
            if not path.is_file():
                print(f"study failed: no {path}; run that study first", file=sys.stderr)
                return 1
            results[name] = json.loads(path.read_text())
        results = _decode(results)
        text = document(results["cross"], results["three"], results["boundary"],
                        arguments.commit)
        DOCUMENT.write_text(keep_sections(text, DOCUMENT.read_text()))
        print(f"wrote {DOCUMENT}")
    return 1 if any(disagreements(check) for check in checks) or boundary_misses(samples) else 0


if __name__ == "__main__":
    sys.exit(main())
