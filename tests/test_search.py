import collections
import io
import itertools
import re

import pytest

from camref import ngspice, search
from camref.search import Code, Reading


class Model:
    """A generator without ngspice: V = floor + coarse steps + medium levels + fine string.

    The medium step is a whole number of LSBs, so every medium level offers the same grid and
    a sweep of all codes finds the best that the search can reach.
    """

    def __init__(self, bits=8, lsb=2e-3, coarse_step=0.45, medium_step=10e-3, floor=0.35,
                 gaps=None, medium_extra=None):
        self.bits, self.lsb, self.coarse_step = bits, lsb, coarse_step
        self.medium_step, self.floor = medium_step, floor
        self.gaps = gaps or {}              # fine code -> extra volts from that code up
        self.medium_extra = medium_extra or {}

    def fine(self, code):
        return code * self.lsb + sum(v for start, v in self.gaps.items() if code >= start)

    def __call__(self, code):
        vref = (self.floor + code.coarse * self.coarse_step + code.medium * self.medium_step
                + self.medium_extra.get(code.medium, 0.0) + self.fine(code.fine))
        return Reading(vref, 20e-9, 80e-9)


def best_by_sweep(model, target, diodes=3, levels=5):
    codes = (Code(c, m, f) for c, m, f in itertools.product(range(diodes + 1), range(levels + 1),
                                                              range(2 ** model.bits)))
    return min(abs(model(code).vref - target) for code in codes)


TARGETS = [round(0.5 + 0.01 * i, 2) for i in range(71)]


# the search on a synthetic generator

def test_coarse_step_larger_than_half_the_fine_range():
    # 255 * 2 mV = 510 mV of fine range against 450 mV coarse steps
    model = Model()
    for target in TARGETS:
        _, _, error, _ = search.search(model, target, 8)
        assert abs(error) == pytest.approx(best_by_sweep(model, target), abs=1e-9)


def test_carry_gap_at_the_fine_msb():
    # switch resistance leaves a 10 mV jump between fine codes 127 and 128
    model = Model(gaps={128: 10e-3})
    for target in TARGETS:
        _, _, error, _ = search.search(model, target, 8)
        assert abs(error) == pytest.approx(best_by_sweep(model, target), abs=1e-9)
        assert abs(error) <= 1.01e-3


def test_carry_gap_at_255_to_256_in_nine_bits():
    model = Model(bits=9, lsb=1e-3, gaps={256: 5e-3})
    for target in TARGETS:
        _, _, error, _ = search.search(model, target, 9)
        assert abs(error) <= 0.51e-3


@pytest.mark.parametrize("below, above", [(0.6e-3, 0.4e-3), (0.4e-3, 0.6e-3)])
def test_unequal_errors_in_either_order(below, above):
    # the target lies `below` over fine code 55 and `above` under code 56
    model = Model(lsb=below + above)
    target = model(Code(0, 5, 55)).vref + below
    _, reading, error, _ = search.search(model, target, 8)
    assert abs(error) == pytest.approx(min(below, above), abs=1e-12)
    assert (error > 0) == (above < below)


def test_window_top_just_above_the_target_tries_the_next_coarse_level():
    # coarse 0 tops out 0.3 mV over the target at full scale; coarse 1's grid hits it exactly
    model = Model(coarse_step=0.4497)
    top = model(Code(0, 5, 255)).vref
    target = top - 0.3e-3
    code, _, error, _ = search.search(model, target, 8)
    assert code.coarse == 1
    assert abs(error) == pytest.approx(0.0, abs=1e-12)


def test_window_top_just_below_the_target_starts_on_the_next_coarse_level():
    # coarse 1 is searched, and coarse 0's top, read on the way, stays the nearest code
    model = Model(coarse_step=0.4497)
    target = model(Code(0, 5, 255)).vref + 0.3e-3
    code, _, error, _ = search.search(model, target, 8)
    assert code == Code(0, 5, 255)
    assert abs(error) == pytest.approx(best_by_sweep(model, target), abs=1e-12)


def test_error_over_half_an_lsb_tries_the_next_coarse_level():
    # a 3 mV carry gap at fine code 230, and medium steps of one LSB, so that both medium
    # levels of coarse 0 land in the gap 1.5 mV from the target; coarse 1 has a code 0.2 mV off
    model = Model(coarse_step=0.4497, medium_step=2e-3, gaps={230: 3e-3})
    target = model(Code(0, 5, 229)).vref + 1.5e-3
    code, _, error, _ = search.search(model, target, 8)
    assert code.coarse == 1
    assert abs(error) == pytest.approx(best_by_sweep(model, target), abs=1e-12)
    assert abs(error) < 0.5e-3


def test_a_good_first_window_is_not_left():
    # a target mid-window, with an exact code on coarse 0: coarse 1 is never read
    model = Model(coarse_step=0.4497)
    read = []

    def measure(code):
        read.append(code)
        return model(code)

    target = model(Code(0, 3, 100)).vref
    code, _, error, _ = search.search(measure, target, 8)
    assert error == pytest.approx(0.0, abs=1e-12)
    assert all(code.coarse == 0 for code in read)


def test_ties_go_to_the_lower_code():
    # binary fractions, so that both neighbours lie exactly half an LSB away
    lsb = 2 ** -9
    model = Model(lsb=lsb, medium_step=4 * lsb, coarse_step=0.5, floor=0.25)
    target = model(Code(0, 5, 50)).vref + lsb / 2
    code, _, error, _ = search.search(model, target, 8)
    assert error == -lsb / 2
    assert code == Code(0, 4, 54)


def test_medium_steps_within_headroom_only():
    model = Model()
    steps = search.medium_steps(model)
    assert sorted(steps) == [0, 1, 2]
    assert all(step == pytest.approx(10e-3) for values in steps.values() for step in values)


def test_calibrate_prints_every_figure():
    out = io.StringIO()
    search.calibrate(Model(), 8, out=out)
    lines = out.getvalue().splitlines()
    assert sum(line.startswith("target_error_mv = ") for line in lines) == 71
    assert sum(line.startswith("ibias_na = ") for line in lines) == 71
    assert sum(line.startswith("idd_na = ") for line in lines) == 71
    assert sum(line.startswith("medium_step_mv = ") for line in lines) == 15
    assert [line for line in lines if line.startswith(("window ", "steps "))] == [
        "window coarse 0: floor 0.35000 V, top 0.91000 V",
        "window coarse 1: floor 0.80000 V, top 1.36000 V",
        "window coarse 2: floor 1.25000 V, top 1.81000 V",
        "window coarse 3: floor 1.70000 V, top 2.26000 V",
        *[f"steps coarse {coarse}: {' '.join(['10.0000'] * 5)} mV" for coarse in range(3)]]


def test_windows_and_steps_are_not_figures_to_signoff():
    out = io.StringIO()
    search.calibrate(Model(), 8, out=out)
    figure = re.compile(r"^\w+ = \S+$")
    for line in out.getvalue().splitlines():
        if line.startswith(("window ", "steps ")):
            assert not figure.match(line)
            assert " = " not in line


@pytest.mark.parametrize("workers", [1, 2])
def test_windows_read_each_code_once(workers):
    model = Model()
    counts = collections.Counter()

    def measure(code):
        counts[code] += 1
        return model(code)

    search.calibrate([measure] * workers, 8, out=io.StringIO())
    # the workers keep their own memos, so a code may be read once by each
    assert max(counts.values()) <= workers
    assert counts[Code(3, 5, 255)] == 1
    assert counts[Code(3, 0, 0)] == 1


def test_two_workers_print_what_one_prints():
    one, two = io.StringIO(), io.StringIO()
    search.calibrate(Model(), 8, out=one)
    search.calibrate([Model(), Model()], 8, out=two)
    figures = [[line for line in out.getvalue().splitlines() if " = " in line] for out in (one, two)]
    assert figures[0] == figures[1]


def test_shares_are_contiguous_and_whole():
    assert search.shares(TARGETS, 2) == [tuple(TARGETS[:36]), tuple(TARGETS[36:])]
    assert search.shares(TARGETS[:3], 3) == [(TARGETS[0],), (TARGETS[1],), (TARGETS[2],)]
    with pytest.raises(search.SearchError):
        search.shares(TARGETS, 0)


# failures

class Silent:
    """A session that answers without the figures."""

    def __init__(self, values):
        self.values = values

    def command(self, text):
        return self.values

    def close(self):
        pass


def test_missing_reading_fails():
    bench = search.Bench.__new__(search.Bench)
    bench.bits, bench.diodes, bench.levels, bench.pins = 8, 3, 5, {}
    bench.session = Silent({"vref": [1.0], "ibias": [2e-8], "idd": [8e-8]})
    with pytest.raises(search.SearchError, match="printed no"):
        bench(Code(0, 0, 0))


def test_garbled_line_fails():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse(["camref_vref = 0.8x"])


def test_model_answer_must_be_a_reading():
    memo = search.Memo(lambda code: 0.8)
    with pytest.raises(search.SearchError):
        memo(Code(0, 0, 0))


def test_code_outside_the_range_fails():
    with pytest.raises(search.SearchError):
        search.bits_of(Code(4, 0, 0), 8)
    with pytest.raises(search.SearchError):
        search.bits_of(Code(0, 0, 256), 8)


def test_missing_or_garbled_netlist_fails(tmp_path, capsys):
    assert search.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt"]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt camref vdd vss\n.ends\n")
    assert search.main(["--netlist", str(garbled), "--corner", "tt",
                        "--folder", str(tmp_path)]) == 1
    assert "calibration failed" in capsys.readouterr().err


def test_unknown_kit_section_fails(tmp_path):
    netlist = tmp_path / "camref.spice"
    netlist.write_text(".subckt camref vdd vss gen_vss vref iout coarse[0] medium[0] fine[0]\n.ends\n")
    assert search.main(["--netlist", str(netlist), "--corner", "nokit",
                        "--folder", str(tmp_path)]) == 1


def test_pin_levels_follow_the_ports_table():
    pins = search.bits_of(Code(2, 3, 0b101), 8)
    assert [pins[f"coarse{bit}"] for bit in range(3)] == [1.8, 1.8, 0.0]
    assert [pins[f"medium{bit}"] for bit in range(5)] == [1.8, 1.8, 1.8, 0.0, 0.0]
    assert [pins[f"fine{bit}"] for bit in range(3)] == [1.8, 0.0, 1.8]


# the exhaustive sweep of the cross-check study

def test_sweep_finds_the_best_code():
    from camref import studies

    model = Model(gaps={128: 10e-3})
    for target in TARGETS[::5]:
        code = studies.sweep(model, target, 8)
        assert abs(model(code).vref - target) == pytest.approx(best_by_sweep(model, target),
                                                               abs=1e-9)


def test_disagreement_only_where_the_search_is_worse():
    from camref import studies

    rows = [{"target": 0.5, "search_error": 1.2e-3, "sweep_error": -0.4e-3},
            {"target": 0.6, "search_error": -0.4e-3, "sweep_error": 1.2e-3}]
    found = studies.disagreements({"rows": rows})
    assert [row["target"] for row in found] == [0.5]
    found = studies.disagreements({"rows": rows[::-1]})
    assert [row["target"] for row in found] == [0.5]


def test_disagreement_allowance_just_inside_and_just_past():
    from camref import studies

    rows = [{"target": 0.5, "search_error": 0.5999e-3, "sweep_error": 0.5e-3},
            {"target": 0.6, "search_error": -0.6001e-3, "sweep_error": 0.5e-3}]
    for order in (rows, rows[::-1]):
        found = studies.disagreements({"rows": order}, 1e-4)
        assert [row["target"] for row in found] == [0.6]


def test_overlaps_by_hand_on_the_model():
    from camref import studies

    # each window spans 5 medium steps of 10 mV and 255 LSBs of 2 mV: 560 mV; coarse steps
    # of 0.45 V leave 110 mV at each crossing; floor 2 lies at 1.25 V, above the top target
    found = studies.overlaps(Model(), 8)
    assert sorted(found) == [0]
    assert found[0] == pytest.approx(0.11)
    found = studies.overlaps(Model(floor=0.3), 8)
    assert sorted(found) == [0, 1]


def test_overlaps_give_a_gap_as_negative():
    from camref import studies

    found = studies.overlaps(Model(coarse_step=0.6), 8)
    assert found[0] == pytest.approx(-0.04)


@pytest.mark.parametrize("overlaps, least", [({0: 0.012, 1: 0.011}, (0.011, 1)),
                                             ({0: 0.011, 1: 0.012}, (0.011, 0)),
                                             ({0: 0.011, 1: 0.011}, (0.011, 0))])
def test_least_overlap_in_either_order(overlaps, least):
    from camref import studies

    assert studies.least_overlap({"seed": 1, "overlaps": overlaps}) == least


def test_a_sample_without_crossings_fails():
    from camref import studies

    with pytest.raises(search.SearchError):
        studies.least_overlap({"seed": 1, "overlaps": {}})


def test_boundary_misses_past_the_limit_only():
    from camref import studies

    samples = [{"seed": 1, "corner": "fs", "temperature": -20,
                "errors": {0.8: 3.001e-3, 0.81: -2.999e-3}},
               {"seed": 2, "corner": "fs", "temperature": -20,
                "errors": {0.81: -3.01e-3, 0.8: 1e-3}}]
    for order in (samples, samples[::-1]):
        found = sorted((s["seed"], t) for s, t, _ in studies.boundary_misses(order))
        assert found == [(1, 0.8), (2, 0.81)]


def test_study_results_survive_their_file(tmp_path):
    import json

    from camref import studies

    results = {"cross": [{"corner": "tt", "temperature": 27, "simulations": 3,
                          "rows": [{"target": 0.5, "search": Code(0, 4, 45), "search_error": 1e-4,
                                    "sweep": Code(0, 4, 45), "sweep_error": 1e-4}]}],
               "boundary": [{"seed": 1, "corner": "tt", "temperature": 27, "floors": [0.8],
                             "errors": {0.8: 1e-3}, "overlaps": {0: 0.02, 1: 0.03}}]}
    text = json.dumps(results, default=studies._encode)
    again = studies._decode(json.loads(text))
    assert again["cross"][0]["rows"][0]["search"] == Code(0, 4, 45)
    assert again["boundary"][0]["errors"] == {0.8: 1e-3}
    assert again["boundary"][0]["overlaps"] == {0: 0.02, 1: 0.03}
    with pytest.raises(TypeError):
        json.dumps({"x": object()}, default=studies._encode)


# the on state of a netlist that names none of the reference's nodes

NODES = """* Intermediate Transient Solution
* Circuit: * camref power-up run
* Recorded at simulation time: 0.002
.ic v(vdd) = 1.8
.ic v(xdut.net_12_5_1_455) = 0.4593
.ic v(xdut.net_80_645_1_655) = 0.9114
"""

# a flat block whose nets are named by position only
ANONYMOUS = (".subckt camref vdd vss gen_vss vref iout coarse[0] medium[0] fine[0]\n"
             "X0 net_1 net_2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8\n"
             "X1 net_2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.81\n.ends camref\n")


def test_node_voltages_are_read_in_order(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(NODES)
    assert search.read_node_voltages(path) == {"vdd": 1.8, "xdut.net_12_5_1_455": 0.4593,
                                               "xdut.net_80_645_1_655": 0.9114}


@pytest.mark.parametrize("text", ["", "* only a title\n", NODES + ".ic v(x) = 0.4q\n",
                                  NODES + ".ic v(x) 0.4\n", NODES + ".ic v(x) = nan\n"])
def test_missing_or_garbled_node_voltages_fail(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(search.SearchError):
        search.read_node_voltages(path)
    with pytest.raises(search.SearchError, match="no node voltages"):
        search.read_node_voltages(tmp_path / "none.txt")


def test_nodeset_lines_hold_every_node():
    voltages = {f"xdut.net_{index}": index / 10 for index in range(search.NODESET_WIDTH + 1)}
    lines = search.nodeset_lines(voltages).splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert " ".join(lines).count("v(") == len(voltages)
    assert "v(xdut.net_6)=0.6" in lines[1]


def test_named_nodes_need_no_power_up(monkeypatch):
    from camref.blocks.generator import Block
    monkeypatch.setattr(search, "power_up_nodeset", None)
    line = search.block_nodeset("", Block.from_sizes().netlist(), None, 8)
    assert "v(xdut.xreference.ng)" in line


def test_anonymous_netlist_takes_the_power_up(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(search, "power_up_nodeset",
                        lambda *arguments: calls.append(arguments) or ".nodeset v(vdd)=1.8")
    assert search.block_nodeset("", ANONYMOUS, tmp_path, 1, 1, 1) == ".nodeset v(vdd)=1.8"
    assert len(calls) == 1
    with pytest.raises(search.SearchError, match="no node xreference_ng"):
        search.block_nodeset("", ANONYMOUS, None, 1, 1, 1)


def test_schematic_reference_without_its_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(search, "power_up_nodeset", None)
    text = (".subckt current_reference vdd vss ibias iout\nX0 vdd vss nfet\n.ends\n"
            ".subckt camref vdd vss gen_vss vref iout coarse[0] medium[0] fine[0]\n"
            "Xreference vdd vss ibias iout current_reference\n.ends camref\n")
    with pytest.raises(search.SearchError, match="no node"):
        search.block_nodeset("", text, tmp_path, 1, 1, 1)


@pytest.mark.parametrize("iout, fails", [(0.99e-9, True), (1.01e-9, False)])
def test_power_up_still_in_the_zero_state_fails(monkeypatch, tmp_path, iout, fails):
    def run(deck, folder, seed=1, timeout=900):
        (folder / search.NODES_FILE).write_text(NODES)
        return {"iout": [iout]}

    folder = tmp_path / "power_up"
    folder.mkdir()
    monkeypatch.setattr(ngspice, "run", run)
    if fails:
        with pytest.raises(search.SearchError, match="zero state"):
            search.power_up_nodeset("", ANONYMOUS, folder, 1, 1, 1)
    else:
        assert "v(xdut.net_12_5_1_455)=0.4593" in search.power_up_nodeset("", ANONYMOUS, folder,
                                                                           1, 1, 1)


def test_core_nets_are_found_by_size():
    text = ANONYMOUS.replace(".ends camref", "X2 vdd net_3 net_4 vdd sky130_fd_pr__pfet_01v8 w=3.75 l=8\n"
                             "X3 net_5 net_6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n"
                             "X4 net_7 net_8 vss vss sky130_fd_pr__nfet_01v8 w=4q l=8\n"
                             "X5 net_9 net_9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8\n"
                             "X6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=8\n.ends camref")
    assert search.core_nets(text) == {"net_1", "net_2", "net_3", "net_4"}
    assert search.core_nets("X0 a b c d sky130_fd_pr__nfet_01v8 w=4\n") == set()


@pytest.mark.parametrize("nodes, kept", [
    (NODES + ".ic v(xdut.net_1) = 0.46\n.ic v(xdut.net_2) = 0.07\n", ["xdut.net_1", "xdut.net_2"]),
    (NODES, ["vdd", "xdut.net_12_5_1_455", "xdut.net_80_645_1_655"])])
def test_power_up_sets_the_core_nets_where_found(monkeypatch, tmp_path, nodes, kept):
    def run(deck, folder, seed=1, timeout=900):
        (folder / search.NODES_FILE).write_text(nodes)
        return {"iout": [2e-8]}

    monkeypatch.setattr(ngspice, "run", run)
    line = search.power_up_nodeset("", ANONYMOUS, tmp_path, 1, 1, 1)
    assert sorted(entry.split("=")[0][2:-1] for entry in line.split() if entry.startswith("v(")) == kept


def test_power_up_without_its_current_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: {"ibias": [2e-8]})
    with pytest.raises(search.SearchError, match="printed no iout"):
        search.power_up_nodeset("", ANONYMOUS, tmp_path, 1, 1, 1)


def test_power_up_deck_ramps_the_supply_with_every_bit_low():
    text = search.power_up_deck("* models", ANONYMOUS, 1, 1, 1)
    assert f"VDD vdd 0 pwl(0 0 {search.POWER_UP_RAMP:g} 1.8)" in text
    assert "Vcoarse0 coarse[0] 0 0" in text and "Vfine0 fine[0] 0 0" in text
    assert f"tran {search.POWER_UP_STEP:g} {search.POWER_UP_END:g}" in text
    assert f"wrnodev {search.NODES_FILE}" in text


@pytest.mark.parametrize("iout, fails", [(0.99e-9, True), (1.01e-9, False)])
def test_bench_in_the_zero_state_fails(iout, fails):
    # output A starved at the top code: I_BIAS below the zero-state level alone is no failure
    bench = search.Bench.__new__(search.Bench)
    bench.bits, bench.diodes, bench.levels, bench.pins = 8, 3, 5, {}
    bench.session = Silent({"vref": [1.8], "ibias": [0.5e-9], "idd": [4e-9], "iout": [iout]})
    if fails:
        with pytest.raises(search.SearchError, match="zero state"):
            bench(Code(0, 0, 0))
    else:
        assert bench(Code(0, 0, 0)).vref == 1.8
