import json
import math

import pytest

from camref import hand, sizing
from camref.hand import Comparison, Hand, HandError, Simulated
from camref.sizing import POINTS
from camref.weak_inversion import fit_corner

STEPS = [8.7120, 8.9759, 9.0011, 8.8502, 9.1003]
WINDOWS = [(0.36912, 0.98131), (0.80844, 1.52210), (1.31002, 1.79001), (1.79500, 1.79800)]


def write_report(folder, skip=None, coverage=(0.3, 0.9), log_lines=None):
    """A report folder like signoff's, with the same figures at every point but `skip`."""
    rows = ["row,where,value,unit,netlist"]
    for corner, temperature in POINTS:
        if (corner, temperature) == skip:
            continue
        where = f"{corner} temp={temperature}"
        rows += [f"medium_step,{where},{step:.4f},mV,schematic" for step in STEPS * 3]
        rows += [f"coverage,{where},{value},mV,schematic" for value in coverage]
        log = folder / "spec" / "calibration" / f"{corner}_temp_{temperature}" / "command.log"
        log.parent.mkdir(parents=True)
        lines = ["target 0.50 V: coarse 0 medium 4 fine 45, vref 0.50041 V, 18 simulations (18 new)"]
        lines += [f"medium_step_mv = {step:.4f}" for step in STEPS * 3]
        lines += [f"window coarse {r}: floor {floor:.5f} V, top {top:.5f} V"
                  for r, (floor, top) in enumerate(WINDOWS)]
        lines += [f"steps coarse {r}: {' '.join(f'{step:.4f}' for step in STEPS)} mV" for r in range(3)]
        log.write_text("\n".join(log_lines or lines) + "\n")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (folder / "report.json").write_text(json.dumps(
        {"version": "1.6c", "name": "camref", "verdict": "PARTIAL",
         "inputs": {"build/netlist/camref.spice": "ab" * 32}}))
    return folder


def hand_like(scale=1.0):
    """Hand figures equal to the report's, times `scale`."""
    steps = {r: [step * 1e-3 * scale for step in STEPS] for r in range(3)}
    windows = [(min(floor * scale, 1.4), min(top * scale, 1.4)) for floor, top in WINDOWS]
    return {point: Hand(20e-9, 2e-3, 0.51, 0.4e-3, steps, windows) for point in POINTS}


# the band

@pytest.mark.parametrize("simulated, miss", [(12.999e-3, False), (13.001e-3, True),
                                             (7.001e-3, False), (6.999e-3, True)])
def test_band_just_inside_and_just_past_either_side(simulated, miss):
    assert Comparison(("tt", 27), "coarse0_step1", 10e-3, simulated).miss is miss


def test_widest_in_either_order():
    above = Comparison(("tt", 27), "coarse0_step1", 10e-3, 12e-3)
    below = Comparison(("ss", 85), "coarse0_step2", 10e-3, 7.5e-3)
    assert hand.widest([above, below]) is below
    assert hand.widest([below, above]) is below
    twin = Comparison(("ff", 27), "coarse0_step3", 10e-3, 7.5e-3)
    assert hand.widest([below, twin]) is below
    assert hand.widest([twin, below]) is twin


@pytest.mark.parametrize("coverage", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_coverage_in_either_order(tmp_path, coverage):
    found = hand.read_report(write_report(tmp_path, coverage=coverage))
    assert found[("tt", 27)].coverage == pytest.approx(0.9e-3)


# the comparison

def test_report_read_back_and_compared(tmp_path):
    found = hand.read_report(write_report(tmp_path))
    assert found[("fs", 85)].steps[2] == pytest.approx([step * 1e-3 for step in STEPS])
    assert found[("fs", 85)].windows[1] == WINDOWS[1]
    comparisons = hand.compare(hand_like(), found)

    # 15 steps, coarse 0 floor and top, coarse 1 floor, coarse 2 floor at each point; the
    # tops of coarse 1 and 2 and all of coarse 3 lie over 1.4 V on both sides
    assert len(comparisons) == 19 * len(POINTS)
    assert not any(item.miss for item in comparisons)
    assert "coarse3_floor" not in {item.figure for item in comparisons}


def test_a_miss_gives_its_pending_line(tmp_path):
    comparisons = hand.compare(hand_like(0.6), hand.read_report(write_report(tmp_path)))
    misses = [item for item in comparisons if item.miss]
    assert misses
    assert misses[0].miss_line() == "hand:tt_-20:coarse0_step1  simulated 8.71 mV against hand 5.23 mV"


def test_headroom_on_one_side_only_is_compared_by_the_top_level():
    simulated = {point: Simulated({0: [9e-3] * 5}, {r: (0.4 + 0.45 * r, 1.0 + 0.45 * r)
                                                    for r in range(4)}, 1e-3) for point in POINTS}
    mine = {point: Hand(20e-9, 2e-3, 0.51, 0.4e-3, {0: [9e-3] * 5, 1: [9e-3] * 5},
                        [(0.4 + 0.45 * r, 1.0 + 0.45 * r) for r in range(4)]) for point in POINTS}
    found = [item for item in hand.compare(mine, simulated) if item.point == ("tt", 27)]
    top = [item for item in found if item.figure == "coarse1_medium_top"]
    assert len(top) == 1
    assert top[0].hand == pytest.approx(0.85 + 45e-3)
    assert top[0].simulated == 1.4


def test_main_exits_zero_with_misses(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hand, "hand_figures", lambda *args: hand_like(0.6))
    assert hand.main(["--report", str(write_report(tmp_path)), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "hand:tt_27:coarse0_step1  simulated 8.71 mV against hand 5.23 mV" in out


# failures

def test_missing_report_folder_fails(tmp_path, capsys):
    assert hand.main(["--report", str(tmp_path / "none"), "--out", str(tmp_path / "run")]) == 1
    assert "hand comparison failed" in capsys.readouterr().err


def test_empty_values_fail(tmp_path):
    (write_report(tmp_path) / "spec" / "values.csv").write_text("")
    with pytest.raises(HandError, match="no rows"):
        hand.read_report(tmp_path)


@pytest.mark.parametrize("line", ["window coarse 0: floor 0.3691x V, top 0.98131 V",
                                  "window coarse 0: floor 0.36912 V",
                                  "steps coarse 0: 8.7120 8.9759 mV",
                                  "steps coarse 0: 8.7120 8.9759 nan 8.8502 9.1003 mV"])
def test_garbled_line_fails(tmp_path, line):
    lines = [f"window coarse {r}: floor {floor:.5f} V, top {top:.5f} V"
             for r, (floor, top) in enumerate(WINDOWS)] + [line]
    with pytest.raises(HandError):
        hand.read_report(write_report(tmp_path, log_lines=lines))


def test_corner_point_without_figures_fails(tmp_path):
    with pytest.raises(HandError, match="ss temp=85"):
        hand.read_report(write_report(tmp_path, skip=("ss", 85)))
    with pytest.raises(HandError, match="fs 85"):
        hand.compare({point: value for point, value in hand_like().items() if point != ("fs", 85)},
                     hand.read_report(write_report(tmp_path / "whole")))


def test_log_without_windows_fails(tmp_path):
    lines = [f"steps coarse 0: {' '.join(f'{step:.4f}' for step in STEPS)} mV"]
    with pytest.raises(HandError, match="windows"):
        hand.read_report(write_report(tmp_path, log_lines=lines))


def test_steps_unlike_the_judged_figures_fail(tmp_path):
    write_report(tmp_path)
    log = tmp_path / "spec" / "calibration" / "tt_temp_27" / "command.log"
    log.write_text(log.read_text().replace("steps coarse 2: 8.7120", "steps coarse 2: 8.7320"))
    with pytest.raises(HandError, match="not the medium_step figures"):
        hand.read_report(tmp_path)


# one hand figure against a calculation by hand

@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    sizes = sizing.load()
    folder = tmp_path_factory.mktemp("hand")
    fits = {(item.corner, item.temperature, item.device): item
            for item in fit_corner(hand.devices(sizes), "tt", folder / "fit")}
    kit_figures = sizing.measure_kit(folder, [sizes["fine"]["switch"]], [0.0], corners=("tt",))
    return sizes, fits, kit_figures


def test_lsb_and_top_step_at_tt_27_by_hand(fitted):
    sizes, fits, kit_figures = fitted
    point = hand.hand_point(sizes, fits, kit_figures, ("tt", 27))
    core = fits[("tt", 27, sizing.CORE)]

    # I R = S ln K less the body rise of M2's source; the drop stays under the first body
    # source of 0.3 V, so the rise there is linear in the drop
    drop = core.slope * math.log(8) / (1 + core.rise[1] / 0.3)
    assert point.lsb == pytest.approx(drop / sizes["reference"]["strips"], rel=1e-6)

    # equation (7) for the top step of coarse 0: M_CS alone against M_CS with P5, with
    # alpha_5 as the current ratio of P5 to M_CS at M_CS's V_GS
    cs, p5 = sizes["medium"]["cs"], sizes["medium"]["parallel"][-1]
    cs_fit, p5_fit = fits[("tt", 27, cs.device)], fits[("tt", 27, p5.device)]
    v_gs = cs_fit.v_gs(point.current, ratio=cs.ratio)
    alpha = p5_fit.current(v_gs, ratio=p5.ratio) / point.current
    assert point.steps[0][-1] == pytest.approx(cs_fit.slope * math.log(1 + alpha), rel=0.01)


def test_window_ends_above_the_headroom_read_as_capped(tmp_path):
    lines = [f"window coarse {r}: floor {floor:.5f} V, top {top:.5f} V"
             for r, (floor, top) in enumerate(WINDOWS[:2])]
    lines += ["window coarse 2: floor 1.31000 V, top >1.4 V",
              "window coarse 3: floor >1.4 V, top >1.4 V",
              f"steps coarse 0: {' '.join(f'{step:.4f}' for step in STEPS)} mV"]
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines) + "\n")
    windows, _ = hand.read_log(log)
    assert windows[2] == (1.31, math.inf) and windows[3] == (math.inf, math.inf)
    log.write_text("\n".join(lines).replace("top >1.4 V", "top >1.5 V") + "\n")
    with pytest.raises(HandError):
        hand.read_log(log)
