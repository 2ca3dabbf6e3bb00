import numpy as np
import pytest

from camref import oscillator_bench as bench
from camref.blocks.oscillator import Oscillator
from camref.characterise import BenchError

CAPACITANCE = 1.4e-12
LOW, HIGH = 0.45, 0.98
QUIET = 22.5e-9
TAIL = 5e-9


def waveforms(charge=2.5e-9, discharge=2.7e-9, delay=2e-6, capacitance=CAPACITANCE,
              run=bench.RUN, step=0.5e-6, stop_after=None):
    """A synthetic run: C_P charged from 0 after the ramp, turning `delay` after each
    threshold, clk high while discharging; the columns of the bench's transient."""
    times = np.arange(0, run + step / 2, step)
    cp = np.zeros_like(times)
    clk = np.zeros_like(times)
    drawn = np.zeros_like(times)
    voltage, high, turn = 0.0, False, None
    for index, time in enumerate(times):
        if index:
            dt = time - times[index - 1]
            if time > bench.RAMP and (stop_after is None or time < stop_after):
                voltage += (-discharge if high else charge) / capacitance * dt
            if turn is None and ((not high and voltage >= HIGH) or (high and voltage <= LOW)):
                turn = time + delay
            if turn is not None and time >= turn:
                high, turn = not high, None
        cp[index] = voltage
        clk[index] = bench.SUPPLY if high else 0.0
        drawn[index] = QUIET + (TAIL if high else charge)
    ib = np.full_like(times, 20e-9)
    return np.column_stack([times, clk, cp, np.full_like(times, HIGH), np.full_like(times, LOW),
                            -drawn, ib])


def test_an_ideal_ramp_follows_the_formula():
    result = bench.figures(waveforms(delay=0), CAPACITANCE)
    expected = CAPACITANCE * (HIGH - LOW) * (1 / 2.5e-9 + 1 / 2.7e-9)
    assert result.periods == 2
    assert result.period == pytest.approx(expected, rel=3e-3)
    assert result.formula_ratio == pytest.approx(1, abs=3e-3)
    assert result.charge == pytest.approx(2.5e-9, rel=1e-3)
    assert result.discharge == pytest.approx(2.7e-9, rel=1e-3)
    assert result.duty == pytest.approx(2.5 / 5.2, abs=3e-3)
    assert result.start == pytest.approx(CAPACITANCE * HIGH / 2.5e-9, rel=3e-3)


def test_a_wrong_capacitance_does_not_move_the_ratio():
    # the currents come from the ramps times the drawn C_P, so C_P cancels in the ratio
    right = bench.figures(waveforms(delay=0), CAPACITANCE)
    wrong = bench.figures(waveforms(delay=0), 2 * CAPACITANCE)
    assert wrong.formula_ratio == pytest.approx(right.formula_ratio, rel=1e-9)
    assert wrong.charge == pytest.approx(2 * right.charge, rel=1e-9)


def test_delays_show_in_the_formula_ratio():
    # 2 delays of 20 us a period of about 0.57 ms
    result = bench.figures(waveforms(delay=20e-6), CAPACITANCE)
    formula = CAPACITANCE * (HIGH - LOW) * (1 / 2.5e-9 + 1 / 2.7e-9)
    assert result.formula_ratio == pytest.approx(1 + 4 * 20e-6 / formula, abs=5e-3)


def test_supply_excludes_ib():
    result = bench.figures(waveforms(delay=0), CAPACITANCE)
    high_share = result.duty
    expected = QUIET - 20e-9 + high_share * TAIL + (1 - high_share) * 2.5e-9
    assert result.supply == pytest.approx(expected, rel=2e-3)


def test_a_stopped_oscillator_gives_the_run_length():
    result = bench.figures(waveforms(stop_after=0.3e-3), CAPACITANCE)
    assert result.period == bench.RUN and result.start == bench.RUN
    assert result.formula_ratio is None
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)
    bench.report(result, Out())
    text = "".join(lines)
    assert f"period_ms = {bench.RUN * 1e3:.6f}" in text and "formula_ratio" not in text


def test_a_clock_without_ramps_keeps_its_period_and_drops_the_ratio():
    table = waveforms(delay=0)
    table[:, 2] = 0.5
    result = bench.figures(table, CAPACITANCE)
    assert result.periods == 2 and result.formula_ratio is None
    assert result.note.startswith("no formula ratio: C_P does not ramp")
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)
    bench.report(result, Out())
    assert "period_ms = " in "".join(lines) and "formula_ratio" not in "".join(lines)


def test_one_period_when_the_run_holds_only_two_rising_edges():
    table = waveforms(delay=0)
    rises = bench.crossings(table[:, 0], table[:, 1], 0.9, True)
    cut = table[table[:, 0] < rises[1] + 50e-6]
    result = bench.figures(cut, CAPACITANCE)
    assert result.periods == 1
    assert result.period == pytest.approx(rises[1] - rises[0], rel=1e-6)


@pytest.mark.parametrize("charge, discharge", [(2.5e-9, 3.0e-9), (3.0e-9, 2.5e-9)])
def test_unequal_currents_in_both_orders(charge, discharge):
    result = bench.figures(waveforms(charge, discharge, delay=0), CAPACITANCE)
    assert result.charge == pytest.approx(charge, rel=2e-3)
    assert result.discharge == pytest.approx(discharge, rel=2e-3)
    assert result.duty == pytest.approx(charge / (charge + discharge), abs=3e-3)
    assert result.formula_ratio == pytest.approx(1, abs=3e-3)


def test_rows_just_past_their_limits():
    # duty 0.44 with currents 0.56 : 0.44, and a period just over 1 ms
    result = bench.figures(waveforms(2.2e-9, 2.8e-9, delay=0), CAPACITANCE)
    assert result.duty == pytest.approx(0.44, abs=3e-3) and result.duty < 0.45
    slow = bench.figures(waveforms(1.3e-9, 1.3e-9, delay=0, capacitance=1.25e-12), 1.25e-12)
    assert 1.0e-3 < slow.period < 1.05e-3
    late = bench.figures(waveforms(1.3e-9, 1.3e-9, delay=0, capacitance=2.72e-12, run=6e-3),
                         2.72e-12, run=6e-3)
    assert 2.0e-3 < late.start < 2.1e-3
    # 5 us delays against a 0.4 ms period give a ratio just past 1.1... at 11 us each
    fast = bench.figures(waveforms(5e-9, 5e-9, delay=11e-6, capacitance=1.9e-12), 1.9e-12)
    assert fast.formula_ratio > 1.1


def test_garbled_and_missing_inputs_fail_in_one_line(tmp_path):
    with pytest.raises(BenchError, match="no usable waveforms"):
        bench.figures(np.zeros((5, 3)), CAPACITANCE)
    with pytest.raises(BenchError, match="no netlist"):
        bench.read_netlist(str(tmp_path / "missing.spice"))
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt oscillator vdd vss clk\n.ends\n")
    with pytest.raises(BenchError, match="ports"):
        bench.read_netlist(str(wrong))
    with pytest.raises(BenchError, match="cannot read the MIM size"):
        bench.mim_sizes("XC a b sky130_fd_pr__cap_mim_m3_1 w=2x6 l=26\n")
    with pytest.raises(BenchError, match="holds no"):
        bench.mim_sizes("XM a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(BenchError, match="no w and l"):
        bench.mim_sizes("XC a b sky130_fd_pr__cap_mim_m3_1 w=26\n")
    assert bench.main(["osc", "--netlist", str(tmp_path / "missing.spice"), "--corner", "tt"]) == 1


def test_capacitance_as_the_kit_models_it():
    netlist = Oscillator.from_sizes().netlist()
    ((width, length, count),) = bench.mim_sizes(netlist)
    expected = 2e-15 * (width + 0.15) * (length + 0.15)
    assert bench.drawn_capacitance(netlist, 2e-15, 0.15e-6) == pytest.approx(expected)
    # Magic writes metres where the scale is off; the same rectangle either way
    assert bench.mim_sizes("XC a b sky130_fd_pr__cap_mim_m3_1 w=2.6e-05 l=26u m=2\n") == \
        [(pytest.approx(26), pytest.approx(26), 2.0)]
