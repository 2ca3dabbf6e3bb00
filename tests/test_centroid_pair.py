
import pytest

from camref import cells
from camref.cells import CentroidPair
from camref.kit import KitError
from camref.netlist import render

from layout_nets import centroids, check_ring, fingers

PAIRS = [cell for cell in cells.CELLS if isinstance(cell, CentroidPair)]


def device_of(finger):
    """A, B or D (dummy) from the nets that the finger's gate and columns reach."""
    terminals = {finger.gate, finger.left, finger.right}
    if terminals == {"b"}:
        return "D"
    for letter in "ab":
        if terminals == {"g" + letter, "s" + letter, "d" + letter}:
            assert (finger.left, finger.right) == ("s" + letter, "d" + letter)
            return letter.upper()
    raise AssertionError(f"finger with gate {finger.gate} between {finger.left} and {finger.right}")


def read_back(layout):
    """The array as drawn, top row first, one letter a finger."""
    rows = {}
    for finger in fingers(layout):
        rows.setdefault(finger.channel.y0, []).append((finger.channel.x0, device_of(finger)))
    return ["".join(letter for _, letter in sorted(row)) for _, row in sorted(rows.items(), reverse=True)]


# the three sizes
def test_catalogue_holds_three_pairs():
    assert [cell.name for cell in PAIRS] == [
        "pair_nfet_w4_l8_bbb_bab_bbb", "pair_pfet_w3p75_l8_ab_ba", "pair_nfet_w1_l4_abba_baab"]


@pytest.mark.parametrize("cell", PAIRS, ids=lambda cell: cell.name)
def test_placement_follows_the_rows_inside_a_dummy_ring(cell):
    drawn = read_back(cell.layout())
    across = len(cell.rows[0]) + 2
    assert drawn == ["D" * across] + [f"D{row}D" for row in cell.rows] + ["D" * across]


@pytest.mark.parametrize("cell", PAIRS + [CentroidPair("pfet", 0.42, 0.15, ["ABBA", "BAAB", "ABBA", "BAAB"])],
                         ids=lambda cell: cell.name)
def test_devices_share_one_centroid(cell):
    points = centroids(fingers(cell.layout()), device_of)
    (ax, ay), (bx, by) = points["A"], points["B"]
    assert abs(ax - bx) <= 5 and abs(ay - by) <= 5


def test_centroid_check_sees_an_unbalanced_array():
    # built round the generator's own refusal, to show that the check above has teeth
    cell = object.__new__(CentroidPair)
    for name, value in (("kind", "nfet"), ("width", 1), ("length", 1), ("rows", ("AB", "AB")),
                        ("kit", "sky130A")):
        object.__setattr__(cell, name, value)
    points = centroids(fingers(cell.layout()), device_of)
    assert abs(points["A"][0] - points["B"][0]) > 5
    assert abs(points["A"][1] - points["B"][1]) <= 5


def test_core_pair_has_ratio_eight():
    core = PAIRS[0]
    letters = "".join(read_back(core.layout()))
    assert letters.count("B") == 8 * letters.count("A") == 8
    lines = render("centroid_pair.spice.j2", **core.netlist_context()).splitlines()
    assert sum(line.startswith("XMB") for line in lines) == 8
    assert sum(line.startswith("XMA") for line in lines) == 1
    assert sum(line.startswith("XMDUM") for line in lines) == 16


@pytest.mark.parametrize("cell", PAIRS, ids=lambda cell: cell.name)
def test_array_is_inside_its_ring(cell):
    check_ring(cell.layout(), cell.kind)


# refusals
@pytest.mark.parametrize("width, length", [(0.415, 8), (4, 0.145)])
def test_refuses_size_below_kit_minimum(width, length):
    with pytest.raises(KitError, match="below the kit minimum"):
        CentroidPair("nfet", width, length, ["AB", "BA"])


def test_takes_kit_minimum():
    assert CentroidPair("nfet", 0.42, 0.15, ["AB", "BA"]).layout().shapes


@pytest.mark.parametrize("rows, message", [
    (["AC", "CA"], "devices A and B only"),
    (["ab", "ba"], "devices A and B only"),
    (["AB", "BZ"], "devices A and B only"),
    ([], "list of strings"),
    (None, "list of strings"),
    ("ABBA", "list of strings"),
    (["AB", ""], "empty row"),
    (["AB", 12], "empty row"),
    (["AB", "B"], "ragged"),
    (["ABBA", "BAAB", "AB"], "ragged"),
    (["ABBA"], "smaller than 2 x 2"),
    (["A", "B"], "smaller than 2 x 2"),
    (["AA", "AA"], "no device B"),
    (["AB", "AB"], "centred"),
    (["AA", "BB"], "centred"),
    (["ABB", "BAB", "BBB"], "centred"),
])
def test_refuses_rows(rows, message):
    with pytest.raises(KitError, match=message):
        CentroidPair("nfet", 1, 4, rows)


@pytest.mark.parametrize("arguments", [
    {"width": -1, "length": 4},
    {"width": 1, "length": -4},
    {"width": None, "length": 4},
    {"width": 1, "length": None},
])
def test_refuses_negative_or_missing(arguments):
    with pytest.raises(KitError):
        CentroidPair("nfet", rows=["AB", "BA"], **arguments)


def test_refuses_missing_argument():
    with pytest.raises(TypeError):
        CentroidPair("nfet", 1, 4)


def test_refuses_unknown_kind_and_kit():
    with pytest.raises(KitError, match="kind"):
        CentroidPair("pfet_lvt", 1, 4, ["AB", "BA"])
    with pytest.raises(KitError, match="nokit"):
        CentroidPair("nfet", 1, 4, ["AB", "BA"], kit="nokit")
