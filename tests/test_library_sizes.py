import json

import pytest

from camref import cells, library_sizes
from camref.cells import library


def _report(path, drc, lvs):
    path.write_text(json.dumps({"checks": {
        "drc": {"items": [{"name": name, "status": status, "text": "t"} for name, status in drc]},
        "lvs": {"items": [{"name": name, "status": status, "text": "t"} for name, status in lvs]}}}))
    return path


def test_every_family_at_three_sizes_outside_the_catalogue():
    families = [command.split()[0] for command in library_sizes.SIZES]
    assert sorted(set(families)) == sorted(cells.FAMILIES)
    assert all(families.count(family) == 3 for family in cells.FAMILIES)
    catalogue = {cell.name for cell in cells.CELLS}
    names = set()
    for command in library_sizes.SIZES:
        family, _, sizes = library.parse(command.split() + ["--out", "x"])
        names.add(library.primitive(family, **sizes).name)
    assert len(names) == len(library_sizes.SIZES) and not names & catalogue


def test_verdicts_read_each_cell_and_a_missing_item_is_no_pass(tmp_path):
    report = _report(tmp_path / "report.json", [("a", "pass"), ("b", "fail")], [("a", "pass")])
    assert library_sizes.verdicts(report, ["a", "b"]) == {
        "a": [("pass", "t"), ("pass", "t")], "b": [("fail", "t"), ("missing", "no item in the report")]}


@pytest.mark.parametrize("text", [None, "", "{", '{"checks": {"drc": {"items": []}}}',
                                  '{"checks": {"drc": {"items": [{"name": "a"}]}, "lvs": {"items": []}}}'])
def test_missing_or_garbled_report_fails(text, tmp_path):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(library_sizes.SizesError, match="cannot read the signoff report"):
        library_sizes.verdicts(report, ["a"])


def test_document_counts_only_cells_that_pass_both():
    names = {"unit --kind nfet --width 1 --length 1": "a", "ring --kind nfet --width 1 --length 1": "b"}
    text = library_sizes.document(names, {"a": [("pass", "no violation"), ("pass", "match")],
                                          "b": [("pass", "no violation"), ("fail", "1 device")]},
                                  ["SIGNOFF PARTIAL"], "abc1234")
    assert "passed drc and lvs for 1 of 2 cells" in text and "fail: 1 device" in text


def test_lone_ring_keeps_any_other_lvs_verdict_and_takes_its_own_check(tmp_path):
    ring = cells.RingCell("nfet", 3, 2)
    drawn = {"ring --kind nfet --width 3 --length 2": ring}
    (tmp_path / "cells").mkdir()
    verdicts = {ring.name: [("pass", "t"), ("fail", "1 device")]}
    assert library_sizes.lone_rings(tmp_path, drawn, verdicts)[ring.name][1] == ("fail", "1 device")
    verdicts = {ring.name: [("pass", "t"), library_sizes.NO_DEVICE]}
    status, text = library_sizes.lone_rings(tmp_path, drawn, verdicts)[ring.name][1]
    assert status == "fail" and "cannot read" in text
