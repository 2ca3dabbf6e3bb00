import collections
import io
import itertools
import re

import pytest

from camref import ngspice, search
from camref.search import Code, Reading


class Model:
    """A generator without ngspice: V = floor + coarse steps + medium levels + fine string.

    The fine string is bowed (`bow` volts at mid-scale, none at the ends) and each bit's switch
    adds an offset of its own (`offsets`, volts by bit), as the kit's string does.
    """

    def __init__(self, bits=8, lsb=2e-3, coarse_step=0.45, medium_step=9.3e-3, floor=0.35,
                 bow=0.0, offsets=None, medium_extra=None):
        self.bits, self.lsb, self.coarse_step = bits, lsb, coarse_step
        self.medium_step, self.floor, self.bow = medium_step, floor, bow
        self.offsets = offsets or {}
        self.medium_extra = medium_extra or {}

    def fine(self, code):
        share = code / (2 ** self.bits - 1)
        return (code * self.lsb + 4 * self.bow * share * (1 - share)
                + sum(volts for bit, volts in self.offsets.items() if code >> bit & 1))

    def __call__(self, code):
        vref = (self.floor + code.coarse * self.coarse_step + code.medium * self.medium_step
                + self.medium_extra.get(code.medium, 0.0) + self.fine(code.fine))
        return Reading(vref, 20e-9, 80e-9)


def best_by_sweep(model, target, diodes=3, levels=5):
    codes = (Code(c, m, f) for c, m, f in itertools.product(range(diodes + 1), range(levels + 1),
                                                              range(2 ** model.bits)))
    return min(abs(model(code).vref - target) for code in codes)


TARGETS = [round(0.5 + 0.01 * i, 2) for i in range(71)]
BOWED = dict(bow=-4e-3, offsets={0: 0.02e-3, 3: -0.05e-3, 5: 0.1e-3, 7: 0.37e-3})


# the search on a synthetic generator

@pytest.mark.parametrize("options", [{}, BOWED, dict(BOWED, coarse_step=0.55)])
def test_search_finds_the_best_code_of_every_window(options):
    model = Model(**options)
    results, _ = search.search_all(model, 8)
    for target in TARGETS:
        _, reading, _ = results[target]
        assert abs(reading.vref - target) <= best_by_sweep(model, target) + 1e-9


def bumped(model, window, fines, volts):
    """The model with `volts` added to the given fine codes of one window only."""
    def measure(code):
        reading = model(code)
        if (code.coarse, code.medium) == window and code.fine in fines:
            return Reading(reading.vref + volts, reading.ibias, reading.idd)
        return reading

    return measure


def test_a_bump_between_the_fitted_readings_is_found():
    # the fit reads window (1, 0) at 0, 53, 106, 158 and 211 and predicts (1, 0, 46) 0.316 mV
    # under 0.89 V; the first pass stops at (1, 3, 32), 0.244 mV over it
    model = Model(**BOWED)
    measure = bumped(model, (1, 0), range(10, 51), 0.3e-3)
    results, fit = search.search_all(measure, 8)
    code, reading, _ = results[0.89]
    best = min(abs(measure(Code(c, m, f)).vref - 0.89)
               for c, m, f in itertools.product(range(4), range(6), range(256)))
    assert abs(reading.vref - 0.89) <= best + search.AIM
    assert code == Code(1, 0, 46)
    assert fit.error == pytest.approx(0.3e-3, abs=1e-9)


# four of 96 bumps of 0.3 mV over 41 codes (every window, starts 0 to 210 by 30) still leave a
# target more than AIM off the sweep; this one is listed in signoff/pending
@pytest.mark.xfail(strict=True, reason="tests:search_unseen_bump")
def test_a_bump_that_no_check_reads_is_found():
    model = Model(**BOWED)
    measure = bumped(model, (1, 2), range(60, 101), 0.3e-3)
    results, _ = search.search_all(measure, 8, targets=TARGETS)
    _, reading, _ = results[0.94]
    best = min(abs(measure(Code(c, m, f)).vref - 0.94)
               for c, m, f in itertools.product(range(4), range(6), range(256)))
    assert abs(reading.vref - 0.94) <= best + search.AIM


def test_the_second_pass_stops_at_the_check_limit(monkeypatch):
    monkeypatch.setattr(search, "CHECK_LIMIT", 75)
    memo = search.Memo(bumped(Model(**BOWED), (1, 0), range(10, 51), 0.3e-3))
    results, fit = search.search_all(memo, 8)
    assert len(memo.known) - fit.readings <= 75 + 2
    assert fit.checks_left <= 0 and len(results) == len(TARGETS)


# medium 1 lies on a grid shifted from medium 0's, and the others further off: at 0.6 V
# medium 0 has a code exactly, medium 1 one `shift` away, medium 5 0.5 mV and the rest more
SHIFTED = {2: 0.6e-3, 3: 0.9e-3, 4: 1.2e-3, 5: 1.5e-3}


@pytest.mark.parametrize("shift, checks, skipped", [(0.3e-3, 1, 0.3e-3),
                                                    (0.1001e-3, 1, 0.1001e-3),
                                                    (0.0999e-3, 2, 0.5e-3),
                                                    (0.05e-3, 2, 0.5e-3)])
def test_skip_distance_by_hand(shift, checks, skipped):
    # a window under AIM from the best reading is probed on the second pass, and the
    # distance is then the next window's
    model = Model(lsb=2e-3, medium_step=10e-3, medium_extra={**SHIFTED, 1: shift})
    out = io.StringIO()
    search.calibrate(model, 8, targets=(0.6,), out=out)
    line = next(line for line in out.getvalue().splitlines() if line.startswith("target 0.60 V"))
    match = re.fullmatch(r"target 0.60 V: coarse 0 medium 0 fine 125, vref 0.60000 V, (\d+) "
                         r"checks, first window skipped predicted (\S+) mV worse", line)
    assert match, line
    assert int(match.group(1)) == checks
    assert float(match.group(2)) == pytest.approx(skipped * 1e3, abs=1e-4)


@pytest.mark.parametrize("away, probed", [(search.PROBE_SPAN, False),
                                           (search.PROBE_SPAN + 1, True),
                                           (-search.PROBE_SPAN, False),
                                           (-search.PROBE_SPAN - 1, True)])
def test_no_probe_next_to_a_check(away, probed):
    # medium 1's code for 0.6 V is fine 120, 0.05 mV off
    memo = search.Memo(Model(lsb=2e-3, medium_step=10e-3, medium_extra={**SHIFTED, 1: 0.05e-3}))
    fit = search.fit_windows(memo, (0.6,), 8)
    fit.readings = len(memo.known)
    memo(Code(0, 1, 120 + away))
    search.search(memo, fit, 0.6)
    search.search(memo, fit, 0.6, probe=True)
    assert (Code(0, 1, 120) in memo.known) == probed


def test_no_window_skipped_is_said():
    # a single window reaches 0.6 V
    model = Model(lsb=2e-3, medium_step=0.6, coarse_step=1.0)
    out = io.StringIO()
    search.calibrate(model, 8, targets=(0.6,), out=out)
    assert re.search(r"^target 0.60 V: .*, no window skipped$", out.getvalue(), re.MULTILINE)


def test_search_reads_a_third_of_what_the_loop_read():
    memo = search.Memo(Model(**BOWED))
    search.search_all(memo, 8)
    assert len(memo.known) <= 180


def test_fit_error_widens_where_a_check_lands_off():
    # a 1 mV step at one code that no fitted reading sees
    model = Model(**BOWED)
    base = model.fine
    model.fine = lambda code: base(code) + (1e-3 if code >= 200 else 0.0)
    results, fit = search.search_all(model, 8)
    assert fit.error > 0.5e-3
    for target in TARGETS:
        assert abs(results[target][1].vref - target) <= best_by_sweep(model, target) + 1e-4


def test_nothing_far_above_the_headroom_is_read():
    memo = search.Memo(Model(**BOWED))
    search.search_all(memo, 8)
    assert max(reading.vref for reading in memo.known.values()) < 1.6
    assert Code(3, 0, 0) not in memo.known


@pytest.mark.parametrize("below, above", [(0.3e-3, 0.4e-3), (0.4e-3, 0.3e-3)])
def test_unequal_errors_in_either_order(below, above):
    # medium 0 has a code above the target and medium 1 one below it, by unequal distances;
    # the other levels repeat medium 0's grid
    model = Model(lsb=2e-3, medium_step=10e-3)
    target = 0.6 - above
    model.medium_extra = {1: 2e-3 - above - below}
    results, _ = search.search_all(model, 8, targets=(target,))
    _, reading, _ = results[target]
    assert abs(reading.vref - target) == pytest.approx(min(below, above), abs=1e-9)


def test_ties_go_to_the_lower_code():
    model = Model(lsb=2e-3, medium_step=10e-3)
    target = 0.601
    results, _ = search.search_all(model, 8, targets=(target,))
    code, reading, _ = results[target]
    assert abs(reading.vref - target) == pytest.approx(1e-3)
    assert model(code).vref < target


def test_window_model_fits_a_bowed_string_with_offsets():
    from camref.window_model import WindowModel

    model = Model(**BOWED)
    readings = {(c, m, f): model(Code(c, m, f)).vref
                for c, m in ((0, 0), (0, 3), (1, 2))
                for f in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 255)}
    fit = WindowModel(readings, 8)
    for window in ((0, 0), (0, 3), (1, 2)):
        values = [model(Code(*window, f)).vref for f in range(256)]
        # the bow is a parabola, which the cubic holds exactly
        assert max(abs(fit(*window, range(256)) - values)) < 1e-9


def test_window_model_refuses_too_few_readings():
    from camref.window_model import ModelError, WindowModel

    with pytest.raises(ModelError, match="a cubic needs"):
        WindowModel({(0, 0, 0): 0.3, (0, 0, 1): 0.31, (0, 0, 255): 0.8}, 8)
    with pytest.raises(ModelError, match="unknowns"):
        WindowModel({(0, 0, f): 0.3 + f * 2e-3 for f in (0, 1, 2, 3)}, 8)
    with pytest.raises(ModelError, match="no reading"):
        WindowModel({}, 8)
    # no reading sets one of the three lowest bits
    with pytest.raises(ModelError, match="undetermined"):
        WindowModel({(0, 0, f): 0.3 + f * 2e-3 for f in range(0, 256, 8)}, 8)
    with pytest.raises(ModelError, match="not finite"):
        WindowModel({(0, 0, f): 0.3 + f * 2e-3 if f else float("nan") for f in range(0, 256, 3)}, 8)
    fit = WindowModel({(0, 0, f): 0.3 + f * 2e-3 for f in range(0, 256, 3)}, 8)
    with pytest.raises(ModelError, match="not fitted"):
        fit(1, 0, [0])


def test_medium_steps_within_headroom_only():
    model = Model(medium_step=10e-3)
    steps = search.medium_steps(model)
    assert sorted(steps) == [0, 1, 2]
    assert all(step == pytest.approx(10e-3) for values in steps.values() for step in values)


def test_floors_stop_short_of_a_starved_coarse_level():
    counts = collections.Counter()
    model = Model(coarse_step=0.45)

    def measure(code):
        counts[code] += 1
        return model(code)

    # coarse 2 lies at 1.25 V and coarse 3, drawn on, at 1.70 V: past 1.4 V by over 0.15 V
    assert sorted(search.floors(measure)) == [(c, m) for c in range(3) for m in range(6)]
    assert counts[Code(3, 0, 0)] == 0
    # at 1.52 V coarse 3 is read, found over the headroom, and its medium levels are not
    model = Model(coarse_step=0.39)
    found = search.floors(model)
    assert (3, 0) in found and (3, 1) not in found


def test_calibrate_prints_every_figure():
    out = io.StringIO()
    search.calibrate(Model(medium_step=10e-3), 8, out=out)
    lines = out.getvalue().splitlines()
    assert sum(line.startswith("target_error_mv = ") for line in lines) == 71
    assert sum(line.startswith("ibias_na = ") for line in lines) == 71
    assert sum(line.startswith("idd_na = ") for line in lines) == 71
    assert sum(line.startswith("medium_step_mv = ") for line in lines) == 15
    assert [line for line in lines if line.startswith("steps ")] == [
        f"steps coarse {coarse}: {' '.join(['10.0000'] * 5)} mV" for coarse in range(3)]
    assert any(re.match(r"readings \d+: \d+ for floors and fit, \d+ for checks, "
                        r"\d+ for window tops$", line) for line in lines)


def test_windows_and_steps_are_not_figures_to_signoff():
    out = io.StringIO()
    search.calibrate(Model(), 8, out=out)
    figure = re.compile(r"^\w+ = \S+$")
    names = {"target_error_mv", "ibias_na", "idd_na", "medium_step_mv"}
    for line in out.getvalue().splitlines():
        if figure.match(line):
            assert line.split(" = ")[0] in names
        else:
            assert " = " not in line


def test_each_code_is_read_once():
    model = Model(**BOWED)
    counts = collections.Counter()

    def measure(code):
        counts[code] += 1
        return model(code)

    search.calibrate(measure, 8, out=io.StringIO())
    assert max(counts.values()) == 1


# physical readings

@pytest.mark.parametrize("reading, why", [
    (Reading(1.0, 10.01e-9, 80e-9), None),
    (Reading(1.0, 9.99e-9, 80e-9), "I_BIAS"),
    (Reading(1.0, 39.99e-9, 80e-9), None),
    (Reading(1.0, 40.01e-9, 80e-9), "I_BIAS"),
    (Reading(1.0, -0.138, 80e-9), "I_BIAS"),
    (Reading(1.7999, 20e-9, 80e-9), None),
    (Reading(1.8001, 20e-9, 80e-9), "vref"),
    (Reading(1.0, 20e-9, 1e-12), None),
    (Reading(1.0, 20e-9, -1e-12), "supply current")])
def test_unphysical_readings_just_past_each_limit(reading, why):
    found = search.unphysical(reading, 1.8)
    assert found is None if why is None else why in found


@pytest.mark.parametrize("vref, ibias, why", [(1.401, 9.8e-9, None), (1.399, 9.8e-9, "I_BIAS"),
                                              (1.7, -1e-12, "I_BIAS"), (1.7, 41e-9, "I_BIAS")])
def test_a_starved_output_is_accepted_only_above_the_headroom(vref, ibias, why):
    found = search.unphysical(Reading(vref, ibias, 70e-9), 1.8, starved=True)
    assert found is None if why is None else why in found


class Answers:
    """A session that gives one answer a command, the last one over and over."""

    def __init__(self, *answers):
        self.answers = list(answers)
        self.commands = []
        self.lines = ["Total iterations = 42"]

    def command(self, text):
        self.commands.append(text)
        if "op" not in text.split():
            return {}
        return self.answers.pop(0) if len(self.answers) > 1 else self.answers[0]

    def close(self):
        pass


def bench_with(session):
    bench = search.Bench.__new__(search.Bench)
    bench.bits, bench.diodes, bench.levels, bench.pins, bench.supply = 8, 3, 5, {}, 1.8
    bench.readings, bench.retries, bench.starved = 0, [], False
    bench.session = session
    return bench


FALSE = {"vref": [1.85], "ibias": [-0.138], "idd": [-4e-6], "iout": [2e-8]}
TRUE = {"vref": [1.206], "ibias": [19.8e-9], "idd": [79.4e-9], "iout": [2e-8]}


def test_false_operating_point_is_solved_again():
    session = Answers(FALSE, TRUE)
    bench = bench_with(session)
    assert bench(Code(1, 5, 126)).vref == 1.206
    assert len(bench.retries) == 1 and "I_BIAS" in bench.retries[0]
    assert any("option noopiter\n" in command for command in session.commands)
    assert session.commands[-1].startswith("option noopiter=0")
    assert bench.iterations() == 42


def test_false_operating_point_twice_fails():
    bench = bench_with(Answers(FALSE, FALSE))
    with pytest.raises(search.SearchError, match="no physical operating point"):
        bench(Code(1, 5, 126))


def test_false_point_under_one_nanoamp_is_solved_before_the_zero_state_check():
    session = Answers(dict(FALSE, iout=[0.5e-9]), TRUE)
    bench = bench_with(session)
    assert bench(Code(1, 5, 126)).vref == 1.206
    assert len(bench.retries) == 1 and any("option noopiter\n" in command
                                           for command in session.commands)


def test_missing_iteration_count_fails():
    session = Answers(TRUE)
    session.lines = ["Total iterations = many"]
    with pytest.raises(search.SearchError, match="iteration"):
        bench_with(session).iterations()


@pytest.mark.slow
def test_false_operating_point_of_the_schematic_is_refused(tmp_path):
    from camref.blocks.generator import Block

    block = Block.from_sizes()
    generator = block.generator
    with search.Bench(ngspice.header("tt", 27), block.netlist(), tmp_path, generator.bits,
                      generator.diodes, generator.medium_bits) as bench:
        reading = bench(Code(1, 5, 126))
        assert len(bench.retries) == 1 and "I_BIAS -1.376e+08 nA" in bench.retries[0]
        assert search.unphysical(reading) is None
        assert reading.vref == pytest.approx(1.2059, abs=1e-3)



@pytest.mark.slow
def test_saved_vectors_leave_the_reading_unchanged(tmp_path):
    # the bench's deck keeps only the vectors that read_point() prints; the same deck with every
    # vector kept must give the same reading to the last digit
    from camref.blocks.generator import Block

    block = Block.from_sizes()
    generator = block.generator
    netlist = block.netlist()
    text = search.deck(ngspice.header("tt", 27), netlist, generator.bits, generator.diodes,
                       generator.medium_bits, search.SUPPLY, 27,
                       search.reference_nodeset(netlist, 27))
    assert text.count(search.SAVE) == 1
    code = Code(1, 3, 130)
    pins = search.bits_of(code, generator.bits, generator.diodes, generator.medium_bits)
    commands = "".join(f"alter V{pin} dc = {volts}\n" for pin, volts in pins.items())
    readings = []
    for name, deck in (("saved", text), ("every", text.replace(search.SAVE + "\n", ""))):
        with ngspice.Session(deck, tmp_path / name) as session:
            readings.append(search.read_point(session, code, commands))
    assert readings[0] == readings[1]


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
    bench = bench_with(Silent({"vref": [1.0], "ibias": [2e-8], "idd": [8e-8]}))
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

    model = Model(offsets={7: 10e-3})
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
    found = studies.overlaps(Model(medium_step=10e-3), 8)
    assert sorted(found) == [0]
    assert found[0] == pytest.approx(0.11)
    found = studies.overlaps(Model(floor=0.3, medium_step=10e-3), 8)
    assert sorted(found) == [0, 1]


def test_overlaps_give_a_gap_as_negative():
    from camref import studies

    found = studies.overlaps(Model(coarse_step=0.6, medium_step=10e-3), 8)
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
    bench = bench_with(Silent({"vref": [1.7], "ibias": [20e-9], "idd": [4e-9], "iout": [iout]}))
    if fails:
        with pytest.raises(search.SearchError, match="zero state"):
            bench(Code(0, 0, 0))
    else:
        assert bench(Code(0, 0, 0)).vref == 1.7


@pytest.mark.slow
def test_first_medium_step_against_two_operating_points_by_hand(tmp_path, capsys):
    from camref.blocks.generator import Block
    from camref.resistor_temperature import put_back

    block = Block.from_sizes()
    netlist = tmp_path / "camref.spice"
    netlist.write_text(block.netlist())
    assert search.main(["steps", "--corner", "tt", "--temperature", "27", "--netlist",
                        str(netlist), "--folder", str(tmp_path / "bench")]) == 0
    printed = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("medium_step_mv = ")]

    # coarse 0, fine 0: medium 0 and then medium 1, in a deck of its own
    deck = "\n".join([
        "* one medium step by hand", ngspice.header("tt", 27).rstrip(),
        put_back(block.netlist(), 27).rstrip(),
        "VDD vdd 0 1.8", "VGEN gen_vss 0 0", "VOUT iout 0 0.6", "VMED med 0 0",
        "Vzero zero 0 0",
        "Xdut vdd 0 gen_vss vref iout zero zero zero zero zero zero zero med "
        + " ".join(["zero"] * 8) + " camref",
        search.reference_nodeset(block.netlist(), 27),
        ".control", "op", ngspice.emit("low", "v(vref)").rstrip(), "alter VMED dc = 1.8", "op",
        ngspice.emit("high", "v(vref)").rstrip(), ".endc", ".end"]) + "\n"
    values = ngspice.run(deck, tmp_path / "hand")
    step = (values["high"][0] - values["low"][0]) * 1e3
    assert 6 < step < 14
    assert printed[0] == pytest.approx(step, abs=0.1)


def test_a_window_whose_floor_lies_just_under_the_top_target_is_fitted():
    # coarse 2 sits 2 mV under the highest target, where the codes past it are few
    model = Model(**BOWED, coarse_step=0.424)
    assert 1.2 - 3e-3 < model(Code(2, 0, 0)).vref < 1.2
    results, fit = search.search_all(model, 8)
    assert fit.tops[2, 0] >= search.LEAST_TOP
    for target in TARGETS:
        assert abs(results[target][1].vref - target) <= best_by_sweep(model, target) + 1e-9


@pytest.mark.parametrize("error, found", [(0.1001e-3, True), (0.0999e-3, False),
                                          (-0.1001e-3, True), (-0.0999e-3, False)])
def test_beaten_only_past_the_allowance(error, found):
    from camref import studies

    # 0.6 V is a code of medium 0 (fine 125), so the sweep's best error is zero
    model = Model(lsb=2e-3, medium_step=10e-3)
    code = studies.beaten(search.Memo(model), 0.6, error, 8)
    assert (code is not None) == found
    if found:
        assert model(code).vref == pytest.approx(0.6, abs=1e-12)


def test_beaten_reads_no_window_out_of_reach():
    from camref import studies

    memo = search.Memo(Model(lsb=2e-3, medium_step=10e-3))
    assert studies.beaten(memo, 0.6, 0.5e-3, 8) is not None
    # coarse 2 starts at 1.25 V, far above 0.6 V, and only its floors are read
    assert not any(code.coarse == 2 and code.fine for code in memo.known)


def test_window_ends_above_the_headroom_are_not_read():
    out = io.StringIO()
    memo = search.Memo(Model(medium_step=10e-3))
    search.calibrate(memo, 8, out=out)
    assert [line for line in out.getvalue().splitlines() if line.startswith("window ")] == [
        "window coarse 0: floor 0.35000 V, top 0.91000 V",
        "window coarse 1: floor 0.80000 V, top 1.36000 V",
        "window coarse 2: floor 1.25000 V, top >1.4 V",
        "window coarse 3: floor >1.4 V, top >1.4 V"]
    assert max(reading.vref for reading in memo.known.values()) < 1.4 + 2 * search.HEADROOM_REACH


def test_window_tops_stop_at_a_floor_above_the_headroom():
    # coarse steps of 0.56 V put floor 2 at 1.47 V, which the floors read and find too high
    model = Model(**BOWED, coarse_step=0.56)
    counts = collections.Counter()

    def measure(code):
        counts[code] += 1
        return model(code)

    out = io.StringIO()
    search.calibrate(measure, 8, out=out)
    assert [code for code in counts if code.coarse >= 2] == [Code(2, 0, 0)]
    lines = out.getvalue().splitlines()
    assert "window coarse 2: floor 1.47000 V, top >1.4 V" in lines
    taken = sum(int(re.search(r", (\d+) checks", line).group(1))
                for line in lines if line.startswith("target "))
    counted = next(re.fullmatch(r"readings (\d+): (\d+) for floors and fit, (\d+) for checks, "
                                r"(\d+) for window tops", line) for line in lines
                   if line.startswith("readings "))
    assert int(counted.group(3)) == taken
    # the top of coarse 1, at 1.47 V, costs readings of its own
    assert int(counted.group(4)) > 0
    assert sum(int(counted.group(group)) for group in (2, 3, 4)) == int(counted.group(1))


def test_a_shorted_fine_msb_still_gives_every_target_a_code():
    # the fault fine_short_coverage: codes 128 to 255 repeat codes 0 to 127
    model = Model(**BOWED)
    base = model.fine
    model.fine = lambda code: base(code & 127)
    memo = search.Memo(model)
    out = io.StringIO()
    results = search.calibrate(memo, 8, out=out)
    assert len(results) == len(TARGETS)
    assert "no window was checked" in out.getvalue()
    assert len(memo.known) < 130
    # windows of 254 mV leave gaps, which the coverage row must see
    assert max(abs(error) for *_, error in results) > 3e-3


@pytest.mark.parametrize("residual, usable", [(0.99e-3, True), (1.01e-3, False)])
def test_fit_limit_just_either_side(residual, usable):
    class Fitted:
        pass

    model = Fitted()
    model.residual = residual
    assert search.Fit({}, model, 0.0, {}).usable() == usable


def test_checks_stop_at_their_limit(monkeypatch):
    monkeypatch.setattr(search, "CHECK_LIMIT", 10)
    memo = search.Memo(Model(**BOWED))
    results, fit = search.search_all(memo, 8)
    assert len(memo.known) - fit.readings <= 10 + 2
    assert fit.checks_left <= 0 and len(results) == len(TARGETS)