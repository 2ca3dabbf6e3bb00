import pytest

from camref import lef
from camref.blocks.generator import Block

PORTS = ["vdd", "vss", "vref", "coarse[0]"]


def pin(name, direction, use):
    return (f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {use} ;\n    PORT\n"
            f"      LAYER met3 ;\n        RECT 0 0 1 1 ;\n    END\n  END {name}\n")


def macro(pins, obstruction=True):
    text = "VERSION 5.7 ;\nMACRO camref\n  CLASS BLOCK ;\n" + "".join(pins)
    if obstruction:
        text += "  OBS\n      LAYER met1 ;\n        RECT 0 0 5 5 ;\n  END\n"
    return text + "END camref\nEND LIBRARY\n"


GOOD = [pin("vdd", "INOUT", "POWER"), pin("vss", "INOUT", "GROUND"),
        pin("vref", "OUTPUT", "SIGNAL"), pin("coarse[0]", "INPUT", "SIGNAL")]


def test_a_whole_abstract_has_no_problem():
    assert lef.check(macro(GOOD), "camref", PORTS) == []


def test_a_missing_pin_is_named():
    assert lef.check(macro(GOOD[:3]), "camref", PORTS) == ["no PIN coarse[0]"]


def test_a_pin_that_is_no_port_is_named():
    extra = GOOD + [pin("spare", "INPUT", "SIGNAL")]
    assert lef.check(macro(extra), "camref", PORTS) == ["PIN spare is not a port of camref"]


def test_a_supply_written_as_a_signal_is_named():
    wrong = [pin("vdd", "INOUT", "SIGNAL")] + GOOD[1:]
    assert lef.check(macro(wrong), "camref", PORTS) == ["PIN vdd is not USE POWER"]


def test_an_output_written_as_an_input_is_named():
    wrong = GOOD[:2] + [pin("vref", "INPUT", "SIGNAL")] + GOOD[3:]
    assert lef.check(macro(wrong), "camref", PORTS) == ["PIN vref is not DIRECTION OUTPUT"]


def test_no_obstruction_and_no_macro_are_named():
    assert lef.check(macro(GOOD, obstruction=False), "camref", PORTS) == ["no OBS"]
    assert lef.check("VERSION 5.7 ;\n", "camref", PORTS) == ["no MACRO camref"]


def test_a_missing_library_fails_in_one_line(tmp_path, capsys):
    assert lef.main(["--library", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("lef: no camref.mag in") and "\n" not in error


@pytest.mark.slow
def test_magic_writes_every_port_of_the_built_block(built_library, tmp_path):
    path = lef.write(built_library / "mag", tmp_path)
    text = path.read_text()
    ports = Block.from_sizes().ports
    assert len(ports) == 21
    assert lef.check(text, "camref", ports) == []
