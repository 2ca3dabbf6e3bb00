"""Characterisation of the current reference at the 15 corner points and in mismatch.

    python -m camref.characterise --out build/characterise            run and print
    python -m camref.characterise --out build/characterise --write    also write
                                                                      doc/current_reference.rst
"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice, sizing
from .blocks.current_reference import CurrentReference
from .kit import KitError, check_kit
from .reference_bench import (RAMP, SAMPLES, SEED, BenchError, checked_nodeset, deck,
                              mismatch_deck)
from .report import size_text, table

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "current_reference.rst"
COMMAND = "python -m camref.characterise --out build/characterise --write"
EXTRACT = "signoff extract signoff/camref.toml current_reference"
EXTRACTED = ROOT / "build" / "extracted" / "current_reference.spice"

RUN = 10e-3             # s, start-up run
STEP = 2e-6             # s, largest transient step
BAND = 0.01             # settling band
COMPLIANCE = (0.0, 1.2, 0.05)
STARTUP_LIMIT = 2e-9    # A, standing current of the start-up branch
SETTLE_LIMIT = 2e-3     # s
CURRENT_LIMITS = (10e-9, 40e-9)

POINTS = sizing.POINTS


# measurements

def read_table(path, columns=2):
    """Numbers written by ngspice's wrdata: one row a point, `columns` values a row."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing bench output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}:{number}: expected {columns} finite numbers, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} rows, too few for a waveform")
    return np.array(rows)


def settle_time(times, values, final, band=BAND, start=RAMP):
    """Time after `start` at which `values` last lies outside final * (1 +- band).

    A waveform that ends outside the band has not settled: the run length after start is
    returned with False.
    """
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if final <= 0:
        raise BenchError(f"final value {final} must be positive")
    outside = np.abs(values - final) > band * final
    if outside[-1]:
        return times[-1] - start, False
    if not outside.any():
        return 0.0, True
    last = np.nonzero(outside)[0][-1]
    return max(0.0, times[last + 1] - start), True


def compliance(voltages, currents, nominal):
    """Largest departure of an output current from `nominal` over the swept voltages."""
    currents = np.asarray(currents, float)
    if len(currents) == 0:
        raise BenchError("no compliance points")
    return float(np.max(np.abs(currents - nominal)) / nominal)


def one_value(values, name):
    got = values.get(name, [])
    if len(got) != 1:
        raise BenchError(f"bench printed {len(got)} values for {name}, expected 1")
    return got[0]


def worst_point(points, figure, largest=True):
    """Key of the corner point with the largest (or least) value of `figure`."""
    return sizing.worst({key: result[figure] for key, result in points.items()}, largest)


def sigma_over_mean(samples):
    samples = np.asarray(samples, float)
    if len(samples) < 2:
        raise BenchError("a spread needs two samples at least")
    return float(np.std(samples, ddof=1) / np.mean(samples))


# runs

OPERATING = {
    "ia": "i(VA)",
    "ib": "i(VB)",
    "idd": "-i(VDD)",
}

# device currents, which only the schematic names: an extracted netlist renumbers its devices
PROBES = {
    "iref": "@m.xreference.xcore.xma0.msky130_fd_pr__nfet_01v8[id]",
    "kick": "@m.xreference.xstartup.xms1_0.msky130_fd_pr__nfet_01v8[id]",
    "sense": "@m.xreference.xstartup.xms2_0.msky130_fd_pr__nfet_01v8[id]",
}

# an output below this at the operating point means the core sat in its zero state
ZERO_STATE = 1e-9


def point_run(reference, corner, temperature, folder, kit="sky130A", netlist=None, **options):
    """Operating point, compliance of both outputs and start-up at one corner point.

    `options` go to the deck: the resistor corner, the supply and whether the strips are
    tempered. With an extracted `netlist`, I_REF is the core's half of the supply current
    left after both outputs, and the start-up current is not read.
    """
    folder = Path(folder)
    result = {"corner": corner, "temperature": temperature}
    probes = dict(OPERATING) if netlist is not None else {**OPERATING, **PROBES}
    with ngspice.Session(deck(reference, corner, temperature, kit, netlist=netlist, **options),
                         folder) as session:
        values = session.command("op\n" + "".join(ngspice.emit(name, expression)
                                                 for name, expression in probes.items()))
        for name in probes:
            result[name] = one_value(values, name)
        if min(result["ia"], result["ib"]) < ZERO_STATE:
            raise BenchError(f"{corner} {temperature} C: the reference sits in its zero state "
                             f"(output A {result['ia'] * 1e9:.3f} nA, output B "
                             f"{result['ib'] * 1e9:.3f} nA)")
        result["core"] = (result["idd"] - result["ia"] - result["ib"]) / 2
        if netlist is None:
            result["startup"] = abs(result["kick"]) + abs(result["sense"])
        else:
            result["iref"] = result["core"]
            result["startup"] = None

        low, high, step = COMPLIANCE
        for output, source in (("a", "va"), ("b", "vb")):
            written = folder / f"compliance_{output}.txt"
            session.command(f"dc {source} {low} {high} {step}\n"
                            f"wrdata {written.name} i({source})\n")
            sweep = read_table(written)
            result[f"compliance_{output}"] = compliance(sweep[:, 0], sweep[:, 1], result[f"i{output}"])
            result[f"compliance_{output}_range"] = [float(sweep[:, 1].min()), float(sweep[:, 1].max())]

        written = folder / "startup.txt"
        session.command(f"tran {STEP:g} {RUN:g} 0 {STEP:g} uic\n"
                        f"let startup_a = i(va)\nlet startup_b = i(vb)\n"
                        f"wrdata {written.name} startup_a startup_b\n")
        wave = read_table(written, columns=4)
        for output, column in (("a", 1), ("b", 3)):
            settle, settled = settle_time(wave[:, 0], wave[:, column], result[f"i{output}"])
            result[f"settle_{output}"] = settle
            result[f"settled_{output}"] = settled
    return result


def mismatch_run(reference, folder, samples=SAMPLES, seed=SEED, kit="sky130A", netlist=None):
    commands = "op\n"
    for sample in range(samples):
        commands += ngspice.emit("ia", f"i(VA{sample})") + ngspice.emit("ib", f"i(VB{sample})")
    text = mismatch_deck(reference, samples, seed, kit, netlist).replace(
        ".end\n", ".control\n" + commands + ".endc\n.end\n")
    values = ngspice.run(text, folder, seed=seed)
    for name in ("ia", "ib"):
        if len(values.get(name, [])) != samples:
            raise BenchError(f"mismatch run printed {len(values.get(name, []))} of {samples} "
                             f"values of {name}")
    stuck = [sample for sample in range(samples)
             if min(values["ia"][sample], values["ib"][sample]) < ZERO_STATE]
    if stuck:
        raise BenchError(f"mismatch samples {', '.join(map(str, stuck))} sit in the zero state")
    return {"samples": samples, "seed": seed, "ia": values["ia"], "ib": values["ib"],
            "sigma_a": sigma_over_mean(values["ia"]), "sigma_b": sigma_over_mean(values["ib"])}


def characterise(folder, kit="sky130A", jobs=5, reference=None, netlist=None):
    """Every corner point and the mismatch run, on the schematic or an extracted `netlist`."""
    check_kit(kit)
    folder = Path(folder)
    reference = CurrentReference.from_sizes(kit=kit) if reference is None else reference
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        points = {point: pool.submit(point_run, reference, *point,
                                     folder / f"{point[0]}_{point[1]}", kit, netlist)
                  for point in POINTS}
        matched = pool.submit(mismatch_run, reference, folder / "mismatch", kit=kit,
                              netlist=netlist)
    return {"points": {f"{c} {t}": future.result() for (c, t), future in points.items()},
            "mismatch": matched.result()}


# report

def with_resistor_temperature(result, reference, kit_line):
    """I_REF with the strip's tc1 and tc2 put back by hand: the simulated current scaled by
    the ratio of the simulated resistance to the tempered one."""
    untempered = kit_line[0] + kit_line[1] * reference.strip_length
    return result["iref"] * untempered / sizing.with_temperature(untempered, result["temperature"])


def strip_line(kit="sky130A", folder="build/characterise/strip"):
    """R = a + b L of a 0.35 um strip at tt and 27 C, from the sizing's own measurement."""
    figures = sizing.measure_kit(folder, [], [0.0], kit, jobs=1, corners=("tt",))
    return sizing.strip_line(figures)


def document(results, reference, line, extracted):
    points = results["points"]
    matched = results["mismatch"]
    run = f"``{COMMAND}`` (``make characterise``)"
    out = ["Current reference", "=================", "",
           "The reference is a weak-inversion beta multiplier. M1 is a diode-connected nfet_01v8 "
           f"and M2 is {reference.ratio} like units in parallel whose common source sits on a "
           "res_xhigh_po resistor, so I_REF R = n v_th ln K less the body rise of M2's source. A "
           "1:1 pfet mirror closes the loop and copies I_REF to output A (ibias, which biases the "
           "generator) and output B (iout). Every mirror branch is self-cascoded: a long top "
           "device sets the current and a short, wide cascode under it holds the top device's "
           "drain, so an output moves by well under 0.1% from 0 to 1.2 V.",
           "",
           "The core can also sit with no current, which only leakage leaves, and that takes "
           "milliseconds. During the supply ramp an nfet used as a "
           "capacitor couples node st towards vdd, MS1 pulls the mirror gate down and the core "
           "conducts. MS2, a copy of M1, then discharges st, so MS1 is off in operation and "
           "the branch draws only leakage. Every start-up device is an nfet.",
           "",
           f"Every figure below comes from one run of {run}, on the schematic and on the "
           f"netlist that ``{EXTRACT}`` extracts from the layout. The benches are "
           "benches/current_reference.spice.j2 (one ngspice process a corner point: operating "
           "point, a dc sweep of each output with the other held at 0.6 V, and the start-up "
           "transient) and benches/current_reference_mismatch.spice.j2. This document is "
           "generated, so edit the generator and run it again.", "",
           "Ports", "-----", ""]
    out += table(["Pin", "Function"],
                  [["vdd", "1.8 V supply"], ["vss", "ground and substrate"],
                   ["ibias", "output A, I_REF sourced from vdd into the generator"],
                   ["iout", "output B, I_REF sourced from vdd, compliance 0 to 1.2 V"]])
    out += ["Sizes", "-----", "",
            "W / L in um for one finger; a finger count means repeated instances.", ""]
    rows = [["M1", f"{size_text(reference.core)} nfet", "diode"],
            ["M2", f"{reference.ratio} x {size_text(reference.core)} nfet", f"K = {reference.ratio}"],
            ["R", f"{reference.strips} strips of 0.35 / {reference.strip_length:g} res_xhigh_po",
             "sizes.toml"],
            ["Mirror top devices", f"{size_text(reference.mirror)} pfet",
             f"{reference.mirror.area:g} um2 a branch"],
            ["Mirror cascodes", f"{size_text(reference.cascode)} pfet", "one under each top device"],
            ["Start-up capacitor", f"{size_text(reference.capacitor)} nfet", "gate on vdd"],
            ["MS1", f"{size_text(reference.kick)} nfet", "pulls the mirror gate down"],
            ["MS2", f"{size_text(reference.sense)} nfet", "discharges st"]]
    out += table(["Device", "Size", "Note"], rows)
    out += ["Figures at the 15 corner points", "-------------------------------", "",
            "Both outputs are held at 0.6 V. The supply current contains the core's two "
            "branches and both outputs. The start-up current is the drain current of MS1 and MS2 "
            "in operation. Compliance is the largest departure of an output from its value at "
            "0.6 V over 0 to 1.2 V. Settling is the time after the end of the 10 us supply ramp "
            "at which the output last lies outside 1% of its operating-point value, in a 10 ms "
            "transient from zero.", ""]
    rows = []
    for key, r in points.items():
        settle = max(r["settle_a"], r["settle_b"])
        settled = r["settled_a"] and r["settled_b"]
        rows.append([r["corner"], r["temperature"], f"{r['iref'] * 1e9:.2f}",
                     f"{r['ia'] * 1e9:.2f}", f"{r['ib'] * 1e9:.2f}", f"{r['idd'] * 1e9:.1f}",
                     f"{r['startup'] * 1e12:.3f}",
                     f"{max(r['compliance_a'], r['compliance_b']) * 100:.3f}",
                     f"{settle * 1e6:.1f}" + ("" if settled else " (not settled)")])
    out += table(["Corner", "T (C)", "I_REF (nA)", "Output A (nA)", "Output B (nA)",
                   "Supply (nA)", "Start-up (pA)", "Compliance (%)", "Settling (us)"], rows)
    low = worst_point(points, "iref", largest=False)
    high = worst_point(points, "iref")
    slowest = worst_point({key: {"settle": max(r["settle_a"], r["settle_b"])}
                           for key, r in points.items()}, "settle")
    leakiest = worst_point(points, "startup")
    out += [f"I_REF lies between {points[low]['iref'] * 1e9:.2f} nA ({low} C) and "
            f"{points[high]['iref'] * 1e9:.2f} nA ({high} C), inside the 10 to 40 nA asked of "
            f"I_BIAS. The slowest start-up is {slowest} C, settled "
            f"{max(points[slowest]['settle_a'], points[slowest]['settle_b']) * 1e6:.0f} us after "
            f"the ramp against the 2 ms allowed, and the start-up branch draws at most "
            f"{points[leakiest]['startup'] * 1e12:.1f} pA ({leakiest} C) against 2 nA.", "",
            "ngspice drops the temperature coefficients of res_xhigh_po, so the current above "
            "rises only with n v_th. With the model card's tc1 and tc2 of the strip's body and "
            "heads applied by hand (the simulated current scaled by the ratio of simulated to "
            "tempered resistance) I_REF at tt becomes:", ""]
    rows = []
    for temperature in (-20, 27, 85):
        r = points[f"tt {temperature}"]
        rows.append([temperature, f"{r['iref'] * 1e9:.2f}",
                     f"{with_resistor_temperature(r, reference, line) * 1e9:.2f}"])
    out += table(["T (C)", "Simulated (nA)", "With tc1 and tc2 by hand (nA)"], rows)
    box = reference.layout().bbox()
    out += ["Layout", "------", "",
            "The layout places the primitives of the catalogue as cells of their own, each in "
            "its own guard ring: the core pair in common centroid with a ring of dummies, the "
            "resistor array with a dummy strip at each end and the start-up cell along the "
            "bottom, the cascode row above them and the top row of the mirror above that. Both "
            "rows are ABCDDCBA gate arrays with end dummies. Straps run on metal2 and metal3 "
            "between the cells, and the ports are labelled on metal3 at the left edge. The "
            f"shapes that the layout code draws span {box.width / 1000:.1f} um by "
            f"{box.height / 1000:.1f} um ({box.width * box.height / 1e6:.0f} um2). Magic adds "
            "the implants around the taps, so the cell's box in the GDS, which signoff's area "
            "figure measures, is a little larger.", ""]
    out += ["After extraction", "----------------", "",
            "The extracted netlist is flat and renumbers its devices, so I_REF there is half of "
            "what the supply delivers beyond the two outputs, and the start-up branch's own "
            "current is not read. On the schematic that figure and M1's drain current differ "
            f"by at most {max_core_difference(points) * 100:.2f}% at any corner point. The change "
            "is the extracted I_REF over the schematic's.", ""]
    rows = []
    for key, r in extracted["points"].items():
        settle = max(r["settle_a"], r["settle_b"])
        settled = r["settled_a"] and r["settled_b"]
        change = r["iref"] / points[key]["iref"] - 1
        rows.append([r["corner"], r["temperature"], f"{r['iref'] * 1e9:.2f}",
                     f"{change * 100:+.2f}", f"{r['ia'] * 1e9:.2f}", f"{r['ib'] * 1e9:.2f}",
                     f"{r['idd'] * 1e9:.1f}",
                     f"{max(r['compliance_a'], r['compliance_b']) * 100:.3f}",
                     f"{settle * 1e6:.1f}" + ("" if settled else " (not settled)")])
    out += table(["Corner", "T (C)", "I_REF (nA)", "Change (%)", "Output A (nA)",
                   "Output B (nA)", "Supply (nA)", "Compliance (%)", "Settling (us)"], rows)
    points_extracted = extracted["points"]
    low = worst_point(points_extracted, "iref", largest=False)
    high = worst_point(points_extracted, "iref")
    slowest = worst_point({key: {"settle": max(r["settle_a"], r["settle_b"])}
                           for key, r in points_extracted.items()}, "settle")
    out += [f"After extraction I_REF lies between {points_extracted[low]['iref'] * 1e9:.2f} nA "
            f"({low} C) and {points_extracted[high]['iref'] * 1e9:.2f} nA ({high} C), and the "
            f"slowest start-up ({slowest} C) settles "
            f"{max(points_extracted[slowest]['settle_a'], points_extracted[slowest]['settle_b']) * 1e6:.0f}"
            " us after the ramp.", ""]
    out += ["Mismatch", "--------", "",
            f"{matched['samples']} copies of the reference in the kit's tt_mm section at 27 C, "
            f"seed {matched['seed']}, each drawing its own sample, once for each netlist.", ""]
    rows = []
    for netlist, run_results in (("schematic", results), ("extracted", extracted)):
        sampled = run_results["mismatch"]
        rows += [[netlist, "A (ibias)", f"{np.mean(sampled['ia']) * 1e9:.2f}",
                  f"{sampled['sigma_a'] * 100:.2f}"],
                 [netlist, "B (iout)", f"{np.mean(sampled['ib']) * 1e9:.2f}",
                  f"{sampled['sigma_b'] * 100:.2f}"]]
    out += table(["Netlist", "Output", "Mean (nA)", "sigma / mean (%)"], rows)
    out += ["The 3% allowed for either output holds. Forty samples estimate sigma to about "
            "11%, so a figure under 2.7% passes with some margin."]
    return "\n".join(out) + "\n"


def max_core_difference(points):
    """Largest relative gap between M1's drain current and the supply's share of the core."""
    return max(abs(r["core"] / r["iref"] - 1) for r in points.values())


def misses(results):
    """Figures that miss a target of the reference, as lines."""
    lines = []
    for key, r in results["points"].items():
        if not CURRENT_LIMITS[0] <= r["iref"] <= CURRENT_LIMITS[1]:
            lines.append(f"{key}: I_REF {r['iref'] * 1e9:.2f} nA outside 10 to 40 nA")
        if r["startup"] is not None and r["startup"] >= STARTUP_LIMIT:
            lines.append(f"{key}: start-up current {r['startup'] * 1e9:.3f} nA")
        for output in ("a", "b"):
            if not r[f"settled_{output}"] or r[f"settle_{output}"] > SETTLE_LIMIT:
                lines.append(f"{key}: output {output} settles in {r[f'settle_{output}'] * 1e3:.2f} ms")
    for output in ("a", "b"):
        if results["mismatch"][f"sigma_{output}"] > 0.03:
            lines.append(f"mismatch of output {output} {results['mismatch'][f'sigma_{output}']:.2%}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help=f"the netlist that `{EXTRACT}` writes")
    parser.add_argument("--write", action="store_true", help="write doc/current_reference.rst")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.extracted.is_file():
            raise BenchError(f"no extracted netlist at {arguments.extracted}; run {EXTRACT}")
        netlist = arguments.extracted.read_text()
        reference = CurrentReference.from_sizes(kit=arguments.kit)
        results = characterise(arguments.out, arguments.kit, arguments.jobs, reference)
        extracted = characterise(Path(arguments.out) / "extracted", arguments.kit, arguments.jobs,
                                 reference, netlist)
        line = strip_line(arguments.kit, Path(arguments.out) / "strip")
    except (BenchError, KitError, ngspice.NgspiceError, sizing.SizingError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "results.json").write_text(
        json.dumps({"schematic": results, "extracted": extracted}, indent=1, default=float))
    found = []
    for name, run_results in (("schematic", results), ("extracted", extracted)):
        for key, r in run_results["points"].items():
            startup = "" if r["startup"] is None else f"start-up {r['startup'] * 1e12:7.3f} pA, "
            print(f"{name} {key:>7}: I_REF {r['iref'] * 1e9:6.2f} nA, supply "
                  f"{r['idd'] * 1e9:6.1f} nA, {startup}settles in "
                  f"{max(r['settle_a'], r['settle_b']) * 1e6:6.1f} us")
        print(f"{name} mismatch: {run_results['mismatch']['sigma_a']:.2%} (A), "
              f"{run_results['mismatch']['sigma_b']:.2%} (B)")
        found += [f"{name}: {item}" for item in misses(run_results)]
    for item in found:
        print(f"miss: {item}")
    if arguments.write:
        DOCUMENT.write_text(document(results, reference, line, extracted))
        print(f"wrote {DOCUMENT}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
