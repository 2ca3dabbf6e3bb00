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
