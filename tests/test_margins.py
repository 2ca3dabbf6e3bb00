import pytest

from camref import margins, report
from camref.block_report import ReportError

LIMITS = {"spec": [
    {"name": "supply_current", "max": 150, "unit": "nA"},
    {"name": "bias_current", "min": 10, "max": 40, "unit": "nA"},
    {"name": "area", "max": 30000, "stretch": True},
]}


def values(supply, bias):
    return {"supply_current": {"tt temp=27": supply},
            "bias_current": {"tt temp=27": bias[:1], "ss temp=-20": bias[1:]}}


def test_room_as_a_share_of_the_window_by_hand():
    lines, _ = margins.margins(LIMITS, values([100.0, 120.0], [20.0, 12.0]))
    supply, bias = lines
    # 150 - 120 = 30 nA of a window from 0 to 150 nA; 12 - 10 = 2 nA of a window of 30 nA
    assert (supply["value"], supply["room"], supply["share"]) == (120.0, 30.0, 0.2)
    assert (bias["value"], bias["where"], bias["room"]) == (12.0, "ss temp=-20", 2.0)
    assert bias["share"] == pytest.approx(2 / 30)
    assert [line["name"] for line in lines] == ["supply_current", "bias_current"]


@pytest.mark.parametrize("figures", [[12.0, 39.0], [39.0, 12.0]])
def test_worst_is_nearest_either_limit_in_either_order(figures):
    # 39 nA lies 1 nA under the max, 12 nA 2 nA over the min
    line = margins.margins(LIMITS, values([100.0], figures))[0][1]
    assert line["value"] == 39.0 and line["room"] == pytest.approx(1.0)


@pytest.mark.parametrize("supply, missed", [(150.1, True), (149.9, False)])
def test_a_figure_just_past_its_limit_is_a_miss(supply, missed):
    lines, _ = margins.margins(LIMITS, values([supply], [20.0]))
    assert (lines[0]["room"] < 0) == missed
    text = margins.section(lines, "abc1234", 24)
    assert ("Row supply_current is missed" in text) == missed
    assert "commit abc1234" in text


@pytest.mark.parametrize("bias", [[9.9], [40.1]])
def test_a_bias_just_outside_either_end_is_a_miss(bias):
    assert margins.margins(LIMITS, values([100.0], bias))[0][1]["room"] < 0


def test_missing_row_or_figure_fails():
    with pytest.raises(ReportError, match="bias_current"):
        margins.margins(LIMITS, {"supply_current": {"tt temp=27": [1.0]}})
    with pytest.raises(ReportError, match="no figure"):
        margins.margins(LIMITS, values([], [20.0]))
    with pytest.raises(ReportError, match="any binding row"):
        margins.margins(LIMITS, {}, {"camref:spec:*": "nothing built yet"})


def test_a_pending_row_without_figures_is_named():
    pending = margins.pending_rows("# list\ncamref:spec:bias*   the bench is not built yet\n"
                                   "camref:drc   not clean\n")
    assert pending == {"camref:spec:bias*": "the bench is not built yet"}
    lines, unmeasured = margins.margins(LIMITS, {"supply_current": {"tt temp=27": [1.0]}},
                                        pending)
    assert [line["name"] for line in lines] == ["supply_current"]
    assert unmeasured == [("bias_current", "the bench is not built yet")]
    text = margins.section(lines, "abc1234", 24, unmeasured)
    assert "Row bias_current has no figure" in text and "at the 24 corner points" in text
    # a pending row of another name covers nothing
    with pytest.raises(ReportError, match="bias_current"):
        margins.margins(LIMITS, {"supply_current": {"tt temp=27": [1.0]}},
                        {"camref:spec:supply*": "other"})


def test_corner_points_are_counted_once():
    found = values([1.0], [20.0, 12.0])
    found["area"] = {"the bounding box of camref": [1.0]}
    found["mismatch_bias"] = {"tt, sigma/mean of 40 samples": [0.02]}
    assert margins.points(found, LIMITS["spec"]) == 2
    with pytest.raises(ReportError, match="no binding row"):
        margins.binding_rows({"spec": [LIMITS["spec"][2]]})
    with pytest.raises(ReportError, match="no limit"):
        margins.binding_rows({"spec": [{"name": "noise"}]})


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    assert margins.main(["--report", str(tmp_path)]) == 1
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\nsupply_current,tt,12q\n")
    assert margins.main(["--report", str(tmp_path)]) == 1
    assert "margins failed" in capsys.readouterr().err


def test_write_needs_the_commit(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    rows = "".join(f"{row['name']},tt temp=27,1\n" for row in margins.binding_rows(
        margins.tomllib.loads(margins.LIMITS.read_text())))
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\n" + rows)
    assert margins.main(["--report", str(tmp_path), "--write"]) == 1
    assert "--commit" in capsys.readouterr().err


# generated sections of one document

DOCUMENT = ("Calibration\n===========\n\nbody\n\nFirst\n-----\n\none\n\nSecond\n------\n\ntwo\n")


def test_a_section_is_replaced_in_place_or_appended():
    replaced = report.with_section(DOCUMENT, "First", "First\n-----\n\nnew\n")
    assert replaced == DOCUMENT.replace("one", "new")
    appended = report.with_section(DOCUMENT, "Third", "Third\n-----\n\nthree\n")
    assert appended == DOCUMENT + "\nThird\n-----\n\nthree\n"
    assert report.with_section(appended, "Third", "Third\n-----\n\nthree\n") == appended


def test_a_section_ends_at_the_next_heading_only():
    assert report.section_of(DOCUMENT, "First") == "First\n-----\n\none\n"
    assert report.section_of(DOCUMENT, "Second") == "Second\n------\n\ntwo\n"
    assert report.section_of(DOCUMENT, "one") is None
    # a heading's text alone, without its line, starts no section
    assert report.section_of("First\n\nbody\n", "First") is None
