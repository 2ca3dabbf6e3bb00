import hashlib
import math
import re
import shutil
import time
from pathlib import Path

import pytest

from camref import codes, model_fit, ngspice, symbol
from camref.model_fit import (LOAD, REFERENCE, TEMPERATURES, FitBench, FitError,
                              ModelBench, Point, at, check_resistance, compile_model, fit, fold,
                              in_temperature, knee, quadratic, soft_min, spans, window_codes,
                              worst_code)
from camref.search import HEADROOM, SUPPLY, Code, Memo, Reading, netlist_bits

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "veriloga" / "camref.va"
EXTRACTED = ROOT / "build" / "extracted" / "camref.spice"
SIZES = (8, 3, 5)

# a made-up block: floor, lsb and curvature of each window as quadratics in T - 27
LSB = (2.5e-3, 8.4e-6, 2.7e-9)
CURVATURE = (-2.6e-7, -1.5e-9, -1.9e-12)
IBIAS = (19.85e-9, 1.15e-10, 2.5e-13)
IREF = (19.86e-9, 1.15e-10, 2.5e-13)
IDD = (79.4e-9, 4.6e-10, 1.0e-12)
TOPS = {(coarse, medium): (255, 200, 30)[coarse] for coarse in range(3) for medium in range(6)}
ROUT = {0: (1.9e6, 1.2e5), 1: (4.0e6, 1.4e5), 2: (6.5e6, 1.75e5)}


def floor_of(coarse, medium):
    return (0.35 + 0.45 * coarse + 0.009 * medium, -1.0e-3 - 0.6e-3 * coarse, 5.5e-7)


def made_up(code, temperature):
    floor, lsb, curvature = (at(values, temperature) for values in
                             (floor_of(code.coarse, code.medium), LSB, CURVATURE))
    return floor + code.fine * (lsb + code.fine * curvature)


def made_up_point(temperature, tops=None):
    surveyed = tops is None
    tops = TOPS if surveyed else tops
    point = Point(temperature, {code: made_up(code, temperature) for code in window_codes(tops)},
                  at(IBIAS, temperature), at(IREF, temperature), at(IDD, temperature), tops=tops)
    if surveyed:
        point.rout = dict(ROUT)
        point.rout_checks = [(Code(1, 3, 130), 22.2e6, 22.9e6)]
        point.knee = 0.12
        point.drop = 0.005
    return point


def made_up_model():
    points = {temperature: made_up_point(temperature) for temperature in TEMPERATURES}
    return fit(points, SIZES, "build/extracted/camref.spice", "0" * 64)


def block_ports():
    return [port.replace("[", "_").rstrip("]") for port in symbol.read_ports()]


# the fit's algebra

@pytest.mark.parametrize("fines", [(0, 128, 255), (0, 64, 128, 191, 255), (200, 0, 100)])
def test_quadratic_recovered_exactly(fines):
    truth = (0.4123, 2.517e-3, -2.61e-7)
    points = {fine: truth[0] + fine * (truth[1] + fine * truth[2]) for fine in fines}
    assert quadratic(points) == pytest.approx(truth, rel=1e-9)


def test_quadratic_needs_three_codes():
    with pytest.raises(FitError, match="three fine codes"):
        quadratic({0: 0.35, 255: 0.98})
    with pytest.raises(FitError, match="not finite"):
        quadratic({0: 0.35, 128: math.nan, 255: 0.98})


def test_temperature_quadratic_through_three_points_in_either_order():
    truth = (1.2, -1.3e-3, 4.0e-7)
    values = {temperature: at(truth, temperature) for temperature in TEMPERATURES}
    backwards = dict(reversed(list(values.items())))
    assert list(backwards) != list(values)
    assert in_temperature(values) == pytest.approx(truth, rel=1e-9)
    assert in_temperature(backwards) == pytest.approx(truth, rel=1e-9)
    for temperature, value in values.items():
        assert at(in_temperature(values), temperature) == pytest.approx(value, abs=1e-15)


def test_temperature_quadratic_needs_three_temperatures():
    with pytest.raises(FitError, match="three temperatures"):
        in_temperature({-20: 1.0, 85: 1.1})


def test_coefficients_of_unequal_windows_keep_their_order():
    model = made_up_model()
    for window in ((0, 0), (1, 3), (2, 5)):
        assert model.windows[window].floor == pytest.approx(floor_of(*window), rel=1e-7)
        assert model.windows[window].lsb == pytest.approx(LSB, rel=1e-6)
        assert model.windows[window].curvature == pytest.approx(CURVATURE, rel=1e-5)
    assert model.windows[0, 0].floor[0] < model.windows[1, 0].floor[0] < model.windows[2, 0].floor[0]


def test_model_passes_through_every_reading():
    model = made_up_model()
    assert len(model.readings) == 3 * 3 * len(TOPS)
    for (coarse, medium, fine, temperature), value in model.readings.items():
        held = soft_min(value, SUPPLY - model.drop, model.scale)
        assert value - held < 0.1e-6
        assert model.level(Code(coarse, medium, fine), temperature) == pytest.approx(held, abs=1e-12)


def test_currents_add_up_to_the_supply_at_every_temperature():
    model = made_up_model()
    for temperature in TEMPERATURES:
        total = sum(at(values, temperature) for values in (model.ibias, model.iref, model.rest))
        assert total == pytest.approx(at(IDD, temperature), rel=1e-9)


def test_coarse_level_above_the_fitted_ones_is_drawn_on():
    model = made_up_model()
    drawn = model.windows[3, 2]
    assert not drawn.read and drawn.top == TOPS[2, 2]
    step = [high - low for high, low in zip(floor_of(2, 2), floor_of(1, 2))]
    assert drawn.floor == pytest.approx([a + b for a, b in zip(floor_of(2, 2), step)], rel=1e-6)


def test_above_the_top_the_window_runs_on_its_tangent():
    model = made_up_model()
    top = TOPS[1, 0]
    slope = model.level(Code(1, 0, top), 27) - model.level(Code(1, 0, top - 1), 27)
    above = model.level(Code(1, 0, top + 10), 27) - model.level(Code(1, 0, top), 27)
    assert above == pytest.approx(10 * (slope + 2 * CURVATURE[0] * 0.5), rel=1e-3)


def test_vref_is_held_under_the_supply():
    model = made_up_model()
    assert model.level(Code(3, 5, 255), 27) < SUPPLY - model.drop
    assert model.level(Code(3, 5, 255), 27) > SUPPLY - model.drop - 2 * model.scale


def test_fit_refuses_other_temperatures():
    points = {temperature: made_up_point(temperature) for temperature in (-20, 27, 60)}
    with pytest.raises(FitError, match="not at"):
        fit(points, SIZES, "netlist", "0" * 64)


def test_fit_refuses_a_window_that_falls_with_the_fine_code():
    points = {temperature: made_up_point(temperature) for temperature in TEMPERATURES}
    points[85].vref[Code(1, 2, 200)] = points[85].vref[Code(1, 2, 0)] - 0.01
    with pytest.raises(FitError, match=r"window \(1, 2\) at 85 C"):
        fit(points, SIZES, "netlist", "0" * 64)


# knee, fold and the soft ceiling

@pytest.mark.parametrize("order", [1, -1])
def test_knee_between_the_readings_that_straddle_it(order):
    sweep = dict(list({0.3: 1.0, 0.2: 0.995, 0.1: 0.985, 0.05: 0.9}.items())[::order])
    assert knee(sweep, 1.0) == pytest.approx(0.15)


def test_knee_just_past_the_sweep():
    assert knee({0.3: 1.0, 0.06: 0.9899}, 1.0) == pytest.approx(0.06 + 0.24 * 0.0001 / 0.0101)
    with pytest.raises(FitError, match="does not fall by 1%"):
        knee({0.3: 1.0, 0.06: 0.9901}, 1.0)
    with pytest.raises(FitError, match="already fallen"):
        knee({0.3: 0.9899, 0.06: 0.5}, 1.0)
    with pytest.raises(FitError, match="not positive"):
        knee({0.3: 1.0, 0.06: 0.5}, 0.0)


def test_fold_meets_its_tangent_at_zero():
    scale = 0.026
    assert fold(0.0, scale) == 0.0
    step = 1e-9
    assert (fold(step, scale) - fold(-step, scale)) / (2 * step) == pytest.approx(1 / scale,
                                                                                  rel=1e-6)
    assert fold(0.3, scale) == pytest.approx(1.0, abs=1e-4)
    assert fold(0.12, scale) == pytest.approx(1 - math.exp(-0.12 / scale))


@pytest.mark.parametrize("low, high", [(1.2, 1.795), (1.795, 1.2)])
def test_soft_min_in_either_order(low, high):
    assert soft_min(low, high, 0.026) == pytest.approx(min(low, high), abs=1e-9)
    assert soft_min(low, high, 0.026) == pytest.approx(soft_min(high, low, 0.026), abs=1e-15)
    assert soft_min(1.5, 1.5, 0.026) == pytest.approx(1.5 - 0.026 * math.log(2))


def test_output_resistance_check_just_past_its_limit():
    check_resistance([(Code(1, 3, 130), 1.099e6, 1e6)])
    check_resistance([(Code(1, 3, 130), 0.901e6, 1e6)])
    for linear in (1.101e6, 0.899e6):
        with pytest.raises(FitError, match="more than 10% away"):
            check_resistance([(Code(1, 3, 130), linear, 1e6)])
    with pytest.raises(FitError, match="does not fall"):
        check_resistance([(Code(1, 3, 130), 1e6, -1e3)])


@pytest.mark.parametrize("first, second", [((1.0, 1.0003), (1.0, 0.9996)),
                                           ((1.0, 0.9996), (1.0, 1.0003))])
def test_worst_code_in_either_order(first, second):
    codes = [Code(0, 0, 1), Code(0, 0, 2)]
    pairs = dict(zip(codes, (first, second)))
    worst = codes[0] if abs(first[0] - first[1]) > abs(second[0] - second[1]) else codes[1]
    assert worst_code(pairs, codes) == worst
    assert worst_code(pairs, codes[::-1]) == worst
    with pytest.raises(FitError, match="no code"):
        worst_code(pairs, [])


# spans on a made-up block

def made_up_block(code):
    floors = (0.35, 0.80, 1.30, 1.85)
    slope = (2.5e-3, 3.0e-3, 3.6e-3, 4.0e-3)[code.coarse]
    vref = floors[code.coarse] + 0.009 * code.medium + code.fine * slope * (1 - 3e-4 * code.fine)
    return Reading(vref, 19.8e-9, 79.4e-9)


def test_spans_reach_the_headroom_and_no_further():
    memo = Memo(made_up_block)
    tops = spans(memo, SIZES)
    assert sorted({coarse for coarse, _ in tops}) == [0, 1, 2]
    assert all(tops[0, medium] == 255 for medium in range(6))
    for coarse in (1, 2):
        value = memo.known[Code(coarse, 0, tops[coarse, 0])].vref
        assert HEADROOM <= value <= HEADROOM + model_fit.TOP_REACH
        for medium in range(1, 6):
            assert abs(made_up_block(Code(coarse, medium, tops[coarse, medium])).vref
                       - HEADROOM) < 0.02
    assert all((3, medium, 0) not in memo.known for medium in range(6))


# files and commands

def fake_readings(header, netlist, sizes, folder, temperature, held, tops=None):
    assert sizes == SIZES and held == Code(1, 3, 130)
    return made_up_point(temperature, tops)


@pytest.fixture
def netlist_file(tmp_path):
    path = tmp_path / "camref.spice"
    path.write_text(f".subckt camref {' '.join(symbol.read_ports())}\n.ends\n")
    return path


def run(arguments, capsys):
    status = model_fit.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_missing_or_garbled_netlist_fails_in_one_line(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a b c sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00camref")
    for path, why in ((tmp_path / "none.spice", "no netlist"), (garbled, "no usable camref"),
                      (binary, "not text")):
        status, out, err = run(["--netlist", str(path), "--out", str(tmp_path / "out")], capsys)
        assert status == 1 and out == ""
        assert len(err.splitlines()) == 1 and why in err and err.startswith("model_fit failed")
    assert not (tmp_path / "out").exists()


def test_openvaf_missing_fails_in_one_line(tmp_path, capsys, monkeypatch, netlist_file):
    monkeypatch.setattr(model_fit, "read_temperature", fake_readings)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, out, err = run(["--netlist", str(netlist_file), "--out", str(tmp_path / "out"),
                            "--folder", str(tmp_path / "runs")], capsys)
    assert status == 1
    assert err == "model_fit failed: openvaf is not on PATH\n"


def test_openvaf_failure_fails_in_one_line(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text('`include "disciplines.vams"\nmodule broken(a);\n  real floor;\nendmodule\n')
    with pytest.raises(FitError) as caught:
        compile_model(source, tmp_path / "broken.osdi")
    message = str(caught.value)
    assert "\n" not in message and "\x1b" not in message and "openvaf failed" in message


def test_written_model_is_the_same_bytes_twice_and_says_what_made_it(tmp_path, capsys,
                                                                     monkeypatch, netlist_file):
    monkeypatch.setattr(model_fit, "read_temperature", fake_readings)
    written = []
    out = tmp_path / "out"
    for _ in range(2):
        status, _, err = run(["--netlist", str(netlist_file), "--out", str(out),
                              "--folder", str(tmp_path / "runs")], capsys)
        assert status == 0, err
        assert (out / "camref.osdi").is_file()
        written.append((out / "camref.va").read_bytes())
    assert written[0] == written[1]
    lines = written[0].decode().splitlines()
    digest = hashlib.sha256(netlist_file.read_bytes()).hexdigest()
    assert lines[0] == (f"// Generated by `python -m camref.model_fit --netlist {netlist_file} "
                        f"--out {out}` (make views); do not edit.")
    assert f"{netlist_file} (sha256 {digest})" in lines[1]
    assert "tt only" in lines[2] and "process corners" in lines[2]
    module = next(line for line in lines if line.startswith("module "))
    assert module == f"module camref({', '.join(block_ports())});"
    loaded = model_fit.load_model(out / "model.json")
    assert loaded.level(Code(1, 3, 130), 60) == made_up_model().level(Code(1, 3, 130), 60)


def test_garbled_fitted_model_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"windows": [}')
    with pytest.raises(FitError, match="cannot read the fitted model"):
        model_fit.load_model(path)
    with pytest.raises(FitError, match="no fitted model"):
        model_fit.load_model(tmp_path / "none.json")


def test_compiled_model_gives_its_own_evaluation(tmp_path):
    model = made_up_model()
    source = tmp_path / "camref.va"
    source.write_text(model_fit.verilog_a(model))
    compile_model(source, tmp_path / "camref.osdi")
    wanted = [Code(0, 0, 0), Code(0, 5, 255), Code(1, 3, 130), Code(1, 0, 230), Code(2, 2, 64),
              Code(3, 1, 17)]
    for temperature in (-20, 60):
        with ModelBench(tmp_path / "camref.osdi", tmp_path / f"model_{temperature}", SIZES,
                        temperature) as bench:
            for code in wanted:
                reading, iout = bench(code)
                assert reading.vref == pytest.approx(model.level(code, temperature), abs=1e-6)
            reading, iout = bench(Code(1, 3, 130))
            assert reading.ibias == pytest.approx(at(IBIAS, temperature), rel=1e-6)
            assert iout == pytest.approx(at(IREF, temperature), rel=1e-6)
            assert reading.idd == pytest.approx(at(IDD, temperature), rel=1e-6)
            loaded, _ = bench(Code(1, 3, 130), LOAD)
            assert (reading.vref - loaded.vref) / LOAD == pytest.approx(
                model.resistance(Code(1, 3, 130)), rel=1e-3)


# the committed model against the extracted block

def committed_top(text, coarse, medium):
    match = re.search(rf"if \(coarse == {coarse} && medium == {medium}\) begin\s+top = (\d+);",
                      text)
    if not match:
        pytest.fail(f"the committed model has no window ({coarse}, {medium})", pytrace=False)
    return int(match.group(1))


@pytest.mark.slow
def test_committed_model_against_the_extracted_block(tmp_path, capsys):
    start = time.monotonic()
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; `make extract` writes it", pytrace=False)
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH", pytrace=False)
    text = COMMITTED.read_text()
    digest = hashlib.sha256(EXTRACTED.read_bytes()).hexdigest()
    assert f"sha256 {digest}" in text.splitlines()[1], \
        "the committed model was fitted to another extracted netlist"
    compile_model(COMMITTED, tmp_path / "camref.osdi")
    extracted = EXTRACTED.read_text()
    sizes = netlist_bits(extracted)
    held = codes.load(bits=sizes[0], diodes=sizes[1], levels=sizes[2])[1.2]
    # a middle code that the fitter read, at a temperature away from the reference
    fitted = Code(1, 3, round(committed_top(text, 1, 3) / 2))
    results = {}
    for temperature, wanted in ((85, fitted), (REFERENCE, held)):
        with FitBench(ngspice.header("tt", temperature), extracted, tmp_path / f"block_{temperature}",
                      sizes, temperature) as block, \
                ModelBench(tmp_path / "camref.osdi", tmp_path / f"model_{temperature}", sizes,
                           temperature) as bench:
            real, modelled = block(wanted), bench(wanted)[0]
            results[temperature] = (wanted, modelled, real)
            if temperature == REFERENCE:
                real_loaded = block.loaded(wanted)
                modelled_loaded = bench(wanted, LOAD)[0]
    fitted_error = results[85][1].vref - results[85][2].vref
    held_error = results[REFERENCE][1].vref - results[REFERENCE][2].vref
    real_rout = (results[REFERENCE][2].vref - real_loaded.vref) / LOAD
    model_rout = (results[REFERENCE][1].vref - modelled_loaded.vref) / LOAD
    supply = results[REFERENCE][1].idd / results[REFERENCE][2].idd - 1
    with capsys.disabled():
        print(f"\n{fitted} at 85 C: model {fitted_error * 1e3:+.4f} mV from the block; "
              f"{held} at 27 C: {held_error * 1e3:+.4f} mV; output resistance model "
              f"{model_rout * 1e-6:.3f} MOhm, block {real_rout * 1e-6:.3f} MOhm; supply "
              f"{supply:+.3%}; {time.monotonic() - start:.1f} s")
    assert abs(fitted_error) <= 0.1e-3
    assert abs(held_error) <= 1e-3
    assert abs(model_rout - real_rout) <= 0.1 * real_rout
    assert abs(supply) <= 1e-3
