import copy

import pytest

from camref import extracted_generator as study
from camref.blocks.generator import Block

BLOCK = Block.from_sizes()


def result(**changes):
    base = {"corner": "tt", "temperature": 27, "errors": [0.001, -0.0012],
            "ibias": [20e-9, 21e-9], "idd": [90e-9, 95e-9],
            "steps": {"0": [0.009, 0.0095], "1": [0.0088, 0.0092]},
            "windows": [[0.45, 0.95], [0.93, 1.40]], "lsb": 0.0019}
    base.update(changes)
    return base


def results(extracted=None):
    return {"schematic": [result()], "extracted": [extracted or result()]}


def test_same_figures_miss_nothing():
    assert study.misses(results()) == []


@pytest.mark.parametrize("changes, says", [
    ({"errors": [0.0030001, 0.0]}, "ends 3.00 mV off"),
    ({"errors": [0.0, -0.0030001]}, "ends 3.00 mV off"),
    ({"steps": {"0": [0.0059999, 0.0095], "1": [0.0088, 0.0092]}}, "medium steps"),
    ({"steps": {"0": [0.009, 0.0095], "1": [0.0088, 0.0140001]}}, "medium steps"),
    ({"ibias": [9.999e-9, 21e-9]}, "I_BIAS"),
    ({"ibias": [20e-9, 40.001e-9]}, "I_BIAS"),
    ({"idd": [150.001e-9, 95e-9]}, "supply"),
    ({"windows": [[0.45, 0.95 + 2 * 0.0019 + 1e-6], [0.93, 1.40]]}, "window end moves"),
    ({"windows": [[0.45, 0.95], [0.93 - 2 * 0.0019 - 1e-6, 1.40]]}, "window end moves"),
], ids=["error high", "error low", "step low", "step high", "bias low", "bias high", "supply",
        "top", "floor"])
def test_a_figure_just_past_its_limit_is_a_miss(changes, says):
    found = study.misses(results(result(**changes)))
    assert found and says in found[0]


def test_limits_themselves_pass():
    inside = result(errors=[0.003, -0.003], ibias=[10e-9, 40e-9], idd=[150e-9],
                    windows=[[0.45, 0.95 + 2 * 0.0019 - 1e-9], [0.93, 1.40]])
    assert study.misses(results(inside)) == []


def test_step_move_beyond_its_room_is_a_miss():
    # the schematic's nearest step lies 2.8 mV under 14 mV; the extracted one moves 2.9 mV
    schematic = result(steps={"0": [0.0112, 0.009], "1": [0.009, 0.009]})
    moved = result(steps={"0": [0.0083, 0.009], "1": [0.009, 0.009]})
    found = study.misses({"schematic": [schematic], "extracted": [moved]})
    assert any("medium step moves 2.900 mV" in line for line in found)


def test_moves_take_the_largest_in_either_order():
    schematic = result()
    bigger = result(windows=[[0.45, 0.951], [0.93, 1.403]], steps={"0": [0.0091, 0.0095],
                                                                   "1": [0.0088, 0.0094]})
    step, window = study.moves(schematic, bigger)
    assert step == pytest.approx(0.0002) and window == pytest.approx(0.003)
    step, window = study.moves(bigger, schematic)
    assert step == pytest.approx(0.0002) and window == pytest.approx(0.003)


def test_levels_that_differ_are_refused():
    with pytest.raises(study.StudyError, match="coarse levels"):
        study.moves(result(), result(steps={"0": [0.009, 0.0095]}))


def test_joined_netlist_refuses_other_ports():
    text = ".subckt generator vdd vss vref\n.ends\n"
    with pytest.raises(study.StudyError, match="ports differ"):
        study.joined(BLOCK, text)


def test_joined_netlist_holds_the_extracted_generator():
    generator = BLOCK.generator.netlist()
    marked = generator.replace(".subckt generator", "* extracted\n.subckt generator", 1)
    assert "* extracted" in study.joined(BLOCK, marked)


def test_section_is_replaced_or_appended():
    text = f"{study.HEADING}\n{'-' * len(study.HEADING)}\n\nnew\n"
    assert study.with_section("Calibration\n===========\n\nbody\n", text).endswith(text)
    once = study.with_section("Calibration\n\nbody\n", text)
    assert study.with_section(once, text) == once
    assert once.count(study.HEADING) == 1


def test_missing_netlist_fails(tmp_path, capsys):
    assert study.main(["--out", str(tmp_path), "--extracted", str(tmp_path / "none.spice")]) == 1
    assert "no extracted generator" in capsys.readouterr().err


def test_section_lists_a_miss():
    missed = copy.deepcopy(results(result(idd=[160e-9])))
    text = study.section(missed, "abc1234")
    assert "- tt 27 C: supply 160.0 nA" in text and "layout of commit abc1234" in text


def test_write_needs_the_commit(tmp_path, capsys):
    assert study.main(["--out", str(tmp_path), "--write"]) == 1
    assert "--commit" in capsys.readouterr().err
