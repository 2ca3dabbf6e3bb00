import re
import tomllib
from pathlib import Path

import pytest

from camref import cells, records
from camref.cells import ResistorArray, UnitTransistor
from camref.cells.resistor_array import PITCH, STRIP_WIDTH
from camref.kit import KitError
from camref.netlist import render

SWITCH = UnitTransistor("nfet", 0.42, 0.15)
ARRAYS = [cell for cell in cells.CELLS if isinstance(cell, ResistorArray)]
SIZES = records.load()


def _netlist(array):
    return render(cells.template(array), **array.netlist_context())


def _instances(netlist, device):
    return [line.split() for line in netlist.splitlines()
            if line.startswith("X") and f"sky130_fd_pr__{device} " in line]


def _chains(netlist, nodes):
    """Strips in series from each node to the next, walked through the nets inside a segment."""
    neighbours = {}
    for _, a, b, body, *_ in _instances(netlist, "res_xhigh_po_0p35"):
        assert body == "vss"
        if a == b == "vss":
            continue
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    counts = []
    for low, high in zip(nodes, nodes[1:]):
        reached = []
        for first in neighbours[low]:
            previous, net, count = low, first, 1
            while net not in nodes:
                following = [other for other in neighbours[net] if other != previous]
                assert len(following) == 1, f"{net} is not a plain series node"
                previous, net, count = net, following[0], count + 1
            if net == high:
                reached.append(count)
        assert len(reached) == 1, f"{len(reached)} strings run from {low} to {high}"
        counts.append(reached[0])
    return counts


# catalogue
def test_catalogue_follows_the_committed_sizes():
    fine, study, reference = ARRAYS
    switch = SIZES["fine"]["switch"]
    assert fine.bits == SIZES["fine"]["bits"] and study.bits == 3
    for array in (fine, study):
        assert array.strips == 1
        assert (array.switch.kind, array.switch.width, array.switch.length, array.switch.fingers) == \
            (switch.kind, switch.width, switch.length, switch.fingers)
    assert (reference.bits, reference.strips, reference.switch) == (1, SIZES["reference"]["strips"], None)
    assert {array.strip_length for array in ARRAYS} == {SIZES["reference"]["strip_length"]}
    assert {array.strip_width for array in ARRAYS} == {SIZES["reference"]["strip_width"]}


def test_signoff_lists_every_array():
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "camref.toml").read_text())
    assert {array.name for array in ARRAYS} <= set(config["library"]["cells"])


# refusals
def test_refuses_strip_below_kit_minimum():
    with pytest.raises(KitError, match="below the kit minimum"):
        ResistorArray(0.505, 3, SWITCH)
    assert ResistorArray(0.51, 3, SWITCH).layout().on("xpolyres")


@pytest.mark.parametrize("width", [0.345, 0.355, 0.69])
def test_refuses_width_other_than_the_device_name(width):
    with pytest.raises(KitError, match="0.35 um wide"):
        ResistorArray(13.81, 3, SWITCH, strip_width=width)


@pytest.mark.parametrize("bits", [0, -1])
def test_refuses_bits_below_one(bits):
    with pytest.raises(KitError, match="bits"):
        ResistorArray(13.81, bits, SWITCH)


def test_takes_one_bit():
    array = ResistorArray(13.81, 1, SWITCH)
    assert array.segments == [1] and array.ports == ["top", "bottom", "g0", "vss"]


@pytest.mark.parametrize("arguments", [
    {"strip_length": -13.81},
    {"strip_length": None},
    {"strip_length": "13.81"},
    {"bits": None},
    {"bits": 1.5},
    {"bits": True},
    {"strips": 0},
    {"strips": -2},
    {"strips": None},
    {"strip_width": None},
    {"strip_width": -0.35},
    {"switch": (0.42, 0.15)},
])
def test_refuses_negative_or_missing(arguments):
    with pytest.raises(KitError):
        ResistorArray(**{"strip_length": 13.81, "bits": 3, "switch": SWITCH, **arguments})


def test_refuses_missing_argument():
    with pytest.raises(TypeError):
        ResistorArray(13.81)


def test_switch_defaults_to_the_fine_switch():
    fine = SIZES["fine"]["switch"]
    assert ResistorArray(13.81, 3).switch == UnitTransistor(fine.kind, fine.width, fine.length,
                                                             fine.fingers)


def test_takes_a_switch_given_as_a_group():
    array = ResistorArray(13.81, 3, records.Group(0.84, 0.15, 2))
    assert array.switch == UnitTransistor("nfet", 0.84, 0.15, 2)
    assert array.name == ResistorArray(13.81, 3, array.switch).name
    with pytest.raises(KitError, match="nfet"):
        ResistorArray(13.81, 3, records.Group(0.84, 0.15, 1, "pfet"))


def test_refuses_no_switch_on_more_than_one_bit():
    with pytest.raises(KitError, match="3 bits needs its bypass switch"):
        ResistorArray(13.81, 3, None)
    assert ResistorArray(13.81, 1, None).gates == []


def test_refuses_unknown_kit_and_wrong_switch():
    with pytest.raises(KitError, match="nokit"):
        ResistorArray(13.81, 3, SWITCH, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        ResistorArray(13.81, 3, UnitTransistor("nfet", 0.42, 0.15, kit="nokit"))
    with pytest.raises(KitError, match="nfet"):
        ResistorArray(13.81, 3, UnitTransistor("pfet", 0.42, 0.15))


# netlist
@pytest.mark.parametrize("array", ARRAYS + [ResistorArray(2, 4, SWITCH, strips=3),
                                            ResistorArray(2, 3, SWITCH, strips=2)],
                         ids=lambda array: array.name)
def test_segment_i_holds_strips_times_two_to_the_i(array):
    netlist = _netlist(array)
    assert _chains(netlist, array.nodes) == [array.strips * 2 ** bit for bit in range(array.bits)]
    strips = _instances(netlist, "res_xhigh_po_0p35")
    assert len(strips) == array.strips * (2 ** array.bits - 1) + 2
    assert all(words[-1] == f"l={array.strip_length:g}" for words in strips)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_dummies_at_both_ends_are_tied_to_vss(array):
    lines = [line for line in _netlist(array).splitlines() if line.startswith("X")]
    dummies = [line for line in lines if line.split()[1:4] == ["vss", "vss", "vss"]]
    assert len(dummies) == 2
    assert lines[0] == dummies[0] and lines[-1] == dummies[1]


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_each_switch_bypasses_its_own_segment(array):
    switches = _instances(_netlist(array), "nfet_01v8")
    if array.switch is None:
        assert switches == [] and array.ports == ["top", "bottom", "vss"]
        return
    assert len(switches) == array.bits * array.switch.fingers
    for bit, (low, high) in enumerate(zip(array.nodes, array.nodes[1:])):
        mine = [words for words in switches if words[2] == f"g{bit}"]
        assert len(mine) == array.switch.fingers
        assert all(words[1:5] == [high, f"g{bit}", low, "vss"] for words in mine)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_no_mult_or_m(array):
    assert not re.search(r"\b(m|mult)\s*=", _netlist(array), re.IGNORECASE)


# layout
@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_strips_are_straight_and_at_one_pitch(array):
    bodies = sorted(array.layout().on("xpolyres"), key=lambda rect: rect.x0)
    assert len(bodies) == sum(array.segments) + 2
    assert {(rect.width, rect.height, rect.y0) for rect in bodies} == \
        {(STRIP_WIDTH, bodies[0].height, bodies[0].y0)}
    assert {right.x0 - left.x0 for left, right in zip(bodies, bodies[1:])} == {PITCH}


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_one_closed_ptap_ring_round_everything(array):
    layout = array.layout()
    ring = layout.on("psd")
    assert len(ring) == 4
    outer = layout.bbox(["psd"])
    inner = layout.bbox(["ndiff", "poly", "xpolyres", "xpc"])
    assert outer.x0 < inner.x0 and outer.y0 < inner.y0 and outer.x1 > inner.x1 and outer.y1 > inner.y1
    sides = sorted(ring, key=lambda rect: (rect.width < rect.height, rect.y0, rect.x0))
    bottom, top, left, right = sides
    assert bottom.y1 <= inner.y0 and top.y0 >= inner.y1 and left.x1 <= inner.x0 and right.x0 >= inner.x1
    assert left.y0 <= bottom.y1 and left.y1 >= top.y0 and right.y0 <= bottom.y1 and right.y1 >= top.y0
