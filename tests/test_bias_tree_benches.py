import re

import numpy as np
import pytest

from camref import bias_tree_bench as bench
from camref import bias_tree_report as report
from camref import ngspice
from camref.characterise import BenchError
from camref.records import Group, SizingError
from camref.sizing import bias_tree as sizing

BOTTOM = Group(1.6, 20, 4)
TOP = Group(8, 0.5, 4)
NETLIST = bench.standin(BOTTOM, TOP)


@pytest.fixture(scope="module")
def netlist_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "bias_tree.spice"
    path.write_text(NETLIST)
    return path


def run(arguments, capsys):
    status = bench.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed(out, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", out, re.M)]


# input currents as signoff's at gives them

@pytest.mark.parametrize("text, amps", [("10n", 10e-9), ("20nA", 20e-9), ("4e-8", 40e-9),
                                        (" 0.02u ", 20e-9)])
def test_input_currents_are_read(text, amps):
    assert bench.parse_current(text) == pytest.approx(amps)


@pytest.mark.parametrize("text", ["ten", "10x", "", "1e", "n"])
def test_garbled_input_current_is_refused(text):
    with pytest.raises(BenchError, match="cannot read the input current"):
        bench.parse_current(text)


@pytest.mark.parametrize("text", ["0", "-10n", "0n"])
def test_input_current_must_be_positive(text):
    with pytest.raises(BenchError, match="must be positive"):
        bench.parse_current(text)


# bad input to a bench: one line on stderr and no figure

@pytest.mark.parametrize("name", ["dc", "settle", "mc"])
def test_missing_netlist_fails_with_one_line(name, tmp_path, capsys):
    status, out, err = run([name, "--netlist", str(tmp_path / "none.spice"), "--corner", "tt",
                            "--iin", "20n", "--seed", "1"], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert err.startswith(f"{name} failed: no netlist")


def test_netlist_without_the_tree_fails(tmp_path, capsys):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    status, out, err = run(["dc", "--netlist", str(path), "--corner", "tt", "--iin", "20n"],
                           capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "has no .subckt bias_tree" in err


def test_netlist_with_other_ports_fails(tmp_path, capsys):
    path = tmp_path / "seven.spice"
    path.write_text(NETLIST.replace(" out[0]\n", "\n", 1))
    status, out, err = run(["dc", "--netlist", str(path), "--corner", "tt", "--iin", "20n"],
                           capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "not vdd vss iin out[7]" in err


def test_garbled_iin_or_seed_fails_with_one_line(netlist_file, capsys):
    status, out, err = run(["dc", "--netlist", str(netlist_file), "--corner", "tt",
                            "--iin", "twenty"], capsys)
    assert (status, out, err) == (1, "", "dc failed: cannot read the input current 'twenty'\n")
    status, out, err = run(["mc", "--netlist", str(netlist_file), "--corner", "tt",
                            "--iin", "20n", "--seed", "x"], capsys)
    assert (status, out, err) == (1, "", "mc failed: cannot read the seed 'x'\n")


def test_missing_header_fails(netlist_file, tmp_path, capsys):
    status, out, err = run(["dc", "--netlist", str(netlist_file), "--header",
                            str(tmp_path / "none.spice"), "--iin", "20n"], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "no header at" in err


def test_unknown_corner_fails(netlist_file, capsys):
    status, out, err = run(["dc", "--netlist", str(netlist_file), "--corner", "nokit",
                            "--iin", "20n"], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "unknown corner 'nokit'" in err


# the benches' own figures

def test_ratios_are_over_the_input():
    assert bench.ratios([10e-9] * 7 + [10.5e-9], 10e-9) == pytest.approx([1.0] * 7 + [1.05])


def test_ratios_refuse_a_missing_output_or_no_input():
    with pytest.raises(BenchError, match="7 output currents"):
        bench.ratios([1e-8] * 7, 1e-8)
    with pytest.raises(BenchError, match="must be positive"):
        bench.ratios([1e-8] * 8, 0.0)


def sweep_table(volts, slopes, base=20e-9):
    return np.array([[base * (1 + slope * (v - 0.9)) for slope in slopes] for v in volts])


def test_compliance_is_the_span_over_the_middle_current():
    volts = np.arange(0.3, 1.5001, 0.05)
    table = sweep_table(volts, [0.0, 0.01 / 1.2, -0.02 / 1.2])
    assert bench.compliance(volts, table) == pytest.approx([0.0, 0.01, 0.02])


def test_compliance_counts_a_bend_inside_the_range():
    volts = np.arange(0.3, 1.5001, 0.05)
    column = 20e-9 * (1 + 0.004 * np.sin((volts - 0.3) / 1.2 * np.pi))
    assert bench.compliance(volts, column[:, None]) == pytest.approx([0.004], rel=1e-2)


def test_compliance_needs_the_whole_range():
    volts = np.arange(0.3, 1.4501, 0.05)
    with pytest.raises(BenchError, match="covers 0.3 to 1.45 V"):
        bench.compliance(volts, sweep_table(volts, [0.0]))
    volts = np.arange(0.35, 1.5001, 0.05)
    with pytest.raises(BenchError, match="covers 0.35 to 1.5 V"):
        bench.compliance(volts, sweep_table(volts, [0.0]))


def test_compliance_refuses_a_dead_output_or_no_points():
    volts = np.arange(0.3, 1.5001, 0.05)
    with pytest.raises(BenchError, match="out.1. sinks"):
        bench.compliance(volts, np.column_stack([sweep_table(volts, [0.0])[:, 0],
                                                 np.zeros(len(volts))]))
    with pytest.raises(BenchError, match="no usable points"):
        bench.compliance(volts[:2], sweep_table(volts[:2], [0.0]))


def settling_wave(times, final, tau):
    return final * (1 - np.exp(-times / tau))


def test_slowest_output_is_picked_in_either_order():
    times = np.linspace(0, 2e-3, 2001)
    fast, slow = settling_wave(times, 20e-9, 20e-6), settling_wave(times, 20e-9, 60e-6)
    for order, index in (((fast, slow), 1), ((slow, fast), 0)):
        time, worst, settled = bench.slowest(times, np.column_stack(order), [20e-9, 20e-9])
        assert (worst, settled) == (index, True)
        assert time == pytest.approx(60e-6 * np.log(100), abs=2e-6)


def test_an_output_just_outside_the_band_at_the_end_never_settles():
    times = np.linspace(0, 2e-3, 201)
    inside = np.full(len(times), 20e-9 * 1.0099)
    outside = np.full(len(times), 20e-9 * 1.0101)
    assert bench.slowest(times, inside[:, None], [20e-9]) == (0.0, 0, True)
    time, _, settled = bench.slowest(times, np.column_stack([inside, outside]),
                                     [20e-9, 20e-9])
    assert (time, settled) == (2e-3, False)


def test_spread_is_sigma_over_mean_of_each_output():
    samples = np.array([[1.0, 0.98], [1.0, 1.02], [1.0, 1.0]])
    assert bench.spread(samples) == pytest.approx([0.0, 0.02])
    with pytest.raises(BenchError, match="two samples"):
        bench.spread(samples[:1])


def test_cascode_resistance_and_its_inputs():
    assert bench.cascode_resistance(1e-6, 0.0, 1e-9, 1e-9) == pytest.approx(2e9 + 1e12)
    with pytest.raises(BenchError, match="must be positive"):
        bench.cascode_resistance(1e-6, 0.0, 0.0, 1e-9)


# the sizing's acceptance of a candidate

def attempt(drain=4.5, ratio=(0.99, 1.01), compliance=0.005):
    tried = sizing.Attempt(BOTTOM, TOP)
    tried.points = {("tt", 27, 10e-9): {"gate": 0.45, "drain": 4.6, "ratio": (1.0, 1.0),
                                        "compliance": None},
                    ("ss", -20, 20e-9): {"gate": 0.5, "drain": drain, "ratio": ratio,
                                         "compliance": compliance}}
    return tried


@pytest.mark.parametrize("changed, holds", [
    ({}, True),
    ({"drain": 4.0}, True), ({"drain": 3.999}, False),
    ({"ratio": (0.97, 1.0)}, True), ({"ratio": (0.9699, 1.0)}, False),
    ({"ratio": (1.0, 1.03)}, True), ({"ratio": (1.0, 1.0301)}, False),
    ({"compliance": 0.01}, True), ({"compliance": 0.01001}, False),
])
def test_a_candidate_holds_up_to_each_limit(changed, holds):
    assert attempt(**changed).holds() is holds


def test_the_worst_point_is_found_in_either_order():
    tried = attempt(drain=4.2, ratio=(0.995, 1.002), compliance=0.006)
    assert (tried.least_drain(), tried.ratio_range(), tried.worst_compliance()) == (
        4.2, (0.995, 1.002), 0.006)
    points = list(tried.points.items())
    tried.points = dict(reversed(points))
    assert (tried.least_drain(), tried.ratio_range(), tried.worst_compliance()) == (
        4.2, (0.995, 1.002), 0.006)
    tried = attempt(drain=4.9, ratio=(1.0001, 1.0002), compliance=0.006)
    assert (tried.least_drain(), tried.ratio_range()) == (4.6, (1.0, 1.0002))


# the sizes file

SIZES_TEXT = "[medium]\nbits = 5\n"


def test_the_table_is_appended_then_replaced_in_place():
    first = sizing.sizes_table(sizing.Attempt(BOTTOM, TOP))
    once = sizing.with_table(SIZES_TEXT, first)
    assert once == SIZES_TEXT + "\n" + first
    second = sizing.sizes_table(sizing.Attempt(BOTTOM, Group(10, 0.5, 4)))
    after = "\n[later]\nvalue = 1\n"
    twice = sizing.with_table(once + after, second)
    assert twice == SIZES_TEXT + "\n" + second + after


def test_the_table_reads_back(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.with_table(SIZES_TEXT, sizing.sizes_table(
        sizing.Attempt(BOTTOM, TOP))))
    assert sizing.read_sizes(path) == (BOTTOM, TOP)


@pytest.mark.parametrize("text", [SIZES_TEXT, "[bias_tree]\nbottom = 3\n",
                                  "[bias_tree\n", "[bias_tree]\nbottom = { width = 1 }\n"])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="no usable .bias_tree. table") as refused:
        sizing.read_sizes(path)
    assert "\n" not in str(refused.value)


def test_committed_sizes_hold_a_bias_tree():
    bottom, top = sizing.read_sizes()
    assert bottom.kind == top.kind == "nfet"
    assert bottom.width * bottom.length == pytest.approx(32, rel=0.3)


# the crossing case's judgement

def dc_lines(ratios, compliances):
    return "".join(f"ratio = {r}\n" for r in ratios) + "".join(
        f"compliance = {c}\n" for c in compliances)


@pytest.mark.parametrize("ratio, ratio_ok", [(0.97, True), (0.9699, False), (1.03, True),
                                             (1.0301, False)])
def test_the_crossing_judges_each_ratio_at_its_limit(ratio, ratio_ok):
    for ratios in ([1.0] * 7 + [ratio], [ratio] + [1.0] * 7):
        low, high, _, holds, _ = report.judge(report.figures(dc_lines(ratios, [0.001] * 8)))
        assert holds is ratio_ok
        assert (low, high) == (min(ratios), max(ratios))


@pytest.mark.parametrize("worst, holds", [(0.01, True), (0.01001, False)])
def test_the_crossing_judges_the_worst_compliance(worst, holds):
    for compliances in ([0.001] * 7 + [worst], [worst] + [0.001] * 7):
        _, _, found, _, compliance_ok = report.judge(report.figures(
            dc_lines([1.0] * 8, compliances)))
        assert (found, compliance_ok) == (worst, holds)


def test_the_crossing_refuses_a_short_or_garbled_bench():
    with pytest.raises(BenchError, match="printed 7 ratios"):
        report.judge(report.figures(dc_lines([1.0] * 7, [0.001] * 8)))
    with pytest.raises(BenchError, match="cannot read the figure line"):
        report.figures("ratio = one\n")


def test_the_results_table_needs_signoff_columns(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(BenchError, match="no results table"):
        report.read_results(tmp_path / "none")
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(BenchError, match="lacks the columns Status, Unit, Where, Worst"):
        report.read_results(tmp_path)


# simulations on the stand-in at tt and 27 C

def test_dc_bench_prints_eight_ratios_and_compliances(netlist_file, tmp_path, capsys):
    status, out, err = run(["dc", "--netlist", str(netlist_file), "--corner", "tt",
                            "--temperature", "27", "--iin", "10n", "--folder", str(tmp_path)],
                           capsys)
    assert (status, err) == (0, "")
    ratios, compliances = printed(out, "ratio"), printed(out, "compliance")
    assert len(ratios) == len(compliances) == 8
    assert ratios == pytest.approx([1.0] * 8, abs=2e-3)
    assert all(0 < figure < 0.01 for figure in compliances)


def test_the_output_resistance_matches_the_small_signal_figures(tmp_path):
    hand = sizing.hand_check(BOTTOM, TOP, tmp_path)
    # the slope through the ends of the sweep against the operating point at 0.9 V, where the
    # top device's drain resistance is a little higher than over the whole sweep
    assert hand["hand"] / hand["swept"] == pytest.approx(1.0, abs=0.3)
    assert hand["hand_compliance"] / hand["compliance"] == pytest.approx(1.0, abs=0.3)
    # in weak inversion gm + gmbs of the top device is I / v_th
    assert (hand["gm"] + hand["gmbs"]) * bench.thermal_voltage(27) / hand["current"] == (
        pytest.approx(1.0, abs=0.25))


def fault(netlist, branch, change):
    """The stand-in with every line of one device's fingers changed by `change`."""
    lines = []
    for line in netlist.splitlines():
        lines.append(change(line) if line.startswith(f"X{branch}_") else line)
    return "\n".join(line for line in lines if line is not None) + "\n"


@pytest.mark.slow
def test_the_cell_faults_fail_their_rows_on_the_stand_in(tmp_path, capsys):
    # out[3]'s top device shorted, so that its bottom drain is the output, and one of out[5]'s
    # four bottom fingers dropped
    bypassed = fault(fault(NETLIST, "MT3", lambda line: line.replace("mid3", "out[3]")), "MB3",
                     lambda line: line.replace("mid3", "out[3]"))
    short = fault(NETLIST, "MB5", lambda line: None if line.startswith("XMB5_3 ") else line)
    figures = {}
    for name, text in (("bypassed", bypassed), ("short", short)):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        status, out, err = run(["dc", "--netlist", str(path), "--corner", "tt", "--iin", "20n",
                                "--folder", str(tmp_path / name)], capsys)
        assert (status, err) == (0, "")
        figures[name] = printed(out, "ratio"), printed(out, "compliance")
    ratios, compliances = figures["bypassed"]
    assert compliances[3] > 0.01 and max(compliances[:3] + compliances[4:]) < 0.01
    assert 1.0 < ratios[3] < 1.2
    ratios, compliances = figures["short"]
    assert ratios[5] < 0.97 and min(ratios[:5] + ratios[6:]) > 0.97


@pytest.mark.slow
def test_settle_bench_prints_the_run_length_where_it_never_settles(netlist_file, tmp_path,
                                                                   capsys, monkeypatch):
    monkeypatch.setattr(bench, "RUN", 50e-6)
    status, out, err = run(["settle", "--netlist", str(netlist_file), "--corner", "tt",
                            "--iin", "20n", "--folder", str(tmp_path)], capsys)
    assert (status, err) == (0, "")
    assert printed(out, "settle_ms") == pytest.approx([0.05], rel=1e-3)
    assert "never settled" in out


def test_mc_bench_draws_its_own_sample(netlist_file, tmp_path, capsys):
    samples = []
    for seed in ("3", "3", "4"):
        status, out, err = run(["mc", "--netlist", str(netlist_file), "--corner", "tt",
                                "--iin", "20n", "--seed", seed,
                                "--folder", str(tmp_path / seed)], capsys)
        assert (status, err) == (0, "")
        samples.append([printed(out, f"ratio_out{k}")[0] for k in range(8)])
    assert samples[0] == samples[1]
    assert samples[0] != samples[2]
    assert max(abs(r - 1) for r in samples[0] + samples[2]) < 0.08
    assert len(set(samples[0])) == 8


def test_the_gate_outside_the_rails_fails(tmp_path):
    broken = NETLIST.replace("XMBA0 mid_in iin vss vss", "XMBA0 mid_in vss vss vss")
    for finger in range(1, 4):
        broken = broken.replace(f"XMBA{finger} mid_in iin vss vss", f"XMBA{finger} mid_in vss vss vss")
    broken = re.sub(r"^XMTA(\d) iin iin mid_in", r"XMTA\1 iin vss mid_in", broken, flags=re.M)
    with pytest.raises(BenchError, match="outside 0 to 1.8 V, so the tree does not sink it"):
        bench.dc(ngspice.header("tt", 27), broken, tmp_path, 20e-9)
