import io
import re
import shutil
from pathlib import Path

import pytest

from camref import ngspice
from camref import oscillator_bench as bench
from camref.blocks.oscillator import Oscillator

CASE = Path(__file__).parent / "cases" / "oscillator" / "osc_tt_27.txt"


def read_case(text):
    """The bench's figures and its summary line's numbers at tt 27 C."""
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+\d.eE]+)$", text, re.M))
    line = next(line for line in text.splitlines() if line.startswith("over "))
    # each name once, as the line gives it first (V_R2 comes again in the difference)
    summary = {}
    for name, value in re.findall(r"(V_R1|V_R2|charge|discharge|I_B|C_P) (?:= )?([\d.]+)", line):
        summary.setdefault(name, float(value))
    return figures, summary


def test_period_against_the_formula_worked_by_hand():
    figures, summary = read_case(CASE.read_text())
    cell = Oscillator.from_sizes()

    # C_P from the drawn square at the kit's typical 2 fF/um2 and 0.15 um width correction
    side = cell.capacitor.width + 0.15
    capacitance = 2e-15 * side * side
    assert capacitance == pytest.approx(summary["C_P"] * 1e-12, rel=1e-4)

    # I_B by hand is ib / 8 = 2.5 nA; the ramps agree within the mirrors' error
    current = 20e-9 / cell.ratio
    assert summary["I_B"] * 1e-9 == pytest.approx(current, rel=0.03)

    # t = 2 C_P (V_R1 - V_R2) / I_B = 2 * 1.190 pF * 0.5215 V / 2.5 nA = 0.4965 ms
    difference = summary["V_R1"] - summary["V_R2"]
    period = 2 * capacitance * difference / current
    assert period == pytest.approx(0.4965e-3, rel=2e-3)
    assert figures["period_ms"] * 1e-3 / period == pytest.approx(1, abs=0.1)

    # duty by hand: the discharge half over the period, I_ch / (I_ch + I_dis)
    duty = summary["charge"] / (summary["charge"] + summary["discharge"])
    assert figures["duty"] == pytest.approx(duty, abs=0.01)

    # start by hand: C_P charged from 0 to V_R1 at the charge current
    start = capacitance * summary["V_R1"] / (summary["charge"] * 1e-9)
    assert figures["start_ms"] * 1e-3 == pytest.approx(start, rel=0.05)


def test_supply_against_the_plans_branch_budget():
    figures, _ = read_case(CASE.read_text())
    ib = 20e-9
    # reference stack ib/8, comparator tail ib/4, charge source ib/8 half the time, logic
    budget = ib / 8 + ib / 4 + ib / 16 + 0.5e-9
    assert budget == pytest.approx(9.25e-9)
    assert figures["supply_na"] * 1e-9 == pytest.approx(budget, rel=0.15)
    assert figures["supply_na"] < 15


@pytest.mark.slow
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_case_matches_the_netlist_and_a_finer_step(tmp_path):
    figures, _ = read_case(CASE.read_text())
    netlist = Oscillator.from_sizes().netlist()
    header = ngspice.header("tt", 27)
    out = io.StringIO()
    result = bench.bench(header, netlist, tmp_path / "case", out=out)
    assert result.period == pytest.approx(figures["period_ms"] * 1e-3, rel=1e-4)
    # a quarter of the largest step moves the period by far less than its rows' margins
    finer = bench.bench(header, netlist, tmp_path / "fine", out=io.StringIO(),
                        step=bench.LARGEST_STEP / 4)
    assert finer.period == pytest.approx(result.period, rel=0.01)
    assert finer.formula_ratio == pytest.approx(result.formula_ratio, abs=0.01)


@pytest.mark.slow
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("name", ["discharge_open", "references_swapped"])
def test_fault_fails_the_period_row_on_the_schematic(tmp_path, name):
    import subprocess
    root = Path(__file__).resolve().parents[1]
    for folder in ("camref", "benches"):
        shutil.copytree(root / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(root / "tests" / "faults" / f"{name}.patch")],
                   cwd=tmp_path, check=True)
    result = subprocess.run(
        ["python3", "-c", "from camref.blocks.oscillator import Oscillator;"
         "print(Oscillator.from_sizes().netlist(), end='')"],
        cwd=tmp_path, capture_output=True, text=True, check=True)
    out = io.StringIO()
    figures = bench.bench(ngspice.header("tt", 27), result.stdout, tmp_path / "run", out=out)
    assert not 0.25e-3 <= figures.period <= 1e-3, out.getvalue()
