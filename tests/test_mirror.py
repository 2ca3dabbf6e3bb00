
import pytest

from camref import cells
from camref.cells import Mirror
from camref.kit import KitError
from camref.netlist import render

from layout_nets import Nets, TraceError, centroids, check_ring, fingers

MIRRORS = [cell for cell in cells.CELLS if isinstance(cell, Mirror)]


def read_back(layout):
    """Device letters left to right as the wiring shows them (D for a dummy), and the fingers."""
    found = fingers(layout)
    letters = []
    for finger in found:
        drains = {finger.left, finger.right} - {"s"}
        if not drains:
            assert finger.gate == "s"
            letters.append("D")
            continue
        assert finger.gate == "in" and len(drains) == 1
        drain = drains.pop()
        letters.append("A" if drain == "in" else drain.removeprefix("out_").upper())
    return "".join(letters), found


def device_of(finger):
    drains = {finger.left, finger.right} - {"s"}
    return drains.pop() if drains else "dummy"


# the three sizes
def test_catalogue_holds_three_mirrors():
    assert [cell.name for cell in MIRRORS] == [
        "mirror_pfet_w3p75_l8_abba", "mirror_pfet_w3p75_l8_abcddcba", "mirror_nfet_w4_l8_babbab"]


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda cell: cell.name)
def test_fingers_follow_the_pattern(cell):
    letters, _ = read_back(cell.layout())
    assert letters == "D" + "".join(letter * 2 for letter in cell.pattern) + "D"


@pytest.mark.parametrize("cell", MIRRORS + [Mirror("nfet", 0.42, 0.15, "ABCCBAABCCBA")],
                         ids=lambda cell: cell.name)
def test_devices_share_one_centroid(cell):
    _, found = read_back(cell.layout())
    points = centroids(found, device_of)
    assert set(points) == {"dummy", "in"} | {f"out_{letter.lower()}" for letter in cell.outputs}
    x, y = points["in"]
    for device, (other_x, other_y) in points.items():
        assert abs(other_x - x) <= 5 and abs(other_y - y) <= 5, device


def test_centroid_check_sees_an_unbalanced_row():
    # built round the generator's own refusal, to show that the check above has teeth
    cell = object.__new__(Mirror)
    for name, value in (("kind", "nfet"), ("width", 1), ("length", 1), ("pattern", "AABB"),
                        ("kit", "sky130A")):
        object.__setattr__(cell, name, value)
    _, found = read_back(cell.layout())
    points = centroids(found, device_of)
    assert abs(points["in"][0] - points["out_b"][0]) > 5


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda cell: cell.name)
def test_row_is_inside_its_ring(cell):
    check_ring(cell.layout(), cell.kind)


def test_netlist_has_two_fingers_a_letter_and_two_dummies():
    cell = Mirror("pfet", 3.75, 8, "BABBAB")
    lines = [line.split() for line in render("mirror.spice.j2", **cell.netlist_context()).splitlines()
             if line.startswith("X")]
    assert sum(line[1:5] == ["in", "in", "s", "b"] for line in lines) == 4
    assert sum(line[1:5] == ["out_b", "in", "s", "b"] for line in lines) == 8
    assert sum(line[1:5] == ["s", "s", "s", "b"] for line in lines) == 2
    assert all(line[5:] == ["sky130_fd_pr__pfet_01v8", "w=3.75", "l=8"] for line in lines)


# refusals
@pytest.mark.parametrize("width, length", [(0.415, 8), (4, 0.145)])
def test_refuses_size_below_kit_minimum(width, length):
    with pytest.raises(KitError, match="below the kit minimum"):
        Mirror("nfet", width, length, "ABBA")


def test_takes_kit_minimum():
    assert Mirror("pfet", 0.42, 0.15, "ABBA").layout().shapes


@pytest.mark.parametrize("pattern, message", [
    ("ABZA", "names device Z but has no device C"),
    ("ABDDBA", "names device D but has no device C"),
    ("", "non-empty"),
    (None, "non-empty"),
    (["A", "B", "B", "A"], "non-empty"),
    ("AB BA", "capital letters"),
    ("abba", "capital letters"),
    ("BCCB", "no input device A"),
    ("AAAA", "no output"),
    ("AABB", "centred"),
    ("ABAB", "centred"),
    ("BAABC", "centred"),
])
def test_refuses_pattern(pattern, message):
    with pytest.raises(KitError, match=message):
        Mirror("nfet", 1, 4, pattern)


@pytest.mark.parametrize("arguments", [
    {"width": -1, "length": 4},
    {"width": 1, "length": -4},
    {"width": None, "length": 4},
    {"width": 1, "length": None},
])
def test_refuses_negative_or_missing(arguments):
    with pytest.raises(KitError):
        Mirror("nfet", pattern="ABBA", **arguments)


def test_refuses_missing_argument():
    with pytest.raises(TypeError):
        Mirror("nfet", 1, 4)


def test_refuses_unknown_kind_and_kit():
    with pytest.raises(KitError, match="kind"):
        Mirror("nfet_lvt", 1, 4, "ABBA")
    with pytest.raises(KitError, match="nokit"):
        Mirror("nfet", 1, 4, "ABBA", kit="nokit")


def test_trace_fails_on_a_label_off_its_metal():
    layout = MIRRORS[0].layout()
    layout.labels[0] = type(layout.labels[0])("in", "metal2", layout.labels[0].rect)
    with pytest.raises(TraceError):
        Nets(layout)
