import pytest

from camref import cells
from camref.geometry import Layout, Rect
from camref.layout import route
from camref.layout.route import RouteError, Router, access_point
from test_merge import problems

UNIT = "ring_ptap_nfet_w1_l4_f1"
MIRROR = "mirror_pfet_w3p75_l8_abba"


def gap(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return max(dx, dy) if min(dx, dy) == 0 else (dx * dx + dy * dy) ** 0.5


def joined(first, second):
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 \
        and second.y0 <= first.y1


def groups(layout):
    """The block's own straps joined into nets: metal2 and metal3 pieces and the vias between."""
    shapes = [(layer, rect) for layer, rect in layout.shapes if layer in ("metal2", "metal3", "via2")]
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, (layer_i, rect_i) in enumerate(shapes):
        for j in range(i):
            layer_j, rect_j = shapes[j]
            if joined(rect_i, rect_j) and (layer_i == layer_j or "via2" in (layer_i, layer_j)):
                parent[find(i)] = find(j)
    found = {}
    for index, (layer, rect) in enumerate(shapes):
        found.setdefault(find(index), []).append((layer, rect))
    return list(found.values())


@pytest.fixture(scope="module")
def unit():
    return cells.by_name(UNIT).layout()


def two_units(unit):
    block = Layout("block")
    first = block.place(unit, "first", 0, 0)
    second = block.place(unit, "second", 12000, 0, "S")
    return block, first, second


# landings on every port of the catalogue

@pytest.mark.parametrize("cell", cells.CELLS, ids=lambda cell: cell.name)
def test_every_port_has_a_landing(cell):
    layout = cell.layout()
    for port in cell.ports:
        (x, y), layer = access_point(layout, port)
        pin = next(label for label in layout.labels if label.name == port)
        assert layer in ("metal1", "metal2", "metal3")
        assert any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1
                   for rect in route.connected(layout.on(pin.layer), pin.rect)) or layer != pin.layer


def test_landing_follows_the_instance(unit):
    block, first, second = two_units(unit)
    (x, y), _ = access_point(unit, "g")
    assert access_point(first, "g")[0] == first.point(x, y)
    assert access_point(second, "g")[0] == second.point(x, y)


def test_missing_port_is_refused(unit):
    with pytest.raises(RouteError, match="no port"):
        access_point(unit, "nothing")


def test_buried_pin_is_refused():
    cell = Layout("buried")
    cell.paint("metal1", Rect(0, 0, 400, 400))
    cell.label("p", "metal1", Rect(0, 0, 400, 400))
    cell.paint("metal2", Rect(-2000, -2000, 2400, 2400))
    with pytest.raises(RouteError, match="no place"):
        access_point(cell, "p")


def test_landing_keeps_clear_of_another_net(unit):
    (x, y), _ = access_point(unit, "b")
    avoid = {"metal3": [Rect(x - 100, y - 100, x + 100, y + 100)]}
    (moved_x, moved_y), _ = access_point(unit, "b", avoid)
    assert (moved_x, moved_y) != (x, y)
    pad = Rect(moved_x - 245, moved_y - 245, moved_x + 245, moved_y + 245)
    assert gap(pad, avoid["metal3"][0]) >= route.SPACING["metal3"]


# straps

@pytest.fixture(scope="module")
def mirror():
    return cells.by_name(MIRROR).layout()


def routed(mirror):
    block = Layout("block")
    first = block.place(mirror, "first", 0, 0)
    second = block.place(mirror, "second", 0, 20000, "FS")
    router = Router(block)
    router.pin("cross", first, "in")
    router.pin("cross", second, "out_b")
    router.pin("other", first, "out_b")
    router.pin("other", second, "in")
    for instance in (first, second):
        router.pin("source", instance, "s")
        router.pin("body", instance, "b")
        router.pin("substrate", instance, "vss")
    pads = {"body": router.terminal("body", -6000, 10000)}
    router.route(["cross", "other"])
    return block, router, pads


def test_each_net_is_one_piece_and_nets_stay_apart(mirror):
    block, router, _ = routed(mirror)
    pieces = groups(block)
    assert len(pieces) == len(router.terminals) == 5
    for net, points in router.terminals.items():
        holding = [index for index, piece in enumerate(pieces)
                   if any(layer == "metal3" and rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1
                          for layer, rect in piece for x, y, _ in points)]
        assert len(set(holding)) == 1, net
    for index, piece in enumerate(pieces):
        for other in pieces[index + 1:]:
            for layer, rect in piece:
                for other_layer, other_rect in other:
                    if layer == other_layer and layer in route.SPACING:
                        assert gap(rect, other_rect) >= route.SPACING[layer]


def test_one_net_leaves_no_gap_under_the_rule(mirror):
    block, _, _ = routed(mirror)
    for piece in groups(block):
        for layer in ("metal2", "metal3"):
            rects = [rect for kind, rect in piece if kind == layer]
            for index, rect in enumerate(rects):
                for other in rects[index + 1:]:
                    if joined(rect, other) or gap(rect, other) >= route.SPACING[layer]:
                        continue
                    # the gap between them must be painted over
                    x = (max(rect.x0, other.x0) + min(rect.x1, other.x1)) / 2
                    y = (max(rect.y0, other.y0) + min(rect.y1, other.y1)) / 2
                    assert any(cover.x0 <= x <= cover.x1 and cover.y0 <= y <= cover.y1
                               for cover in rects), (layer, rect, other)


def test_cuts_are_painted_last(mirror):
    block, _, _ = routed(mirror)
    kinds = [layer for layer, _ in block.shapes]
    first_cut = min(index for index, kind in enumerate(kinds) if kind in ("via1", "via2"))
    assert all(kind in ("via1", "via2") for kind in kinds[first_cut:])


def test_walled_in_pin_fails():
    cell = Layout("walled")
    cell.paint("metal1", Rect(0, 0, 400, 400))
    cell.label("p", "metal1", Rect(0, 0, 400, 400))
    for layer in ("metal2", "metal3"):
        for rect in (Rect(-3000, -3000, 3400, -1500), Rect(-3000, 1900, 3400, 3400),
                     Rect(-3000, -1500, -1500, 1900), Rect(1900, -1500, 3400, 1900)):
            cell.paint(layer, rect)
    block = Layout("block")
    inside = block.place(cell, "inside", 0, 0)
    router = Router(block)
    router.pin("net", inside, "p")
    router.terminal("net", -8000, 0)
    with pytest.raises(RouteError, match="no strap for net net"):
        router.route()


# one net's metal merged

def test_close_pads_of_one_net_leave_no_notch():
    block = Layout("block")
    block.paint("metal1", Rect(-2000, -2000, -1800, -1800))
    router = Router(block)
    # two metal3 terminals 600 nm apart: their 490 nm pads stand 110 nm apart over the run
    router.terminal("net", 0, 0)
    router.terminal("net", 600, 0)
    router.route()
    pads = [route._square(x, y, route.PADS["metal3"]) for x, y in ((0, 0), (600, 0))]
    run = Rect(-route.WIRE // 2, -route.WIRE // 2, 600 + route.WIRE // 2, route.WIRE // 2)
    assert problems(pads + [run], route.SPACING["metal3"]) == ["notch"]
    metal3 = [rect for layer, rect in block.shapes if layer == "metal3"]
    assert not problems(metal3, route.SPACING["metal3"])


@pytest.mark.parametrize("apart, kept", [(route.CUT_SPACING["via2"] - 5, 1),
                                         (route.CUT_SPACING["via2"], 2), (-100, 1)])
def test_cuts_of_one_net_keep_their_spacing(apart, kept):
    side = route.VIA2
    cuts = [Rect(0, 0, side, side), Rect(side + apart, 0, 2 * side + apart, side)]
    assert route._spread(cuts, route.CUT_SPACING["via2"]) == cuts[:kept]


def test_two_nets_too_close_are_refused():
    drawn = {"a": {"metal3": [Rect(0, 0, 1000, 300)]},
             "b": {"metal3": [Rect(0, 595, 1000, 895)]}}
    with pytest.raises(RouteError, match="nets a and b come within 300 nm"):
        route._check_apart("block", drawn)
    drawn["b"]["metal3"] = [Rect(0, 600, 1000, 900)]
    route._check_apart("block", drawn)


def test_run_over_a_narrow_shape_between_far_lines_is_blocked():
    # two grid points 2 um apart, clear of a 0.14 um strip that stands between them
    strip = [Rect(950, -500, 1090, 500)]
    runs = Router._blocked_runs(strip, [0, 2000], [0, 3000], route.WIRE, route.CLEARANCE["metal2"])
    assert (0, 0, 1, 0) in runs
    assert (0, 1, 1, 0) not in runs and (0, 0, 0, 1) not in runs
    assert not Router._blocked(strip, [0, 2000], [0, 3000], route.WIRE, route.CLEARANCE["metal2"])
