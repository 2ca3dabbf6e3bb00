"""Sizing of the bias tree's self-cascode at the 15 corner points, with its mismatch."""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import bias_tree_bench as bench
from ..blocks.bias_tree import BiasTree
from .. import ngspice
from ..characterise import BenchError
from ..kit import KitError
from ..model_bins import check_size
from ..records import SIZES, Group, SizingError
from ..report import size_text, table, with_section

COMMAND = "python -m camref.sizing.bias_tree --out build/sizing/bias_tree --write"
DOCUMENT = Path(__file__).parents[2] / "doc" / "bias_tree.rst"
HEADING = "Sizing"

# candidates in order of preference: the bottom keeps W/L = 0.32 and grows in area only where
# the mismatch asks, the top widens until the bottom's drain clears LEAST_DRAIN
FINGERS = 4
BOTTOMS = (Group(1.6, 20, FINGERS), Group(2.0, 25, FINGERS), Group(2.4, 30, FINGERS))
TOPS = tuple(Group(width, 0.5, FINGERS) for width in (4, 6, 8, 10, 12))

INPUTS = (10e-9, 20e-9, 40e-9)
LEAST_DRAIN = 4.0
RATIO_LIMITS = (0.97, 1.03)
COMPLIANCE_LIMIT = 0.01
# the rows take sigma over mean from 40 samples, whose own spread is about 11%, against 2%
SIGMA_TARGET = 0.016
MISMATCH_COPIES = 100
MISMATCH_SEED = 23

# pair coefficient of nfet_01v8 in the kit's tt_mm section, fitted on 4 / 8 pairs for camref
# (the Sizing document, section Mismatch), for the hand estimate of the ratio's sigma
A_VT = 4.08e-3 * 1e-6


@dataclass
class Attempt:
    bottom: Group
    top: Group
    points: dict = field(default_factory=dict)
    sigma: list | None = None
    hand_sigma: float | None = None
    hand: dict | None = None
    verdict: str = ""

    def least_drain(self):
        return min(point["drain"] for point in self.points.values())

    def ratio_range(self):
        return (min(point["ratio"][0] for point in self.points.values()),
                max(point["ratio"][1] for point in self.points.values()))

    def worst_compliance(self):
        return max(point["compliance"] for point in self.points.values()
                   if point["compliance"] is not None)

    def holds(self):
        low, high = self.ratio_range()
        return (self.least_drain() >= LEAST_DRAIN and RATIO_LIMITS[0] <= low
                and high <= RATIO_LIMITS[1] and self.worst_compliance() <= COMPLIANCE_LIMIT)


def drain_probes():
    return ["v(xdut.mid_in)"] + [f"v(xdut.mid{k})" for k in range(bench.OUTPUTS)]


def corner_points(bottom, top, corner, folder, kit="sky130A"):
    """Figures at the three temperatures and three inputs of one corner, in one session.

    Each point gives the gate voltage, the least and greatest ratio at 0.6 V, the least drain
    voltage of a bottom device over v_th (input at 0.6 V, outputs at 0.3 V, the low end of the
    compliance) and, at 20 nA, the greatest compliance.
    """
    netlist = BiasTree(bottom, top, kit).netlist()
    text = bench.deck(ngspice.header(corner, 27, kit), netlist)
    where = Path(folder) / corner
    points = {}
    with ngspice.Session(text, where) as session:
        for temperature in ngspice.TEMPERATURES:
            session.command(f"option temp={temperature}")
            v_th = bench.thermal_voltage(temperature)
            for iin in INPUTS:
                gate, outputs, _ = bench.currents(session, iin, bench.HOLD)
                ratios = bench.ratios(outputs, iin)
                _, _, low = bench.currents(session, iin, bench.COMPLIANCE_RANGE[0], drain_probes())
                compliance = None
                if iin == bench.COMPLIANCE_INPUT:
                    volts, sweep = bench.sweep(session, where / f"compliance_{temperature}.txt")
                    compliance = max(bench.compliance(volts, sweep))
                points[(corner, temperature, iin)] = {
                    "gate": gate, "ratio": (min(ratios), max(ratios)),
                    "drain": min(low.values()) / v_th, "compliance": compliance}
    return points


def mismatch(bottom, top, folder, copies=MISMATCH_COPIES, seed=MISMATCH_SEED, kit="sky130A"):
    """sigma over mean of each output's ratio over `copies` samples at tt, 27 C and 20 nA."""
    netlist = BiasTree(bottom, top, kit).netlist()
    text = bench.mismatch_deck(ngspice.header("tt", 27, kit, mismatch=True, seed=seed), netlist,
                               copies)
    commands = "op\n" + "".join(ngspice.emit(f"o{copy}_{k}", f"i(va{copy}_{k})")
                                for copy in range(copies) for k in range(bench.OUTPUTS))
    with ngspice.Session(text, Path(folder) / "mismatch", seed=seed) as session:
        values = session.command(commands)
    samples = [[bench._one(values, f"o{copy}_{k}") / bench.INPUT for k in range(bench.OUTPUTS)]
               for copy in range(copies)]
    return bench.spread(samples)


def _device(branch, finger, parameter):
    return f"@m.xdut.xm{branch}_{finger}.msky130_fd_pr__nfet_01v8[{parameter}]"


def hand_check(bottom, top, folder, output=0, corner="tt", temperature=27, kit="sky130A"):
    """The output resistance of out[output] at 0.9 V and 20 nA from the devices' own gm, gmbs
    and gds (bench.cascode_resistance), against the slope of its sweep from 0.3 to 1.5 V."""
    netlist = bench.standin(bottom, top)
    text = bench.deck(ngspice.header(corner, temperature, kit), netlist)
    names = {"gm": ("t", "gm"), "gmbs": ("t", "gmbs"), "gds_top": ("t", "gds"),
             "gds_bottom": ("b", "gds")}
    fingers = {"t": top.fingers, "b": bottom.fingers}
    probes = [_device(f"{side}{output}", finger, parameter)
              for side, parameter in names.values() for finger in range(fingers[side])]
    where = Path(folder) / "hand"
    with ngspice.Session(text, where) as session:
        _, outputs, read = bench.currents(session, bench.COMPLIANCE_INPUT,
                                          bench.COMPLIANCE_MIDDLE, probes)
        volts, sweep = bench.sweep(session, where / "compliance.txt")
    small = {name: sum(read[_device(f"{side}{output}", finger, parameter)]
                       for finger in range(fingers[side]))
             for name, (side, parameter) in names.items()}
    hand = bench.cascode_resistance(**small)
    return {**small, "current": outputs[output], "hand": hand,
            "swept": bench.swept_resistance(volts, sweep[:, output]),
            "compliance": bench.compliance(volts, sweep)[output],
            "hand_compliance": (bench.COMPLIANCE_RANGE[1] - bench.COMPLIANCE_RANGE[0])
            / (hand * outputs[output])}


def hand_sigma(bottom, points):
    """A_VT sqrt(2 / W L) over the input's own slope n v_th, from 10 to 20 nA at tt 27 C."""
    slope = ((points[("tt", 27, 20e-9)]["gate"] - points[("tt", 27, 10e-9)]["gate"])
             / math.log(2))
    if slope <= 0:
        raise SizingError(f"the input's gate falls from 10 to 20 nA ({slope * 1e3:.2f} mV)")
    area = bottom.width * bottom.length * bottom.fingers * 1e-12
    return A_VT * math.sqrt(2 / area) / slope


def size(folder, jobs=2, kit="sky130A"):
    """The first candidate pair that holds every point and the sigma target, with every pair
    tried; raises where none does."""
    folder = Path(folder)
    attempts = []
    for bottom in BOTTOMS:
        for top in TOPS:
            for group in (bottom, top):
                check_size("nfet_01v8", group.width, group.length, kit)
            attempt = Attempt(bottom, top)
            attempts.append(attempt)
            where = folder / f"b{bottom.width:g}x{bottom.length:g}_t{top.width:g}"
            try:
                with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
                    parts = pool.map(lambda corner: corner_points(bottom, top, corner, where, kit),
                                     ngspice.CORNERS)
                    for part in parts:
                        attempt.points.update(part)
            except (BenchError, ngspice.NgspiceError) as error:
                raise SizingError(f"bottom {size_text(bottom)}, top {size_text(top)}: "
                                  f"{error}") from error
            if not attempt.holds():
                attempt.verdict = "misses a point"
                continue
            try:
                attempt.sigma = mismatch(bottom, top, where, kit=kit)
            except (BenchError, ngspice.NgspiceError) as error:
                raise SizingError(f"mismatch of bottom {size_text(bottom)}: {error}") from error
            attempt.hand_sigma = hand_sigma(bottom, attempt.points)
            if max(attempt.sigma) > SIGMA_TARGET:
                attempt.verdict = "sigma over the target"
                break
            attempt.verdict = "chosen"
            try:
                attempt.hand = hand_check(bottom, top, where, kit=kit)
            except (BenchError, ngspice.NgspiceError) as error:
                raise SizingError(f"hand check of the chosen pair: {error}") from error
            return attempt, attempts
    raise SizingError("no candidate holds every point and the sigma target: "
                      + "; ".join(f"{size_text(a.bottom)} under {size_text(a.top)} "
                                  f"{a.verdict}" for a in attempts))


# sizes file and document

def _group(group):
    return (f'{{ width = {group.width:g}, length = {group.length:g}, fingers = {group.fingers}, '
            f'kind = "{group.kind}" }}')


def sizes_table(chosen):
    return (f"[bias_tree]\n# written by `{COMMAND}`\n"
            f"bottom = {_group(chosen.bottom)}\ntop = {_group(chosen.top)}\n")


def with_table(text, table_text):
    """The sizes file's text with its [bias_tree] table replaced, or appended."""
    start = text.find("\n[bias_tree]\n")
    if start < 0:
        return text.rstrip("\n") + "\n\n" + table_text
    end = text.find("\n[", start + 1)
    rest = "" if end < 0 else "\n" + text[end + 1:]
    return text[:start + 1] + table_text + rest


def read_sizes(path=SIZES):
    """(bottom, top) of the sizes file's [bias_tree] table."""
    try:
        data = tomllib.loads(Path(path).read_text())
        entries = data["bias_tree"]
        return tuple(Group(float(entries[name]["width"]), float(entries[name]["length"]),
                           int(entries[name]["fingers"]), str(entries[name]["kind"]))
                     for name in ("bottom", "top"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError,
            KitError) as error:
        raise SizingError(f"no usable [bias_tree] table in {path}: {error}") from None


def summary(chosen, attempts):
    lines = []
    for attempt in attempts:
        low, high = attempt.ratio_range()
        line = (f"bottom {size_text(attempt.bottom)}, top {size_text(attempt.top)}: least "
                f"drain {attempt.least_drain():.2f} v_th, ratio {low:.4f} to {high:.4f}, "
                f"compliance {attempt.worst_compliance() * 100:.3f} %")
        if attempt.sigma is not None:
            line += (f", sigma {max(attempt.sigma) * 100:.2f} % "
                     f"(hand {attempt.hand_sigma * 100:.2f} %)")
        lines.append(f"{line}: {attempt.verdict}")
    for (corner, temperature, iin), point in sorted(chosen.points.items(),
                                                   key=lambda item: _order(item[0])):
        compliance = ("" if point["compliance"] is None
                      else f", compliance {point['compliance'] * 100:.3f} %")
        lines.append(f"{corner} {temperature:>3} C {iin * 1e9:>2.0f} nA: gate "
                     f"{point['gate']:.4f} V, drain {point['drain']:.2f} v_th, ratio "
                     f"{point['ratio'][0]:.5f} to {point['ratio'][1]:.5f}{compliance}")
    return lines


def _order(key):
    corner, temperature, iin = key
    return ngspice.CORNERS.index(corner), temperature, iin


def section(chosen, attempts, commit):
    """The document's Sizing section, generated."""
    low, high = chosen.ratio_range()
    out = [HEADING, "-" * len(HEADING), "",
           f"This section is generated by ``{COMMAND}`` (``make bias-tree-sizing``) on "
           f"{commit}, on the cell's own netlist (``camref.blocks.bias_tree``) at the candidate "
           "sizes. The step tries bottom and top devices in order and "
           f"keeps the first pair for which, at the five corners, -20, 27 and 85 C and inputs "
           "of 10, 20 and 40 nA, every bottom device's drain stands at least "
           f"{LEAST_DRAIN:g} v_th (kT/q at that temperature) above vss with the outputs at "
           f"0.3 V, every ratio at 0.6 V lies within {RATIO_LIMITS[0]:g} to "
           f"{RATIO_LIMITS[1]:g} and every compliance at 20 nA is at most "
           f"{COMPLIANCE_LIMIT * 100:g} %. Its mismatch then comes from {MISMATCH_COPIES} "
           f"copies of the tree in one deck of the kit's tt_mm section (seed {MISMATCH_SEED}, "
           f"27 C, 20 nA, outputs at 0.6 V), each copy its own sample, and must stay at or "
           f"below {SIGMA_TARGET * 100:g} %, which leaves room for the 40-sample figure of the "
           "mismatch rows under their 2 %.", ""]
    rows = []
    for attempt in attempts:
        a_low, a_high = attempt.ratio_range()
        rows.append([size_text(attempt.bottom), size_text(attempt.top),
                     f"{attempt.least_drain():.2f}", f"{a_low:.4f} to {a_high:.4f}",
                     f"{attempt.worst_compliance() * 100:.3f}",
                     "-" if attempt.sigma is None else f"{max(attempt.sigma) * 100:.2f}",
                     attempt.verdict])
    out += table(["Bottom (um)", "Top (um)", "Least drain (v_th)", "Ratio", "Compliance (%)",
                  "Sigma (%)", "Verdict"], rows)
    out += [f"The chosen pair goes into camref/sizes.toml [bias_tree] with bottom "
            f"{size_text(chosen.bottom)} ({chosen.bottom.area:g} um2 a device), top "
            f"{size_text(chosen.top)}. Over the 45 points its ratio runs from {low:.5f} to "
            f"{high:.5f}. Sigma over mean of the eight outputs runs from "
            f"{min(chosen.sigma) * 100:.2f} to {max(chosen.sigma) * 100:.2f} % in the "
            f"{MISMATCH_COPIES} samples. By hand, A_VT sqrt(2 / W L) over the input's own n v_th "
            f"(its gate's rise from 10 to 20 nA at tt 27 C over ln 2), with A_VT = "
            f"{A_VT * 1e9:.2f} mV um from camref's tt_mm pairs (the Sizing document, section "
            f"Mismatch), gives "
            f"{chosen.hand_sigma * 100:.2f} %.", ""]
    hand = chosen.hand
    out += [f"The compliance is checked by hand at tt, 27 C and 20 nA on out[0], held at 0.9 V. "
            f"Its top device shows gm = {hand['gm'] * 1e9:.1f} nS, gmbs = "
            f"{hand['gmbs'] * 1e9:.1f} nS and gds = {hand['gds_top'] * 1e9:.3f} nS, its bottom "
            f"device gds = {hand['gds_bottom'] * 1e9:.3f} nS, all four fingers summed. The "
            "gate is held by the input, so the top's source works against gate and body, and "
            "r_top + r_bottom + (gm + gmbs) r_top r_bottom gives "
            f"{hand['hand'] * 1e-9:.1f} GOhm, against {hand['swept'] * 1e-9:.1f} GOhm from the "
            "ends of the sweep from 0.3 to 1.5 V. That is a compliance of "
            f"{hand['hand_compliance'] * 100:.3f} % by hand and "
            f"{hand['compliance'] * 100:.3f} % simulated.", ""]
    rows = []
    for key in sorted(chosen.points, key=_order):
        corner, temperature, iin = key
        point = chosen.points[key]
        rows.append([corner, temperature, f"{iin * 1e9:g}", f"{point['gate']:.4f}",
                     f"{point['drain']:.2f}", f"{point['ratio'][0]:.5f}",
                     f"{point['ratio'][1]:.5f}",
                     "" if point["compliance"] is None else f"{point['compliance'] * 100:.3f}"])
    out += ["The chosen pair at every point (gate is the input node, drain the least over the "
            "nine bottom devices):", ""]
    out += table(["Corner", "T (C)", "iin (nA)", "Gate (V)", "Drain (v_th)", "Least ratio",
                  "Greatest ratio", "Compliance (%)"], rows)
    return "\n".join(out).rstrip("\n") + "\n"


def figures(chosen, attempts):
    return {"chosen": {"bottom": vars(chosen.bottom), "top": vars(chosen.top)},
            "attempts": [{"bottom": vars(a.bottom), "top": vars(a.top), "verdict": a.verdict,
                          "sigma": a.sigma, "hand_sigma": a.hand_sigma,
                          "points": [{"corner": c, "temperature": t, "iin": i, **p}
                                     for (c, t, i), p in sorted(a.points.items(),
                                                                key=lambda item: _order(item[0]))]}
                         for a in attempts]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m camref.sizing.bias_tree",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sizing/bias_tree", help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--commit", default="the working tree",
                        help="the run's commit, for the document")
    parser.add_argument("--write", action="store_true",
                        help="write camref/sizes.toml [bias_tree] and the document's section")
    arguments = parser.parse_args(argv)
    try:
        chosen, attempts = size(arguments.out, arguments.jobs)
    except (SizingError, KitError) as error:
        print(f"bias tree sizing failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(chosen, attempts)))
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").write_text(json.dumps(figures(chosen, attempts), indent=1) + "\n")
    if arguments.write:
        SIZES.write_text(with_table(SIZES.read_text(), sizes_table(chosen)))
        if not DOCUMENT.is_file():
            print(f"bias tree sizing failed: no document at {DOCUMENT}", file=sys.stderr)
            return 1
        DOCUMENT.write_text(with_section(DOCUMENT.read_text(), HEADING,
                                         section(chosen, attempts, arguments.commit)))
        print(f"wrote {SIZES} [bias_tree] and {DOCUMENT} ({HEADING})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
