import pytest

from camref import wire_resistance as study
from camref.search import Code

CONFIG = 'include = "x"\n\n[[cell]]\nname = "generator"\n\n[[cell]]\nname = "camref"\nports = "a"\n'


def test_rc_config_sets_camref_alone():
    text = study.rc_config(CONFIG)
    assert 'name = "camref"\nparasitics = "rc"\nports = "a"' in text
    assert text.count("parasitics") == 1


@pytest.mark.parametrize("text, says", [(CONFIG.replace('"camref"', '"block"'), "no single"),
                                        (CONFIG + '\n[[cell]]\nname = "camref"\n', "no single"),
                                        (CONFIG + 'parasitics = "c"\n', "already")])
def test_rc_config_refuses_what_it_cannot_set(text, says):
    with pytest.raises(study.StudyError, match=says):
        study.rc_config(text)


def result(capacitance, resistance):
    return {"corner": "tt", "temperature": 27, "seconds": {"c": 0.3, "rc": 12.0},
            "readings": {"c": capacitance, "rc": resistance}}


def test_moves_by_hand():
    # 0.5 V code: 100 uV and 1%; 1.2 V code: 50 uV and 2% the other way
    moved = study.moves(result({"0.5 V": (0.5, 20e-9), "1.2 V": (1.2, 20e-9)},
                               {"0.5 V": (0.5001, 20.2e-9), "1.2 V": (1.19995, 19.6e-9)}))
    assert moved == pytest.approx((100e-6, 0.02))


@pytest.mark.parametrize("first, second", [((0.5001, 0.5), (0.5, 0.5002)),
                                           ((0.5, 0.5002), (0.5001, 0.5))])
def test_largest_move_in_either_order(first, second):
    readings = result({"a": (first[0], 1e-8), "b": (second[0], 1e-8)},
                      {"a": (first[1], 1e-8), "b": (second[1], 1e-8)})
    assert study.moves(readings)[0] == pytest.approx(2e-4)


def test_codes_read_differ_fails():
    with pytest.raises(study.StudyError, match="different codes"):
        study.moves(result({"a": (0.5, 1e-8)}, {"b": (0.5, 1e-8)}))


@pytest.mark.parametrize("move, missed", [(0.291e-3, True), (0.289e-3, False)])
def test_move_just_past_a_tenth_of_an_lsb_is_a_miss(move, missed):
    text = study.section([result({"a": (0.5, 1e-8)}, {"a": (0.5 + move, 1e-8)})],
                         {"resistors": 10, "capacitors": 5}, "abc1234")
    assert text.startswith(study.HEADING) and ("Miss:" in text) == missed
    assert "on commit abc1234" in text
    assert study.COMMAND in text
    assert f"{study.CALIBRATION_CODES} codes or more" in text and "29 minutes at each" in text
    assert "12 hours for the 24, or 1.4 hours on 8 cores" in text


def test_codes_read_span_the_range():
    read = study.codes_to_read(8, 3, 5)
    assert read["lowest"] == Code(0, 0, 0) and read["highest"] == Code(3, 5, 255)
    assert "0.5 V" in read and "1.2 V" in read


def test_write_needs_the_commit(capsys):
    assert study.main(["--write"]) == 1
    assert "--commit" in capsys.readouterr().err
