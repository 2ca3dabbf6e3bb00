from camref import studies


def section(heading, body):
    return f"{heading}\n{'-' * len(heading)}\n\n{body}\n"


def test_sections_of_their_own_runs_are_kept_in_order():
    old = "Calibration\n===========\n\nold body\n\n" + "\n".join(
        section(heading, f"kept {index}") for index, heading in enumerate(studies.KEPT_SECTIONS))
    new = "Calibration\n===========\n\nnew body\n"
    text = studies.keep_sections(new, old)
    assert "new body" in text and "old body" not in text
    places = [text.index(f"kept {index}") for index in range(len(studies.KEPT_SECTIONS))]
    assert places == sorted(places)
    assert studies.keep_sections(text, old) == text


def test_a_missing_section_is_not_made_up():
    new = "Calibration\n===========\n\nnew body\n"
    assert studies.keep_sections(new, new) == new


# the cross-check's fine search on a string that falls at its MSB carry

import pytest

from camref.search import Code, Memo
from test_search import Model

# bit 7 less 1.8 LSBs: code 128 reads 0.8 LSB below code 127, so codes round the carry overlap
FALLING = dict(offsets={7: -3.6e-3})


@pytest.mark.xfail(strict=True, reason="tests:studies_falling_carry")
def test_a_better_code_past_a_falling_carry_is_found():
    model = Model(**FALLING)
    target = 0.35 + 126.25 * 2e-3
    best = min(range(256), key=lambda fine: (abs(model(Code(0, 0, fine)).vref - target), fine))
    assert best == 128
    assert studies.fine_search(Memo(model), target, 0, 0, 8) == Code(0, 0, best)


def test_writing_the_document_needs_the_commit_of_the_run(tmp_path, capsys):
    assert studies.main(["--out", str(tmp_path), "--only", "--write"]) == 1
    assert "--write needs --commit" in capsys.readouterr().err
