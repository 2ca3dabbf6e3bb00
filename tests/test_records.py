import pytest

from camref import records, sizing
from camref.kit import KitError


@pytest.mark.parametrize("kind", ["nokit_nfet", "nokit", "NFET", ""])
def test_group_of_unknown_kind_fails_at_once(kind):
    with pytest.raises(KitError) as refused:
        records.Group(1.0, 1.0, 1, kind)
    assert str(refused.value) == f"unknown transistor kind {kind!r} (nfet or pfet)"


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_group_of_either_kind_passes(kind):
    assert records.Group(0.42, 0.15, 1, kind).device.model == f"sky130_fd_pr__{kind}_01v8"


def test_sizes_with_a_device_of_unknown_kind_fail():
    text = records.SIZES.read_text()
    assert 'kind = "pfet"' in text
    with pytest.raises(records.SizingError) as refused:
        records.parse(text.replace('kind = "pfet"', 'kind = "nokit"', 1))
    assert str(refused.value) == ("reference.mirror in the sizes file is not a device group: "
                                  "unknown transistor kind 'nokit' (nfet or pfet)")


def test_sizing_reads_the_same_records():
    assert sizing.Group is records.Group
    assert sizing.load is records.load
    assert sizing.SizingError is records.SizingError
