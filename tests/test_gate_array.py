import pytest

from camref import cells, sizing
from camref.blocks.bias_tree import BiasTree
from camref.cells import GateArray
from camref.kit import KitError
from camref.layout.route import access_point
from camref.netlist import render

from layout_nets import centroids, check_ring, fingers

ARRAYS = [cell for cell in cells.CELLS if isinstance(cell, GateArray)]
EXTRA = [GateArray("nfet", 0.42, 0.15, "ABCCBAABCCBA", "separate"),
         GateArray("pfet", 1, 1, "BAAB", "separate")]


def dummy_net(cell):
    return "b" if cell.separate else "s"


def read_back(cell, layout):
    """Device letters left to right as the wiring shows them (D for a dummy), and the fingers."""
    found = fingers(layout)
    letters = []
    for finger in found:
        if finger.gate == dummy_net(cell):
            assert finger.left == finger.right == dummy_net(cell)
            letters.append("D")
            continue
        assert finger.gate == "g"
        drains = [net for net in (finger.left, finger.right) if net.startswith("d_")]
        assert len(drains) == 1
        letter = drains[0].removeprefix("d_").upper()
        source = ({finger.left, finger.right} - set(drains)).pop()
        assert source == cell.source(letter)
        letters.append(letter)
    return "".join(letters), found


def device_of(finger):
    drains = [net for net in (finger.left, finger.right) if net.startswith("d_")]
    return drains[0] if drains else "dummy"


# the three sizes, and the bias tree's two rows
def test_catalogue_holds_five_arrays():
    assert [cell.name for cell in ARRAYS[:3]] == [
        "array_pfet_w3p75_l8_abcddcba", "array_pfet_w4_l0p5_abcddcba_split", "array_nfet_w1_l4_abba"]
    assert [cell.name for cell in ARRAYS[3:]] == [part.cell.name for part in BiasTree.from_sizes().parts]


def test_catalogue_rows_are_the_reference_mirror_branches():
    sizes = sizing.load()["reference"]["mirror"]
    top, cascode, _ = ARRAYS[:3]
    for row, group in ((top, sizes), (cascode, sizing.CASCODE)):
        assert (row.kind, row.width, row.length) == (group.kind, group.width, group.length)
        assert len(row.letters) == 4
        assert all(2 * row.pattern.count(letter) == group.fingers for letter in row.letters)
    assert not top.separate and cascode.separate


@pytest.mark.parametrize("cell", ARRAYS + EXTRA, ids=lambda cell: cell.name)
def test_fingers_follow_the_pattern(cell):
    letters, _ = read_back(cell, cell.layout())
    assert letters == "D" + "".join(letter * 2 for letter in cell.pattern) + "D"


@pytest.mark.parametrize("cell", ARRAYS + EXTRA, ids=lambda cell: cell.name)
def test_devices_share_one_centroid(cell):
    _, found = read_back(cell, cell.layout())
    points = centroids(found, device_of)
    assert set(points) == {"dummy"} | {cell.drain(letter) for letter in cell.letters}
    x, y = points["d_a"]
    for device, (other_x, other_y) in points.items():
        assert abs(other_x - x) <= 5 and abs(other_y - y) <= 5, device


@pytest.mark.parametrize("cell", ARRAYS + EXTRA, ids=lambda cell: cell.name)
def test_separate_row_has_an_island_a_unit(cell):
    diff = "ndiff" if cell.kind == "nfet" else "pdiff"
    islands = cell.layout().on(diff)
    assert len(islands) == (len(cell.pattern) + 2 if cell.separate else 1)


@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_row_is_inside_its_ring(cell):
    check_ring(cell.layout(), cell.kind)


@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_every_port_has_a_landing(cell):
    layout = cell.layout()
    assert layout.ports == cell.ports
    for port in layout.ports:
        access_point(layout, port)


def test_netlist_has_a_drain_and_source_a_letter_and_dummies_on_the_body():
    cell = GateArray("pfet", 4, 0.5, "BAAB", "separate")
    lines = [line.split() for line in render("gate_array.spice.j2", **cell.netlist_context()).splitlines()
             if line.startswith("X")]
    assert cell.ports == ["g", "s_a", "d_a", "s_b", "d_b", "b", "vss"]
    assert sum(line[1:5] == ["d_a", "g", "s_a", "b"] for line in lines) == 4
    assert sum(line[1:5] == ["d_b", "g", "s_b", "b"] for line in lines) == 4
    assert sum(line[1:5] == ["b", "b", "b", "b"] for line in lines) == 2
    assert all(line[5:] == ["sky130_fd_pr__pfet_01v8", "w=4", "l=0.5"] for line in lines)


def test_netlist_of_a_common_row_ties_its_dummies_to_the_source():
    cell = GateArray("nfet", 1, 4, "ABBA")
    lines = [line.split() for line in render("gate_array.spice.j2", **cell.netlist_context()).splitlines()
             if line.startswith("X")]
    assert cell.ports == ["g", "s", "d_a", "d_b", "b"]
    assert sum(line[1:5] == ["d_a", "g", "s", "b"] for line in lines) == 4
    assert sum(line[1:5] == ["s", "s", "s", "b"] for line in lines) == 2


# refusals
@pytest.mark.parametrize("pattern, message", [
    ("ABZA", "names device Z but has no device C"),
    ("", "non-empty"),
    (None, "non-empty"),
    ("abba", "capital letters"),
    ("BCCB", "has no device A"),
    ("AAAA", "no second device"),
    ("AABB", "centred"),
])
def test_refuses_pattern(pattern, message):
    with pytest.raises(KitError, match=f"gate array pattern.*{message}"):
        GateArray("nfet", 1, 4, pattern)


@pytest.mark.parametrize("sources", ["split", "Common", None, ""])
def test_refuses_unknown_sources(sources):
    with pytest.raises(KitError, match="'common' or 'separate'"):
        GateArray("nfet", 1, 4, "ABBA", sources)


def test_refuses_size_kind_and_kit():
    with pytest.raises(KitError, match="below the kit minimum"):
        GateArray("pfet", 4, 0.145, "ABBA", "separate")
    with pytest.raises(KitError, match="kind"):
        GateArray("nfet_lvt", 1, 4, "ABBA")
    with pytest.raises(KitError, match="nokit"):
        GateArray("nfet", 1, 4, "ABBA", kit="nokit")
