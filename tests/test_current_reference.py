import math
import re

import numpy as np
import pytest

import runs
from camref import cells, characterise, ngspice, sizing
from camref.blocks.current_reference import CurrentReference
from camref.kit import KitError
from camref.netlist import subckt_ports
from camref.sizing import Group

REFERENCE = CurrentReference.from_sizes()


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return characterise.point_run(REFERENCE, "tt", 27, tmp_path_factory.mktemp("tt_27"))


# The core's fit and the strip's line come from the sizing's stored runs, which
# the sizing tests hold to a fresh fit and a fresh kit run at tt.

@pytest.fixture(scope="module")
def core_fit():
    fits = {key: item for _, stored in runs.stored_runs("sizing", "fit")
            for key, item in stored.items()}
    return fits[("tt", 27, REFERENCE.core.device)]


@pytest.fixture(scope="module")
def resistance():
    (_, figures), = runs.stored_runs("sizing", "measure_kit")
    line = sizing.strip_line(figures)
    return REFERENCE.strips * (line[0] + line[1] * REFERENCE.strip_length), line


@pytest.fixture(scope="module")
def extracted_netlist():
    # the netlist that `make characterise` extracts from the built layout
    assert characterise.EXTRACTED.is_file(), "run make extract first"
    return characterise.EXTRACTED.read_text()


# the characterisation on the stored runs of tests/cases, each netlist's 15 corner points and
# its mismatch run

@pytest.fixture(scope="module")
def stored(tmp_path_factory):
    return runs.characterised(tmp_path_factory.mktemp("stored"))


@pytest.fixture(scope="module")
def stored_extracted(tmp_path_factory, extracted_netlist):
    return runs.characterised(tmp_path_factory.mktemp("stored_extracted"), extracted_netlist)


# I_REF against the hand equation

@pytest.mark.xfail(strict=True, reason="I R = n v_th ln K ignores the body rise of M2's source, "
                   "which lowers I_REF by about a fifth; listed in signoff/pending")
def test_current_matches_n_vth_ln_k_over_r(nominal, core_fit, resistance):
    hand = core_fit.slope * math.log(REFERENCE.ratio) / resistance[0]
    assert nominal["iref"] == pytest.approx(hand, rel=0.10)


def test_current_matches_hand_equation_with_body_rise(nominal, core_fit, resistance):
    hand = sizing.core_drop(core_fit, REFERENCE.ratio) / resistance[0]
    assert nominal["iref"] == pytest.approx(hand, rel=0.05)


def test_supply_current_is_four_branches(nominal):
    assert nominal["idd"] == pytest.approx(4 * nominal["iref"] + nominal["startup"], rel=0.01)


def test_tempered_current_by_hand(resistance):
    # body tc1 -2.47e-3 and tc2 2.7e-6 from 25 C; heads -4.3e-4 and -1.3e-5
    strip = resistance[0] / REFERENCE.strips
    head = 223.9
    tempered = ((strip - head) * (1 - 2.47e-3 * 60 + 2.7e-6 * 3600)
                + head * (1 - 4.3e-4 * 60 - 1.3e-5 * 3600))
    result = {"iref": 20e-9, "temperature": 85}
    assert characterise.with_resistor_temperature(result, REFERENCE, resistance[1]) == \
        pytest.approx(20e-9 * strip / tempered, rel=1e-3)


# start-up

@pytest.mark.parametrize("corner", ["ff", "fs"])
def test_startup_standing_current_below_2_na_at_85_c(tmp_path, corner):
    result = characterise.point_run(REFERENCE, corner, 85, tmp_path)
    assert result["startup"] < 2e-9
    assert result["settled_a"] and result["settle_a"] < 2e-3


def test_settling_against_a_finer_transient(tmp_path, nominal, monkeypatch):
    # a millisecond is some thirty times the settling time at tt 27 C
    monkeypatch.setattr(characterise, "STEP", 0.5e-6)
    monkeypatch.setattr(characterise, "RUN", 1e-3)
    finer = characterise.point_run(REFERENCE, "tt", 27, tmp_path)
    assert finer["settle_a"] == pytest.approx(nominal["settle_a"], rel=0.2)


def test_compliance_against_operating_points(tmp_path, nominal):
    deck = characterise.deck(REFERENCE, "tt", 27)
    with ngspice.Session(deck, tmp_path) as session:
        values = [session.command(f"alter VB dc = {v}\nop\n" + ngspice.emit("ib", "i(VB)"))["ib"][0]
                  for v in (0.0, 1.2)]
    low, high = nominal["compliance_b_range"]
    assert min(values) == pytest.approx(low, rel=1e-4)
    assert max(values) == pytest.approx(high, rel=1e-4)


def test_mismatch_against_a_second_seed(tmp_path, stored):
    first = stored["mismatch"]
    assert (first["samples"], first["seed"]) == (40, 5)
    second = characterise.mismatch_run(REFERENCE, tmp_path, samples=40, seed=29)
    assert second["sigma_a"] == pytest.approx(first["sigma_a"], rel=0.35)
    assert first["sigma_a"] < 0.03


# measurement code

def test_settle_time_cases():
    times = np.array([0.0, 10e-6, 20e-6, 30e-6, 40e-6])
    # 10.05 lies inside the 1% band, 10.101 just past it
    assert characterise.settle_time(times, [0, 5, 9.8, 10.05, 10.0], 10.0) == \
        (pytest.approx(20e-6), True)
    assert characterise.settle_time(times, [0, 5, 9.8, 10.0, 10.101], 10.0) == \
        (pytest.approx(30e-6), False)
    assert characterise.settle_time(times, [10, 10, 10, 10, 10], 10.0) == (0.0, True)
    with pytest.raises(characterise.BenchError):
        characterise.settle_time(times, [1, 1, 1, 1, 1], 0.0)


def test_compliance_takes_the_largest_departure():
    assert characterise.compliance([0, 1], [9.9, 10.2], 10.0) == pytest.approx(0.02)
    assert characterise.compliance([0, 1], [10.2, 9.9], 10.0) == pytest.approx(0.02)


def test_worst_point_in_either_order():
    for points in ({"ss -20": {"iref": 1.0}, "ff 85": {"iref": 2.0}},
                   {"ff 85": {"iref": 2.0}, "ss -20": {"iref": 1.0}}):
        assert characterise.worst_point(points, "iref") == "ff 85"
        assert characterise.worst_point(points, "iref", largest=False) == "ss -20"


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(characterise.BenchError, match="missing"):
        characterise.read_table(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-6 1.0x\n")
    with pytest.raises(characterise.BenchError, match="cannot parse"):
        characterise.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0\n 1e-6\n")
    with pytest.raises(characterise.BenchError, match="expected 2"):
        characterise.read_table(short)
    with pytest.raises(characterise.BenchError, match="iref"):
        characterise.one_value({"ia": [1.0]}, "iref")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse(["camref_iref = 1.9e-08e"])


# generator

def test_reference_refuses_bad_sizes():
    core, mirror = REFERENCE.core, REFERENCE.mirror
    with pytest.raises(KitError, match="nokit"):
        CurrentReference(8, 34, 13.81, core, mirror, kit="nokit")
    with pytest.raises(KitError, match="strips"):
        CurrentReference(8, 0, 13.81, core, mirror)
    with pytest.raises(KitError, match="strip length"):
        CurrentReference(8, 34, -1.0, core, mirror)
    with pytest.raises(KitError, match="mirror"):
        CurrentReference(8, 34, 13.81, core, core)
    with pytest.raises(KitError, match="below the kit minimum"):
        CurrentReference(8, 34, 13.81, Group(0.4, 8.0), mirror)


def subcircuit_lines(text, name):
    lines = text.replace("\n+", " ").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start + 1:end]


def test_netlist_repeats_instances():
    text = REFERENCE.netlist()
    assert " m=" not in text and "mult=" not in text
    core = next(part.cell for part in REFERENCE.parts if part.name == "core")
    units = [line for line in subcircuit_lines(text, core.name) if line.startswith("XMB")]
    assert len(units) == REFERENCE.ratio * REFERENCE.core.fingers
    pfets = [line for line in text.splitlines() if line.startswith("X") and "pfet_01v8" in line]
    assert pfets and all(float(line.split("l=")[1]) >= 0.5 for line in pfets)
    startup = next(part.cell for part in REFERENCE.parts if part.name == "startup")
    assert not [line for line in subcircuit_lines(text, startup.name) if "pfet_01v8" in line]


def test_every_instance_is_a_catalogue_cell_in_its_port_order():
    text = REFERENCE.netlist()
    catalogue = {cell.name: cell for cell in cells.CELLS}
    parts = {f"X{part.name}": part for part in REFERENCE.parts}
    instances = [line.split() for line in subcircuit_lines(text, REFERENCE.name)
                 if line.startswith("X")]
    assert {words[0] for words in instances} == set(parts)
    for words in instances:
        cell = catalogue[words[-1]]
        assert subckt_ports(text, cell.name) == cell.ports
        part = parts[words[0]]
        assert words[1:-1] == [part.nets[port] for port in cell.ports]


def test_startup_connection_comes_from_its_table():
    startup = next(part for part in REFERENCE.parts if part.name == "startup")
    assert startup.nets == {"vdd": "vdd", "vss": "vss", "kick": "pg", "sense": "ng"}


def test_nodeset_refuses_a_netlist_without_its_nodes():
    text = re.sub(r"\bng\b", "ng_renamed", REFERENCE.netlist())
    with pytest.raises(characterise.BenchError, match="no node ng"):
        characterise.checked_nodeset(REFERENCE, text, "xreference", 27)
    assert "v(xreference.ng)" in characterise.checked_nodeset(REFERENCE, REFERENCE.netlist(),
                                                              "xreference", 27)


def test_dead_core_fails(tmp_path):
    # the top row's sources cut off the supply: no current flows, and the bench must not
    # print the leakage left as a current
    text = REFERENCE.netlist()
    line = next(line for line in text.splitlines() if line.startswith("Xtop "))
    netlist = text.replace(line, line.replace(" pg vdd ", " pg cut ", 1))
    assert netlist != text
    with pytest.raises(characterise.BenchError, match="zero state"):
        characterise.point_run(REFERENCE, "tt", 27, tmp_path, netlist=netlist)


# the committed document against the stored runs, and those against a fresh run at tt and 27 C

def test_characterisation_reproduces_the_committed_document(resistance, stored,
                                                            stored_extracted):
    assert not characterise.misses(stored)
    assert not characterise.misses(stored_extracted)
    assert characterise.document(stored, REFERENCE, resistance[1], stored_extracted) == \
        characterise.DOCUMENT.read_text()


def test_stored_schematic_run_against_a_fresh_one_at_tt_27(stored, nominal):
    assert runs.close(stored["points"]["tt 27"], nominal)


def test_stored_extracted_run_against_a_fresh_one_at_tt_27(tmp_path, extracted_netlist,
                                                           stored_extracted):
    fresh = characterise.point_run(REFERENCE, "tt", 27, tmp_path, netlist=extracted_netlist)
    assert runs.close(stored_extracted["points"]["tt 27"], fresh)


def test_stored_runs_are_refused_for_another_netlist(tmp_path, extracted_netlist):
    with pytest.raises(runs.StaleCases, match="point_run"):
        runs.characterised(tmp_path, extracted_netlist.replace("l=13.81", "l=13.8", 1))
