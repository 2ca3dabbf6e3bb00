import numpy as np
import pytest

from camref import block_report
from camref.block_report import ReportError


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_are_grouped_by_row_and_point(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\n"
                           "startup,tt temp=27,0.03,ms,schematic\n"
                           "startup,tt temp=27,0.02,ms,schematic\n"
                           "noise,tt,68.5,uVrms,schematic\n")
    values = block_report.read_values(tmp_path)
    assert block_report.at_point(values, "startup", "tt", 27) == [0.03, 0.02]
    assert values["noise"]["tt"] == [68.5]
    with pytest.raises(ReportError, match="no figure at ss temp=27"):
        block_report.at_point(values, "startup", "ss", 27)


@pytest.mark.parametrize("text, says", [(None, "no figures"), ("", "no row, where and value"),
                                        ("row,where,value\nstartup,tt temp=27,0.0x\n", "cannot read"),
                                        ("row,where,value\nstartup,tt temp=27,nan\n", "not finite")])
def test_missing_or_garbled_values_fail(tmp_path, text, says):
    if text is not None:
        write_values(tmp_path, text)
    with pytest.raises(ReportError, match=says):
        block_report.read_values(tmp_path)


def write_sample(folder, sample, text):
    log = folder / "spec" / "mc" / f"tt_sample_{sample}" / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_samples_are_read_in_order(tmp_path):
    for sample in (1, 2):
        write_sample(tmp_path, sample, f"vref = 1.2\nibias_na = {19 + sample}\niout_na = {18 + sample}\n")
    samples = block_report.read_samples(tmp_path, 2)
    assert list(samples["ibias_na"]) == [20, 21] and list(samples["iout_na"]) == [19, 20]


@pytest.mark.parametrize("text", [None, "ibias_na = 19.7\n", "ibias_na = 19.7\niout_na = x\n"])
def test_missing_or_incomplete_sample_fails(tmp_path, text):
    write_sample(tmp_path, 1, "ibias_na = 19.7\niout_na = 19.7\n")
    if text is not None:
        write_sample(tmp_path, 2, text)
    with pytest.raises(ReportError):
        block_report.read_samples(tmp_path, 2)


def test_agreement_keeps_the_sign_and_the_ratio_in_either_order():
    low = np.array([19.0, 19.4, 19.8, 20.2])
    high = low * 2 + 1.0
    shift, spread = block_report.agreement(low, high)
    back, inverse = block_report.agreement(high, low)
    assert shift < 0 < back and shift == pytest.approx(-back)
    assert spread * inverse == pytest.approx(1.0)
    assert block_report.agreement(low, low) == (0.0, 1.0)


@pytest.mark.parametrize("kinds, found", [(["layout", "layout"], "layout"),
                                          (["schematic"], "schematic"),
                                          (["layout", "schematic"], None),
                                          (["extracted"], None), ([""], None)])
def test_the_netlist_simulated_is_one_known_kind(tmp_path, kinds, found):
    write_values(tmp_path, "row,where,value,unit,netlist\n" + "".join(
        f"startup,tt temp=27,0.03,ms,{kind}\n" for kind in kinds))
    if found:
        assert block_report.read_netlist(tmp_path) == found
    else:
        with pytest.raises(ReportError, match="no single netlist"):
            block_report.read_netlist(tmp_path)


def test_the_netlist_column_missing_fails(tmp_path):
    write_values(tmp_path, "row,where,value\nstartup,tt temp=27,0.03\n")
    with pytest.raises(ReportError, match="no single netlist"):
        block_report.read_netlist(tmp_path)
    with pytest.raises(ReportError, match="no figures"):
        block_report.read_netlist(tmp_path / "none")


def test_write_needs_the_commit(tmp_path, capsys):
    write_values(tmp_path, "row,where,value,unit,netlist\nstartup,tt temp=27,0.03,ms,layout\n")
    assert block_report.main(["--report", str(tmp_path), "--write"]) == 1
    assert "--commit" in capsys.readouterr().err
