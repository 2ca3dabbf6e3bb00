import json
import math
import os
import re
import shutil
import threading
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import runs
from camref import ngspice, sizing
from camref.sizing import choose
from camref.kit import KIT, KitError, pdk_root
from camref.weak_inversion import BOLTZMANN_OVER_CHARGE, KELVIN, Device, DiodeFit, fit_corner

UNIT = Device(4.0, 1.0)
POINT = ("tt", 27, "nominal")


@pytest.fixture(scope="module")
def fresh_fits(tmp_path_factory):
    """[(arguments, stored fits, fresh fits at tt)] of each stored fit run."""
    folder = tmp_path_factory.mktemp("fit")
    return [(arguments, fits, fit_corner(arguments["devices"], "tt", folder / str(index),
                                         arguments["kit"]))
            for index, (arguments, fits) in enumerate(runs.stored_runs("sizing", "fit"))]


@pytest.fixture(scope="module")
def fitted(fresh_fits):
    # the unit is one of the sizing's candidates, so its fit comes with theirs
    found = {item.temperature: item for _, _, fresh in fresh_fits for item in fresh
             if item.device == UNIT}
    assert sorted(found) == sorted(ngspice.TEMPERATURES)
    return found


@pytest.fixture(scope="module")
def unsimulable(tmp_path_factory):
    """The refusal of a size that the ss models cannot solve."""
    deck = (ngspice.header("ss", 27) + "I1 0 g 20n\nX1 g g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20\n"
            + ".control\nop\n" + ngspice.emit("v", "v(g)") + ".endc\n.end\n")
    with pytest.raises(sizing.SizingError) as refused:
        sizing._run(ngspice.run, deck, tmp_path_factory.mktemp("unsimulable"))
    return refused.value


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return runs.sized(tmp_path_factory.mktemp("sizing"))


def synthetic_fit(v_tn=0.45, slope=0.038, rise=(0.0, 0.06, 0.12, 0.18, 0.24)):
    return DiodeFit("tt", 27, UNIT, slope, slope / 0.02586, 0.02586, v_tn, 50e-9, rise)


# Fig. 5 of the paper

def test_exponential_steps_constant_and_linear_steps_grow(tmp_path):
    exponential, linear = sizing.figure5(tmp_path)
    mean = sum(exponential) / len(exponential)
    assert 9e-3 < mean < 11e-3
    assert (max(exponential) - min(exponential)) / mean <= 0.02
    assert all(b > a for a, b in zip(linear, linear[1:]))
    assert linear[-1] > 2 * linear[0]


# the fit against hand figures and a second simulation

def test_thermal_voltage_matches_kt_over_q(fitted):
    hand = BOLTZMANN_OVER_CHARGE * (27 + KELVIN)
    assert hand == pytest.approx(25.86e-3, abs=0.01e-3)
    assert fitted[27].v_th == pytest.approx(hand, rel=0.01)


def test_slope_body_and_threshold_against_a_second_simulation(tmp_path, fitted):
    item = fitted[27]
    deck = (ngspice.header("tt", 27)
            + "I1 0 a 10n\nX1 a a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n"
            + "I2 0 b 20n\nX2 b b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n"
            + "VS s 0 0.6\nI3 0 c 20n\nX3 c c s 0 sky130_fd_pr__nfet_01v8 w=4 l=1\n"
            + ".control\nop\n" + ngspice.emit("a", "v(a)") + ngspice.emit("b", "v(b)")
            + ngspice.emit("c", "v(c)-v(s)") + ".endc\n.end\n")
    values = ngspice.run(deck, tmp_path)
    a, b, c = values["a"][0], values["b"][0], values["c"][0]

    n_two_currents = (b - a) / (item.v_th * math.log(2))
    assert n_two_currents == pytest.approx(item.n, rel=0.03)
    assert item.v_gs(20e-9) == pytest.approx(b, abs=1e-3)
    assert item.v_gs(20e-9, source=0.6) == pytest.approx(c, abs=1e-3)
    assert 0.1 < item.body < 0.35


# bounds

def test_worst_picks_the_same_key_in_either_order():
    for figures in ({"ss": 1.0, "fs": 2.0}, {"fs": 2.0, "ss": 1.0}):
        assert sizing.worst(figures) == "fs"
        assert sizing.worst(figures, largest=False) == "ss"
    assert sizing.worst({"tt": 1.0, "ff": 1.0}) == "ff"
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


def test_overlap_shortfall_takes_the_worst_window_in_either_order():
    # level 0 misses by 5 mV, level 1 by 2 mV; the worst is the same however they lie
    first = [(0.50, 0.795), (0.80, 1.098), (1.10, 1.30)]
    second = [(0.50, 0.798), (0.80, 1.095), (1.10, 1.30)]
    assert sizing.overlap_shortfall(first, 0) == pytest.approx(0.005)
    assert sizing.overlap_shortfall(second, 0) == pytest.approx(0.005)


def window_readings(floors, tops, short_tops, bits=3):
    """Block readings of one case from the floor, top and MSB-clear top of each level."""
    from camref.search import Code

    readings = {}
    for r, (floor, top, short) in enumerate(zip(floors, tops, short_tops)):
        readings[Code(r, 0, 0)] = floor
        readings[Code(r, sizing.MEDIUM_BITS, 2 ** bits - 1)] = top
        readings[Code(r, sizing.MEDIUM_BITS, 2 ** (bits - 1) - 1)] = short
    return readings


def test_block_windows_cap_the_top_at_headroom():
    readings = window_readings([0.4, 0.8, 1.2, 1.6], [0.85, 1.25, 1.45, 1.9], [0.6, 1.0, 1.3, 1.7])
    assert sizing.block_window_list(readings, 3) == [(0.4, 0.85), (0.8, 1.25), (1.2, 1.4),
                                                     (1.6, 1.4)]
    assert sizing.block_window_list(readings, 3, short=True)[0] == (0.4, 0.6)


@pytest.mark.parametrize("gap", [6.01e-3, 5.99e-3])
def test_short_gap_just_either_side_of_its_limit(gap):
    # level 0 without its MSB tops out `gap` under level 1's floor, at one case only
    wide = window_readings([0.4, 0.8, 1.21, 1.6], [0.85, 1.25, 1.45, 1.9],
                           [0.8 - gap, 1.2, 1.3, 1.7])
    narrow = window_readings([0.4, 0.8, 1.21, 1.6], [0.85, 1.25, 1.45, 1.9],
                             [0.799, 1.2, 1.3, 1.7])
    for cases in ({("fs", -20, "low"): wide, ("tt", 27, "nominal"): narrow},
                  {("tt", 27, "nominal"): narrow, ("fs", -20, "low"): wide}):
        found, case = sizing.short_gap(cases, 3)
        assert found == pytest.approx(gap)
        assert case == ("fs", -20, "low")
        if gap > sizing.SHORT_GAP:
            assert sizing.check_short_gap(cases, 3)[0] == pytest.approx(gap)
        else:
            with pytest.raises(sizing.SizingError, match="5.99 mV|6.0 mV"):
                sizing.check_short_gap(cases, 3)


def test_block_readings_missing_a_code_fail():
    readings = window_readings([0.4, 0.8, 1.21, 1.6], [0.85, 1.25, 1.45, 1.9], [0.6, 1.0, 1.3, 1.7])
    del readings[next(iter(readings))]
    with pytest.raises(KeyError):
        sizing.block_window_list(readings, 3)


def test_step_just_past_each_limit_is_refused():
    sizing.check_steps({("tt", 27): [0.006, 0.014]})
    with pytest.raises(sizing.SizingError, match="14.01 mV"):
        sizing.check_steps({("tt", 27): [0.009, 0.01401]})
    with pytest.raises(sizing.SizingError, match="5.99 mV"):
        sizing.check_steps({("fs", -20): [0.00599, 0.009]})


def test_switch_sum_just_past_half_an_lsb_is_refused():
    assert sizing.check_switch_sum(8, 0.5 / 6 * 100e3, 100e3) == pytest.approx(0.5)
    with pytest.raises(sizing.SizingError, match="0.501"):
        sizing.check_switch_sum(8, 0.501 / 6 * 100e3, 100e3)


def test_floor_just_past_its_limit_is_refused():
    sizing.check_floor({("ss", -20): [0.49, 0.5]})
    with pytest.raises(sizing.SizingError, match="0.4901"):
        sizing.check_floor({("fs", -20): [0.4901, 0.5]})


def test_medium_levels_rise_by_omega_steps_by_hand():
    item = synthetic_fit()
    ratio_step = sizing.omega(0.009, item.slope)
    bank = [(item, r) for r in [2.0] + sizing.exponential_ratios(2.0, ratio_step)]
    levels = sizing.medium_levels(bank[0], bank[1:], 20e-9)
    assert sizing.steps(levels) == pytest.approx([0.009] * 5, abs=1e-6)


def test_core_drop_is_slope_ln_k_less_body_rise():
    item = synthetic_fit()
    drop = sizing.core_drop(item)
    assert drop + item.lift(drop) == pytest.approx(item.slope * math.log(sizing.K), abs=1e-9)
    assert drop < item.slope * math.log(sizing.K)


# failures that must be clear

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run(ngspice.header("tt", 27) + ".end\n", tmp_path / "run")


@pytest.mark.parametrize("line", ["camref_v = 1.2.3", "camref_v = nan", "camref_v 0.5",
                                  "camref_v = "])
def test_garbled_line_fails(line):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse([line])


def test_model_error_fails(unsimulable):
    assert isinstance(unsimulable.__cause__, ngspice.NgspiceError)
    assert "ngspice failed" in str(unsimulable.__cause__)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        ngspice.header("tt", 27, "nokit")
    with pytest.raises(KitError, match="nokit"):
        sizing.size(tmp_path, kit="nokit")
    with pytest.raises(KitError, match="corner"):
        ngspice.header("xx", 27)


def test_sizes_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizes file"):
        sizing.load(tmp_path / "sizes.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[fine\nbits = 8\n")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(garbled)
    short = tmp_path / "short.toml"
    short.write_text(sizing.SIZES.read_text().replace("bits = 8", "bits = 0"))
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.load(short)


def test_committed_sizes_load():
    sizes = sizing.load()
    assert sizes["fine"]["bits"] >= 3
    assert len(sizes["medium"]["parallel"]) == 5


# the committed sizes and document against the sizing on the stored runs of tests/cases, which
# the tests below rerun at tt, all but the reference's 100 mismatch copies

def test_sizing_on_the_stored_runs_reproduces_the_committed_files(sized):
    assert sizing.sizes_toml(sized) == sizing.SIZES.read_text()
    assert sizing.document(sized) == sizing.DOCUMENT.read_text()


def test_stored_runs_are_refused_for_other_sizes(tmp_path, monkeypatch):
    monkeypatch.setattr(choose, "MIRROR", Device(3.75, 6.0, "pfet"))
    with pytest.raises(runs.StaleCases, match="mismatch"):
        runs.sized(tmp_path)


def test_stored_runs_are_refused_with_the_resistor_corners_swapped(tmp_path):
    copy = runs.patched_copy(runs.CASES / "resistor_corners_swapped.patch", tmp_path / "copy")
    replay = runs.replay_in(copy, "sized", tmp_path / "sizing")
    assert replay.returncode != 0
    assert "StaleCases" in replay.stderr
    assert re.search(r"another model header at .*resistor (low|high)", replay.stderr), \
        replay.stderr[-2000:]


# model headers of the stored runs

LOW = {"corner": "tt", "temperature": 27, "kit": KIT, "mismatch": False, "seed": 1,
       "resistor": "low"}


def kit_copy(real, folder):
    """A PDK root whose combined model library is a copy of the one in `real`, the rest linked."""
    real = Path(real) / KIT
    kit = Path(folder) / KIT
    (kit / "libs.tech").mkdir(parents=True)
    for name in os.listdir(real):
        if name != "libs.tech":
            (kit / name).symlink_to(real / name)
    for name in os.listdir(real / "libs.tech"):
        if name != "combined":
            (kit / "libs.tech" / name).symlink_to(real / "libs.tech" / name)
    shutil.copytree(real / "libs.tech" / "combined", kit / "libs.tech" / "combined")
    return Path(folder)


def digests(root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(root))
    return [runs.header_digest(ngspice.header(**LOW)),
            runs.header_digest(ngspice.header("tt", 27))]


def test_header_digest_holds_the_kit_path_as_pdk_root(tmp_path, monkeypatch):
    (tmp_path / KIT).symlink_to(pdk_root() / KIT)
    here = ngspice.header(**LOW)
    found = runs.header_digest(here)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    there = ngspice.header(**LOW)
    assert here != there
    assert runs.header_digest(there) == found


def test_header_digest_follows_the_kit_files_it_names(tmp_path, monkeypatch):
    real = pdk_root()
    first = digests(real, monkeypatch)
    assert first[0] != first[1]
    assert digests(kit_copy(real, tmp_path / "same"), monkeypatch) == first

    # a file two includes down, at both resistor corners
    combined = kit_copy(real, tmp_path / "changed") / KIT / "libs.tech" / "combined"
    with open(combined / "corners" / "tt" / "nonfet.spice", "a") as file:
        file.write("* changed\n")
    changed = digests(tmp_path / "changed", monkeypatch)
    assert changed[0] != first[0] and changed[1] != first[1]

    # a file in another section of the library
    combined = kit_copy(real, tmp_path / "other") / KIT / "libs.tech" / "combined"
    with open(combined / "continuous" / "parameters_fet_ss.spice", "a") as file:
        file.write("* changed\n")
    assert digests(tmp_path / "other", monkeypatch)[1] == first[1]


def test_header_naming_a_missing_or_garbled_kit_file_fails(tmp_path, monkeypatch):
    combined = kit_copy(pdk_root(), tmp_path) / KIT / "libs.tech" / "combined"
    (combined / "corners" / "tt" / "nonfet.spice").unlink()
    with pytest.raises(KitError, match="missing kit file"):
        digests(tmp_path, monkeypatch)
    with pytest.raises(KitError, match="no section nosuch"):
        runs.header_digest(f".lib {ngspice.library()} nosuch\n")


def test_stored_run_with_another_or_no_model_header_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "CASES", tmp_path)
    call = json.dumps(LOW, sort_keys=True)
    made = runs.header_digest(ngspice.header(**LOW))
    swapped = runs.header_digest(ngspice.header(**dict(LOW, resistor="high")))
    for headers, refusal in [({call: made}, None),
                             ({call: swapped}, "another model header at .*resistor low"),
                             ({}, "without its model headers")]:
        runs.write("small", [("fit", "{}", headers, 1.0)])
        if refusal is None:
            assert runs.load("small") == {("fit", "{}"): 1.0}
        else:
            with pytest.raises(runs.StaleCases, match=refusal):
                runs.load("small")
    runs.write("small", [("fit", "{}", {json.dumps(dict(LOW, corner="xx")): made}, 1.0)])
    with pytest.raises(KitError, match="corner"):
        runs.load("small")


def test_recorded_runs_note_the_headers_of_their_worker_threads():
    def point(corner, resistor):
        return ngspice.header(corner, 27, resistor=resistor)

    def corners(names, resistor, folder=None, jobs=2):
        with ThreadPoolExecutor(jobs) as pool:
            return list(pool.map(point, names, [resistor] * len(names)))

    study = types.SimpleNamespace(corners=corners, idle=lambda folder=None: 0)
    with runs.recording(study, ["corners"]) as recorded:
        with ThreadPoolExecutor(2) as pool:
            for future in [pool.submit(study.corners, ("tt", "ff"), "low"),
                           pool.submit(study.corners, ("ss",), "high")]:
                future.result()
    noted = {json.dumps(json.loads(key)["items"][0][1]): sorted(
        (json.loads(call)["corner"], json.loads(call)["resistor"]) for call in headers)
        for _, key, headers, _ in recorded}
    assert noted == {'{"tuple": ["tt", "ff"]}': [("ff", "low"), ("tt", "low")],
                     '{"tuple": ["ss"]}': [("ss", "high")]}
    with pytest.raises(KitError, match="no model header"):
        with runs.recording(study, ["idle"]):
            study.idle()


def test_generator_holds_ngspice_to_its_count(monkeypatch):
    running, most = [0], [0]
    lock, pair = threading.Lock(), threading.Barrier(2, timeout=60)

    def run(deck, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        pair.wait()
        with lock:
            running[0] -= 1

    class Session:
        def __init__(self, deck, folder):
            pass

        def close(self):
            pass

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(ngspice, "Session", Session)
    with runs.bounded_ngspice(2):
        with ThreadPoolExecutor(4) as pool:
            list(pool.map(lambda index: ngspice.run("", index), range(8)))
        assert most[0] == 2

        # a session holds its place until it is closed
        sessions = [ngspice.Session("", 0), ngspice.Session("", 1)]
        opened = threading.Event()
        third = threading.Thread(target=lambda: (ngspice.Session("", 2), opened.set()))
        third.start()
        assert not opened.wait(0.5)
        sessions[0].close()
        assert opened.wait(60)
        third.join()
    assert ngspice.run is run and ngspice.Session is Session


def test_stored_fits_against_a_fresh_fit_at_tt(fresh_fits):
    assert len(fresh_fits) == 2
    for arguments, fits, fresh in fresh_fits:
        assert len(fresh) == 3 * len(arguments["devices"])
        for item in fresh:
            assert runs.close(fits[(item.corner, item.temperature, item.device)], item)


def test_stored_kit_figures_against_a_fresh_run_at_tt(tmp_path):
    (arguments, figures), = runs.stored_runs("sizing", "measure_kit")
    fresh = sizing.measure_kit(folder=tmp_path, **dict(arguments, corners=("tt",)))
    at_tt = {key: value for key, value in figures.items() if key[1] == "tt"}
    assert at_tt and runs.close(at_tt, {key: fresh[key] for key in at_tt})


@pytest.mark.parametrize("name", ["mismatch", "trim_bank"])
def test_stored_run_at_tt_27_against_a_fresh_one(tmp_path, name):
    (arguments, stored), = runs.stored_runs("sizing", name)
    assert runs.close(stored, getattr(choose, name)(folder=tmp_path, **arguments))


@pytest.mark.parametrize("name", ["reference_currents", "block_windows"])
def test_stored_corner_points_against_a_fresh_run_at_tt_27(tmp_path, name):
    (arguments, stored), = runs.stored_runs("sizing", name)
    fresh = getattr(choose, name)(folder=tmp_path, **dict(arguments, cases=[POINT]))
    if name == "reference_currents":
        assert runs.close([found[POINT] for found in stored], [found[POINT] for found in fresh])
    else:
        assert runs.close(stored[POINT], fresh[POINT])


def test_hand_and_block_windows_agree(sized):
    figures = sized.figures
    hand = figures["hand_steps"][("tt", 27)]
    simulated = figures["simulated_steps"][("tt", 27, 0)]
    assert simulated == pytest.approx(hand, rel=0.05)
    assert len(figures["block_spare"]) == 45
    for case, spare in figures["block_spare"].items():
        assert spare == pytest.approx(figures["spare"][case], abs=5e-3)


def test_reference_spread_against_the_hand_sum(sized):
    # the drawn reference's 40 copies against the hand sum of the fitted coefficients: within
    # a quarter, and the margin carrying the larger of the two
    figures = sized.figures
    assert figures["sigma_simulated"] == pytest.approx(figures["sigma_bias"], rel=0.25)
    assert figures["sigma_margin"] == max(figures["sigma_simulated"], figures["sigma_bias"])
    assert 0.0 <= figures["mean_shift"] < 0.02


@pytest.mark.parametrize("values, message", [({"ia": [2e-8] * 3}, "3 of 100"),
                                             ({}, "0 of 100"),
                                             ({"ia": [2e-8] * 99 + [1e-12]}, "zero state")])
def test_reference_mismatch_run_that_prints_too_little_fails(tmp_path, monkeypatch, values,
                                                             message):
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: values)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.reference_mismatch(34, 13.81, sizing.Group(3.75, 8.0, 4, "pfet"), tmp_path)


@pytest.mark.parametrize("values, message", [({"ia": [2e-8]}, "no output current or drop"),
                                             ({"ia": [1e-12], "drop": [0.07]}, "zero state")])
def test_reference_run_that_prints_too_little_fails(tmp_path, monkeypatch, values, message):
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **keywords: values)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.reference_currents(34, 13.81, sizing.Group(3.75, 8.0, 4, "pfet"), tmp_path, jobs=1)


def test_reference_current_against_the_hand_model(sized):
    # the drawn reference within 5 % of I R = n v_th ln K less the body rise, and the low
    # resistor corner giving more current than the high one at every point
    figures = sized.figures
    for point in sizing.POINTS:
        assert figures["current"][point] == pytest.approx(figures["hand_current"][point], rel=0.05)
        assert figures["reference"][(*point, "low")] > figures["reference"][(*point, "high")]


def test_strip_resistance_against_the_kit_model_by_hand(sized):
    # 2000 ohm/sq over the effective length and width of a 0.35 um strip, plus two heads
    length = sized.strip_length
    hand = 2000 * (length - 0.0592) / 0.2712 + 2 * 188.2 / (0.2712 + 1.41)
    hand_27 = ((hand - 223.9) * (1 - 2.47e-3 * 2 + 2.7e-6 * 4)
               + 223.9 * (1 - 4.3e-4 * 2 - 1.3e-5 * 4))
    assert sized.figures["r_strip"][("tt", 27)] == pytest.approx(hand_27, rel=0.01)
    assert sized.figures["r_lsb"] == pytest.approx(hand_27, rel=0.01)

    # at 85 C the body loses 13.8 % by tc1 and tc2
    body_85 = (hand - 223.9) * (1 - 2.47e-3 * 60 + 2.7e-6 * 3600)
    assert sized.figures["r_strip"][("tt", 85)] == pytest.approx(body_85 + 223.9 * (
        1 - 4.3e-4 * 60 - 1.3e-5 * 3600), rel=0.01)


def test_mismatch_against_a_second_seed(tmp_path, sized):
    from camref.weak_inversion import mismatch

    core, _, _ = sized.figures["mismatch"]
    (again,), strip = mismatch([core.device], sized.figures["strip_mismatch"].length, tmp_path,
                               seed=23)
    assert again.sigma_pair == pytest.approx(core.sigma_pair, rel=0.35)
    assert strip.sigma_pair == pytest.approx(sized.figures["strip_mismatch"].sigma_pair, rel=0.35)


def test_recovered_singular_matrix_is_not_a_failure():
    lines = ["Warning: singular matrix:  check node xdut.xfine.t1", "",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "camref_vref = 4.8650612579e-01"]
    assert ngspice.parse(lines) == {"vref": [0.48650612579]}
    assert ngspice.parse(["Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
                          "Note: Source stepping completed", "camref_vref = 0.5"]) == {"vref": [0.5]}
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse(["doAnalyses: iteration limit reached", "run simulation(s) aborted"])


def test_a_size_that_cannot_be_simulated_is_refused(unsimulable):
    assert "could not be simulated" in str(unsimulable)
