import math

import numpy as np
import pytest

from camref import bench, codes, crossings, ngspice
from camref.blocks.generator import Block
from camref.crossings import CrossingError

ROWS = crossings.limits()
CASE = crossings.CASES[0]


# limits of the specification

def test_limits_of_the_specification():
    assert ROWS["bias_current"] == (10, 40)
    assert ROWS["medium_step"] == (6, 14)
    assert ROWS["startup"] == (None, 2)


@pytest.mark.parametrize("text", [None, "[[spec]\n", "[[spec]]\nname = \"coverage\"\nmax = 3\n",
                                  "[[spec]]\nname = \"bias_current\"\nunit = \"nA\"\n",
                                  "[[spec]]\nname = \"bias_current\"\nmax = \"40\"\n"])
def test_missing_or_garbled_specification_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CrossingError):
        crossings.limits(path)


@pytest.mark.parametrize("value, low, high, expected", [
    (9.999, 10, 40, "fail"), (10.0, 10, 40, "pass"), (40.0, 10, 40, "pass"),
    (40.001, 10, 40, "fail"), (3.0, None, 3, "pass"), (3.001, None, 3, "fail"),
    (5.999, 6, None, "fail"), (6.0, 6, None, "pass")])
def test_verdict_just_either_side_of_a_limit(value, low, high, expected):
    assert crossings.verdict(value, low, high) == expected


@pytest.mark.parametrize("value, low, high", [(None, 10, 40), ("12", 10, 40), (math.nan, 10, 40),
                                              (12.0, None, None), (12.0, "x", 40)])
def test_verdict_on_a_missing_value_or_limit_fails(value, low, high):
    with pytest.raises(CrossingError):
        crossings.verdict(value, low, high)


@pytest.mark.parametrize("values", [[1.0, 2.0, 1.5], [2.0, 1.0, 1.5]])
def test_extremes_in_either_order(values):
    assert crossings.extremes(values) == (1.0, 2.0)


@pytest.mark.parametrize("values", [[], [1.0, math.inf], [1.0, None]])
def test_extremes_of_nothing_or_garbage_fail(values):
    with pytest.raises(CrossingError):
        crossings.extremes(values)


# output resistance and load

def test_output_resistance_from_two_points_in_either_order():
    first, second = (-100e-12, 1.2), (100e-12, 1.2044)
    assert crossings.output_resistance(first, second) == pytest.approx(22e6)
    assert crossings.output_resistance(second, first) == pytest.approx(22e6)


@pytest.mark.parametrize("first, second", [((1e-10, 1.2), (1e-10, 1.21)),
                                           ((-1e-10, 1.21), (1e-10, 1.2)),
                                           ((-1e-10, math.nan), (1e-10, 1.2)),
                                           ((-1e-10, "1.2"), (1e-10, 1.2))])
def test_output_resistance_without_a_usable_slope_fails(first, second):
    with pytest.raises(CrossingError):
        crossings.output_resistance(first, second)


def test_largest_load_for_one_millivolt():
    assert crossings.largest_load(20e6) == pytest.approx(50e-12)
    assert crossings.largest_load(10e6) > crossings.largest_load(20e6)


@pytest.mark.parametrize("resistance", [0.0, -1e6, math.nan, None])
def test_largest_load_of_a_bad_resistance_fails(resistance):
    with pytest.raises(CrossingError):
        crossings.largest_load(resistance)


# settling after the supply is back

def wave(last_outside, level, back=1e-3, end=5e-3):
    """vref at 1.2 V with a dip, `level` times the final value until `last_outside`."""
    times = np.array([0.0, back - 1e-4, back, last_outside, last_outside + 1e-6, end])
    values = np.array([1.2, 0.2, 0.5, 1.2 * level, 1.2, 1.2])
    return times, values


@pytest.mark.parametrize("last_outside, expected", [(2.999e-3, "pass"), (3.002e-3, "fail")])
def test_settle_after_a_dip_just_either_side_of_the_limit(last_outside, expected):
    times, values = wave(last_outside, 1.0101)
    settle, settled = crossings.settle_after(times, values, 1.2, 1e-3)
    assert settled
    assert crossings.verdict(settle * 1e3, *ROWS["startup"]) == expected


def test_settle_counts_from_the_supply_coming_back():
    times, values = wave(2e-3, 1.0099)
    settle, settled = crossings.settle_after(times, values, 1.2, 1e-3)
    assert settled and settle == pytest.approx(1e-3)


def test_waveform_that_ends_outside_the_band_has_not_settled():
    times = np.array([0.0, 1e-3, 5e-3])
    values = np.array([1.2, 0.0, 0.01])
    settle, settled = crossings.settle_after(times, values, 1.2, 1e-3)
    assert not settled and settle == pytest.approx(4e-3)


@pytest.mark.parametrize("times, values, back", [
    ([0.0, 1e-3, 2e-3], [1.2, 1.2], 1e-3),
    ([0.0, 1e-3, 2e-3], [1.2, math.nan, 1.2], 1e-3),
    ([0.0, 2e-3, 1e-3], [1.2, 1.2, 1.2], 1e-3),
    ([0.0, 1e-3, 2e-3], [1.2, 1.2, 1.2], 2e-3),
    ([0.0, 1e-3, 2e-3], [1.2, 1.2, 1.2], None),
    ([0.0], [1.2], 0.0)])
def test_settle_on_a_garbled_waveform_fails(times, values, back):
    with pytest.raises(CrossingError):
        crossings.settle_after(times, values, 1.2, back)


def test_dip_comes_back_after_its_length_and_two_edges():
    points = crossings.dip_wave(0.6)
    assert points[-1] == pytest.approx((crossings.DIP_START + 2 * crossings.EDGE
                                        + crossings.DIP_LENGTH, 1.8))
    assert min(volts for _, volts in points[2:]) == 0.6


# figures of a case

def results(ibias, settle=0.5e-3, settled=True, calibration_error=False):
    calibration = ({"error": "ngspice failed"} if calibration_error else
                   {"ibias": ibias, "idd": [90e-9, 120e-9], "errors": [1e-3, -2.5e-3],
                    "steps": [7e-3, 12e-3]})
    return {("calibration", CASE.key): calibration,
            ("startup", CASE.key): {"settle": settle, "settled": settled, "final": 1.2,
                                    "last": 1.2}}


@pytest.mark.parametrize("ibias", [[9.9e-9, 20e-9], [20e-9, 9.9e-9]])
def test_case_takes_the_least_bias_current_in_either_order(ibias):
    figures = crossings.case_figures(results(ibias), CASE, ROWS)
    assert figures["bias_current"] == ("9.90 to 20.00", "fail")
    assert figures["supply_current"] == ("120.0", "pass")
    assert figures["coverage"] == ("2.50", "pass")
    assert figures["medium_step"] == ("7.00 to 12.00", "pass")


@pytest.mark.parametrize("ibias", [[40.1e-9, 20e-9], [20e-9, 40.1e-9]])
def test_case_takes_the_largest_bias_current_in_either_order(ibias):
    assert crossings.case_figures(results(ibias), CASE, ROWS)["bias_current"][1] == "fail"


def test_case_that_did_not_run_or_settle_fails():
    figures = crossings.case_figures(results([], calibration_error=True, settled=False,
                                             settle=4e-3), CASE, ROWS)
    assert {judged for _, judged in figures.values()} == {"fail"}
    assert figures["startup"][0].startswith("not settled")


def test_power_up_row_that_did_not_settle_before_the_dip_fails():
    answers = {}
    for corner, temperature in crossings.POWER_POINTS:
        for ramp in crossings.RAMPS:
            answers[("ramp", corner, temperature, ramp)] = {"settle": 1e-4, "settled": True}
        for level in crossings.DIP_LEVELS:
            answers[("dip", corner, temperature, level)] = {"settle": 1e-4, "settled": True,
                                                            "ready": level != 0.0}
    rows = crossings.power_rows(answers, ROWS)
    assert [judged for *_, label, _, judged in rows if label == "dip to 0 V"] == ["fail"] * 3
    assert all(judged == "pass" for *_, label, _, judged in rows if label != "dip to 0 V")


# output resistance against an ac analysis at tt and 27 C

@pytest.mark.slow
def test_output_resistance_against_an_ac_analysis(tmp_path):
    block = Block.from_sizes()
    code = codes.load()[crossings.HELD_TARGET]
    figure = crossings.resistance_run(block, code, "tt", 27, tmp_path / "probe", "sky130A")
    sizes = crossings.sizes_of(block)
    deck = bench.deck(ngspice.header("tt", 27), block.netlist(), code, sizes, title="ac",
                      extra=("IPROBE 0 vref dc 0 ac 1",))
    deck = deck.replace(".end\n", ".control\nac lin 1 1m 1m\n" + ngspice.emit("z", "mag(v(vref))")
                        + ".endc\n.end\n")
    impedance = ngspice.run(deck, tmp_path / "ac")["z"][0]
    assert figure["resistance"] == pytest.approx(impedance, rel=0.1)
    assert 5e6 < figure["resistance"] < 50e6
