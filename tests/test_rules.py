import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from camref import cells
from camref.build import blocks, write_layout
from camref.cells import GuardedTransistor, MimCapacitor, ResistorArray, UnitTransistor

RULES = Path(__file__).resolve().parent.parent / "camref" / "rules.py"
GRID = 5

# sky130A GDS layers, written out here rather than taken from the script under test
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)
METAL1 = (68, 20)
CAPM = (89, 44)


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path or not shutil.which(path):
        pytest.fail(f"PYTHON_EXE ({path!r}) is not set or not found, and the rule script runs under it")
    return path


def rules(*paths, python=None):
    command = [*(python or [python_exe()]), str(RULES), *(str(path) for path in paths)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def passes(*paths):
    code, output = rules(*paths)
    assert code == 0, output
    assert output.count(": pass") == len(paths), output
    return output


def fails(*paths, says):
    code, output = rules(*paths)
    assert code != 0, output
    for text in [says] if isinstance(says, str) else says:
        assert text in output, output
    return output


@pytest.fixture
def built(built_library):
    return built_library / "gds"


# editing a built GDS
def edit(source, target, change=None):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if change:
        change(layout, top)
    layout.write(str(target))
    return target


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def put(layout, top, layer, shapes):
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def ring_of(layout, top):
    """The one closed tap ring: its outer box and its opening."""
    rings = [polygon for polygon in region(layout, top, TAP).each() if polygon.holes()]
    assert len(rings) == 1
    opening = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    return rings[0].bbox(), opening


# hand-drawn cases, in nm
class Case:
    def __init__(self, cell="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def paint(self, layer, shapes):
        self.top.shapes(self.layout.layer(*layer)).insert(shapes)

    def box(self, layer, x0, y0, x1, y1):
        self.paint(layer, db.Box(x0, y0, x1, y1))

    def fet(self, kind, x, y):
        """A 1 um square diffusion under one gate, with its implant."""
        diff = db.Box(x, y, x + 1000, y + 1000)
        self.paint(DIFF, diff)
        self.box(POLY, x + 400, y - 150, x + 600, y + 1150)
        self.paint(NSDM if kind == "nfet" else PSDM, diff.enlarged(125, 125))

    def resistor(self, x, y):
        """An xhigh_po strip 0.35 um wide, its 1.16 um body under the marker."""
        self.box(POLY, x, y, x + 350, y + 2000)
        self.box(POLY_RESISTOR, x, y + 420, x + 350, y + 1580)
        self.box(URPM, x - 460, y - 200, x + 810, y + 2200)

    def ring(self, kind, opening, width=410):
        tap = db.Region(opening.enlarged(width, width)) - db.Region(opening)
        implant = (db.Region(opening.enlarged(width + 125, width + 125))
                   - db.Region(opening.enlarged(-125, -125)))
        self.paint(TAP, tap)
        self.paint(PSDM if kind == "ptap" else NSDM, implant)

    def write(self, path):
        self.layout.write(str(path))
        return path


def guarded_pair(path, order):
    """Two nfets 6 um apart, each in a P+ ring where `order` says True."""
    case = Case()
    for index, guarded in enumerate(order):
        x = index * 6000
        case.fet("nfet", x, 0)
        if guarded:
            case.ring("ptap", db.Box(x - 500, -500, x + 1500, 1500))
    return case.write(path)


# built primitives
def test_every_built_cell_passes(built):
    layouts = sorted(built.glob("*.gds"))
    assert len(layouts) == len(cells.CELLS) + len(blocks())
    output = passes(*layouts)
    for cell in cells.CELLS:
        line = next(line for line in output.splitlines() if line.startswith(f"{cell.name}: "))
        assert line.startswith(f"{cell.name}: pass, ")
        if isinstance(cell, MimCapacitor):
            assert line == f"{cell.name}: pass, 1 MIM capacitor"
            continue
        assert " in 1 " in line and " in 2 " not in line
        # only an array of poly resistors may hold no transistor
        assert ("poly resistor bodies in 1 P+ ring" in line) == isinstance(cell, ResistorArray)
        assert ("fet in 1 " in line) != (isinstance(cell, ResistorArray) and cell.switch is None)
    for block in blocks():
        assert f"{block.name}: pass, " in output


def test_unit_transistor_carries_a_closed_ring():
    for transistor in [cell for cell in cells.CELLS if isinstance(cell, UnitTransistor)]:
        layout = transistor.layout()
        tap = "psd" if transistor.kind == "nfet" else "nsd"
        assert len(layout.on(tap)) == 4
        assert layout.ports == transistor.ports
        if transistor.kind == "pfet":
            well = layout.on("nwell")[0]
            ring = layout.bbox([tap])
            assert well.x0 < ring.x0 and well.y0 < ring.y0 and well.x1 > ring.x1 and well.y1 > ring.y1
            assert layout.on("psd")[0].y1 < well.y0


# a ring with a gap
@pytest.mark.parametrize("name", ["ring_ptap_nfet_w1_l4_f1", "unit_pfet_w1_l4_f1"])
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_with_one_grid_step_gap_fails(built, tmp_path, name, side):
    def cut(width):
        def change(layout, top):
            outer, opening = ring_of(layout, top)
            if side == "bottom":
                slot = db.Box(opening.center().x, outer.bottom, opening.center().x + width, opening.bottom)
            else:
                slot = db.Box(outer.left, opening.center().y, opening.left, opening.center().y + width)
            put(layout, top, TAP, region(layout, top, TAP) - db.Region(slot))
        return change

    passes(edit(built / f"{name}.gds", tmp_path / "whole.gds", cut(0)))
    kind = "nfet" if "nfet" in name else "pfet"
    ring = "P+" if kind == "nfet" else "N+"
    fails(edit(built / f"{name}.gds", tmp_path / "gap.gds", cut(GRID)),
          says=[f"{name}: {kind} at", f"is not inside a closed {ring} ring"])


# a gap in each ring of the flattened block, one side at a time
def test_gap_in_any_ring_of_the_block_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "camref.gds"))
    top = layout.top_cell()
    top.flatten(True)
    guarded = (region(layout, top, POLY) & region(layout, top, DIFF)) + region(layout, top, POLY_RESISTOR)

    # a ring round neither gate nor resistor body is one the rule never sees
    openings = []
    for ring in region(layout, top, TAP).each():
        for hole in range(ring.holes()):
            opening = db.Region(db.Polygon(list(ring.each_point_hole(hole))))
            assert not (guarded & opening).is_empty(), f"ring at {ring.bbox()} holds nothing"
            openings.append((ring.bbox(), opening.bbox()))
    assert openings

    def slots(outer, opening):
        x, y = opening.center().x, opening.center().y
        return [db.Box(x, outer.bottom, x + GRID, opening.bottom),
                db.Box(x, opening.top, x + GRID, outer.top),
                db.Box(outer.left, y, opening.left, y + GRID),
                db.Box(opening.right, y, outer.right, y + GRID)]

    taps = region(layout, top, TAP)
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    passes(whole)

    gapped = []
    for number, (outer, opening) in enumerate(openings):
        for side, slot in enumerate(slots(outer, opening)):
            put(layout, top, TAP, taps - db.Region(slot))
            gapped.append(tmp_path / f"ring{number}_side{side}.gds")
            layout.write(str(gapped[-1]))
    output = fails(*gapped, says=["camref: nfet at", "camref: pfet at", "camref: poly resistor body at",
                                  "is not inside a closed P+ ring", "is not inside a closed N+ ring"])
    assert f"rules: {len(gapped)} of {len(gapped)} layouts failed" in output


def test_gap_in_the_resistor_ring_of_the_block_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "camref.gds"))
    top = layout.top_cell()
    top.flatten(True)
    gates = region(layout, top, POLY) & region(layout, top, DIFF)
    bodies = region(layout, top, POLY_RESISTOR)

    # the ring round the current reference's resistor, which holds no transistor
    rings = []
    for ring in region(layout, top, TAP).each():
        for hole in range(ring.holes()):
            opening = db.Region(db.Polygon(list(ring.each_point_hole(hole))))
            if (gates & opening).is_empty():
                rings.append((ring.bbox(), opening.bbox(), (bodies & opening).count()))
    assert len(rings) == 1
    outer, opening, count = rings[0]
    assert count > 0

    # a 0.6 um cut across the middle of its bottom side
    x = opening.center().x
    cut = db.Box(x - 300, outer.bottom, x + 300, opening.bottom)
    put(layout, top, TAP, region(layout, top, TAP) - db.Region(cut))
    layout.write(str(tmp_path / "cut.gds"))
    output = fails(tmp_path / "cut.gds", says="is not inside a closed P+ ring")
    assert output.count("camref: poly resistor body at") == output.count("camref: ") == count


# a device just outside its opening
@pytest.mark.parametrize("name, side", [("ring_ptap_nfet_w1_l4_f1", "left"),
                                        ("ring_ptap_nfet_w2_l0p15_f4", "right"),
                                        ("unit_pfet_w1_l4_f1", "right"),
                                        ("ring_ntap_pfet_w3p75_l8_f2", "left")])
def test_diffusion_one_grid_step_past_the_opening_fails(built, tmp_path, name, side):
    def reach(past):
        def change(layout, top):
            _, opening = ring_of(layout, top)
            diff = region(layout, top, DIFF).bbox()
            grown = {
                "left": db.Box(opening.left - past, diff.bottom, diff.right, diff.top),
                "right": db.Box(diff.left, diff.bottom, opening.right + past, diff.top),
            }[side]
            put(layout, top, DIFF, db.Region(grown))
        return change

    passes(edit(built / f"{name}.gds", tmp_path / "edge.gds", reach(0)))
    kind = "nfet" if "nfet" in name else "pfet"
    ring = "P+" if kind == "nfet" else "N+"
    fails(edit(built / f"{name}.gds", tmp_path / "past.gds", reach(GRID)),
          says=[f"{name}: {kind} at", f"is not inside a closed {ring} ring"])


# a resistor body just outside its opening
@pytest.mark.parametrize("name, side", [("res_array_b1_u34_l13p81", "left"),
                                        ("res_array_b1_u34_l13p81", "bottom"),
                                        ("res_array_b3_u1_l13p81_nfet_w0p42_l0p15_f1", "right")])
def test_resistor_body_one_grid_step_past_the_opening_fails(built, tmp_path, name, side):
    def reach(past):
        def change(layout, top):
            _, opening = ring_of(layout, top)
            bodies = list(region(layout, top, POLY_RESISTOR).each())
            body = {
                "left": min(bodies, key=lambda body: body.bbox().left),
                "bottom": min(bodies, key=lambda body: body.bbox().bottom),
                "right": max(bodies, key=lambda body: body.bbox().right),
            }[side].bbox()
            grown = {
                "left": db.Box(opening.left - past, body.bottom, body.right, body.top),
                "bottom": db.Box(body.left, opening.bottom - past, body.right, body.top),
                "right": db.Box(body.left, body.bottom, opening.right + past, body.top),
            }[side]
            put(layout, top, POLY_RESISTOR, region(layout, top, POLY_RESISTOR) + db.Region(grown))
        return change

    passes(edit(built / f"{name}.gds", tmp_path / "edge.gds", reach(0)))
    output = fails(edit(built / f"{name}.gds", tmp_path / "past.gds", reach(GRID)),
                   says=[f"{name}: poly resistor body at", "is not inside a closed P+ ring"])
    assert output.count("is not inside") == 1


# a pfet whose N+ ring leaves its nwell
@pytest.mark.parametrize("name", ["ring_ntap_pfet_w1_l4_f1", "unit_pfet_w3p75_l8_f2"])
def test_pfet_ring_outside_its_own_nwell_fails(built, tmp_path, name):
    source = built / f"{name}.gds"

    def well(shapes):
        def change(layout, top):
            outer, opening = ring_of(layout, top)
            put(layout, top, NWELL, shapes(outer, opening))
        return change

    passes(edit(source, tmp_path / "exact.gds", well(lambda outer, opening: db.Region(outer))))

    says = "has its closed N+ ring outside its own nwell"
    fails(edit(source, tmp_path / "short.gds",
               well(lambda outer, opening: db.Region(outer.enlarged(0, -GRID)))), says=says)
    fails(edit(source, tmp_path / "opening.gds",
               well(lambda outer, opening: db.Region(opening))), says=says)

    # the ring in a well of its own, 100 nm from the device's well
    def split(outer, opening):
        device_well = db.Region(opening.enlarged(-200, -200))
        ring_well = db.Region(outer.enlarged(250, 250)) - db.Region(opening.enlarged(-100, -100))
        return device_well + ring_well

    fails(edit(source, tmp_path / "split.gds", well(split)), says=says)


# a ring of the other tap type
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_device_in_a_ring_of_the_other_tap_type_fails(tmp_path, kind):
    cell = GuardedTransistor(UnitTransistor(kind, 1, 4))
    ring = {"nfet": "P+", "pfet": "N+"}[kind]

    # the ring holds the cell's only taps of its type, and a pfet's substrate row is already P+
    swap = {"psd": "nsd", "psc": "nsc"} if kind == "nfet" else {"nsd": "psd", "nsc": "psc"}
    layout = cell.layout()
    swapped = replace(layout, shapes=[(swap.get(layer, layer), rect) for layer, rect in layout.shapes])
    faulty = SimpleNamespace(name=cell.name, layout=lambda: swapped)

    passes(write_layout(cell, tmp_path / "plain"))
    fails(write_layout(faulty, tmp_path / "swapped"),
          says=f"{kind} at (2.290, 0.500) um is not inside a closed {ring} ring")


# drawn cases
@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_bare_nfet_is_found_in_either_order(tmp_path, order):
    output = fails(guarded_pair(tmp_path / "pair.gds", order), says="is not inside a closed P+ ring")
    bare = order.index(False)
    assert output.count("is not inside") == 1
    assert f"nfet at ({bare * 6 + 0.5:.3f}, 0.500) um" in output
    passes(guarded_pair(tmp_path / "both.gds", (True, True)))


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_bare_resistor_body_is_found_in_either_order(tmp_path, order):
    def draw(order):
        case = Case()
        for index, guarded in enumerate(order):
            x = index * 6000
            case.resistor(x, 0)
            if guarded:
                case.ring("ptap", db.Box(x - 1000, -500, x + 1350, 2500))
        return case.write(tmp_path / "pair.gds")

    output = fails(draw(order), says="is not inside a closed P+ ring")
    bare = order.index(False)
    assert output.count("is not inside") == 1
    assert f"poly resistor body at ({bare * 6 + 0.175:.3f}, 1.000) um" in output
    assert "2 poly resistor bodies in 2 P+ rings" in passes(draw((True, True)))


@pytest.mark.parametrize("fault", ["N+ ring", "ring in an nwell"])
def test_resistor_body_in_an_n_ring_or_an_nwell_fails(tmp_path, fault):
    def draw(fault):
        case = Case()
        case.resistor(0, 0)
        opening = db.Box(-1000, -500, 1350, 2500)
        case.ring("ntap" if fault == "N+ ring" else "ptap", opening)
        if fault == "ring in an nwell":
            case.paint(NWELL, db.Region(opening.enlarged(1000, 1000)) - db.Region(opening))
        return case.write(tmp_path / "ring.gds")

    passes(draw(None))
    fails(draw(fault), says="poly resistor body at (0.175, 1.000) um is not inside a closed P+ ring")


@pytest.mark.parametrize("kind", ["nfet", "poly resistor body"])
@pytest.mark.parametrize("inner_first", [True, False])
def test_devices_group_by_their_innermost_ring(tmp_path, kind, inner_first):
    def draw(second):
        case = Case()
        for x, y in [(0, 0), second]:
            if kind == "nfet":
                case.fet("nfet", x, y)
            else:
                case.resistor(x, y)
        rings = [db.Box(-1000, -500, 1350, 2500), db.Box(-2500, -1500, 4350, 3500)]
        for opening in rings if inner_first else reversed(rings):
            case.ring("ptap", opening)
        return case.write(tmp_path / f"nested_{second[0]}.gds")

    # the second device in the outer ring only, then beside the first in the inner one
    devices = "2 nfet" if kind == "nfet" else "2 poly resistor bodies"
    assert f"{devices} in 2 P+ rings" in passes(draw((3000, 0)))
    assert f"{devices} in 1 P+ ring" in passes(draw((0, 1300) if kind == "nfet" else (-500, 0)))


@pytest.mark.parametrize("order", ["good first", "bad first"])
def test_any_failing_layout_fails_the_run(built, tmp_path, order):
    good = built / "unit_nfet_w1_l4_f1.gds"
    bad = guarded_pair(tmp_path / "pair.gds", (True, False))
    paths = [good, bad] if order == "good first" else [bad, good]
    output = fails(*paths, says="case: nfet at (6.500, 0.500) um")
    assert "unit_nfet_w1_l4_f1: pass" in output


def test_devices_sharing_an_opening_are_one_group(tmp_path):
    case = Case()
    case.fet("nfet", 0, 0)
    case.fet("nfet", 2000, 0)
    case.ring("ptap", db.Box(-500, -500, 3500, 1500))
    assert "2 nfet in 1 P+ ring" in passes(case.write(tmp_path / "shared.gds"))
    passes(guarded_pair(tmp_path / "apart.gds", (True, True)))
    assert "2 nfet in 2 P+ rings" in passes(tmp_path / "apart.gds")


@pytest.mark.parametrize("inner, outer", [("ptap", "ntap"), ("ntap", "ptap"), ("ptap", "ptap")])
def test_nested_rings_pass_in_either_order(tmp_path, inner, outer):
    case = Case()
    case.fet("nfet", 0, 0)
    case.ring(inner, db.Box(-500, -500, 1500, 1500))
    case.ring(outer, db.Box(-2000, -2000, 3000, 3000))
    assert "1 nfet in 1 P+ ring" in passes(case.write(tmp_path / "nested.gds"))


@pytest.mark.parametrize("guarded", [True, False])
def test_xhigh_po_over_diffusion_is_not_a_device(tmp_path, guarded):
    def draw(markers):
        case = Case()
        case.fet("nfet", 0, 0)
        case.ring("ptap", db.Box(-500, -500, 1500, 1500))
        if guarded:
            case.ring("ptap", db.Box(4500, -500, 6500, 3500))

        # the layers Magic writes for an xhigh_po body with its contact heads
        case.box(DIFF, 5000, 0, 6000, 3000)
        case.box(NSDM, 4875, -125, 6125, 3125)
        case.box(POLY, 5000, 500, 5350, 2500)
        if markers:
            case.box(POLY_RESISTOR, 5000, 920, 5350, 2080)
            case.box(URPM, 4540, 300, 5810, 2700)
            case.box(PSDM, 4890, 390, 5460, 2610)
        return case.write(tmp_path / f"resistor_{markers}.gds")

    if guarded:
        output = passes(draw(markers=True))
        assert "1 nfet in 1 P+ ring and 1 poly resistor body in 1 P+ ring" in output
        assert "2 nfet in 2 P+ rings" in passes(draw(markers=False))
    else:
        output = fails(draw(markers=True),
                       says="poly resistor body at (5.175, 1.500) um is not inside a closed P+ ring")
        assert "nfet at" not in output
        output = fails(draw(markers=False), says="nfet at (5.500, 1.500) um is not inside a closed P+ ring")
        assert "poly resistor body at" not in output


def test_resistor_only_cell_passes_and_empty_cell_fails(tmp_path):
    case = Case()
    case.resistor(0, 0)
    fails(case.write(tmp_path / "bare.gds"),
          says="case: poly resistor body at (0.175, 1.000) um is not inside a closed P+ ring")
    case.ring("ptap", db.Box(-1000, -500, 1350, 2500))
    assert "case: pass, 1 poly resistor body in 1 P+ ring" in passes(case.write(tmp_path / "resistor.gds"))

    case = Case()
    case.box(METAL1, 0, 0, 1000, 1000)
    fails(case.write(tmp_path / "metal.gds"), says="no nfet, pfet, poly resistor or MIM capacitor found")

    fails(Case().write(tmp_path / "blank.gds"), says="no nfet, pfet, poly resistor or MIM capacitor found")


def test_mim_capacitor_needs_no_ring_and_joins_the_count(tmp_path):
    case = Case()
    case.box(CAPM, 0, 0, 2000, 2000)
    assert "case: pass, 1 MIM capacitor" in passes(case.write(tmp_path / "mim.gds"))
    case.fet("nfet", 5000, 0)
    case.ring("ptap", db.Box(4500, -500, 6500, 1500))
    assert "case: pass, 1 nfet in 1 P+ ring and 1 MIM capacitor" in passes(case.write(tmp_path / "both.gds"))


def test_gate_straddling_an_nwell_edge_fails(tmp_path):
    case = Case()
    case.fet("pfet", 0, 0)
    case.ring("ntap", db.Box(-500, -500, 1500, 1500))
    case.box(NWELL, -1200, -1200, 2200, 2200)
    passes(case.write(tmp_path / "covered.gds"))

    case.top.shapes(case.layout.layer(*NWELL)).clear()
    case.box(NWELL, 495, -1200, 2200, 2200)
    fails(case.write(tmp_path / "straddled.gds"), says="is neither an nfet")


def test_nfet_ring_in_an_nwell_fails(tmp_path):
    def draw(well_width):
        case = Case()
        case.fet("nfet", 0, 0)
        case.ring("ptap", db.Box(-500, -500, 1500, 1500))
        if well_width:
            well = db.Region(db.Box(-500, -500, 1500, 1500).enlarged(well_width, well_width))
            case.paint(NWELL, well - db.Region(db.Box(-500, -500, 1500, 1500)))
        return case.write(tmp_path / f"well_{well_width}.gds")

    passes(draw(0))
    fails(draw(1000), says="nfet at (0.500, 0.500) um is not inside a closed P+ ring")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("implants", ["halves", "none"])
def test_ring_without_its_implant_all_round_is_open(tmp_path, kind, implants):
    case = Case()
    case.fet(kind, 0, 0)
    opening = db.Box(-500, -500, 1500, 1500)
    case.paint(TAP, db.Region(opening.enlarged(410, 410)) - db.Region(opening))
    if kind == "pfet":
        case.paint(NWELL, opening.enlarged(1000, 1000))
    if implants == "halves":
        own, other = (PSDM, NSDM) if kind == "nfet" else (NSDM, PSDM)
        case.box(own, -1035, -1035, 500, 2035)
        case.box(other, 500, -1035, 2035, 2035)
    ring = "P+" if kind == "nfet" else "N+"
    fails(case.write(tmp_path / "ring.gds"),
          says=f"{kind} at (0.500, 0.500) um is not inside a closed {ring} ring")


# inputs it cannot read
def test_missing_gds_fails(tmp_path):
    fails(tmp_path / "absent.gds", says="no such file")


def test_no_gds_argument_fails():
    code, output = rules()
    assert code != 0 and "usage" in output


@pytest.mark.parametrize("content, says", [
    (b"", "empty file"),
    (bytes(range(256)) * 8, "not a GDS stream"),
    (b"\x00\x06\x00\x02\x00\x03" + bytes(range(7, 256)) * 4, "unreadable GDS"),
    (b"ring_ptap_nfet_w1_l4_f1\n", "not a GDS stream"),
])
def test_garbled_gds_fails(tmp_path, content, says):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    fails(path, says=says)


def test_truncated_gds_fails(built, tmp_path):
    data = (built / "ring_ptap_nfet_w1_l4_f1.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    fails(path, says="unreadable GDS")
    path.write_bytes(data)
    passes(path)


def test_gds_with_no_or_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "none.gds"))
    fails(tmp_path / "none.gds", says="no top cell")

    case = Case("first")
    case.fet("nfet", 0, 0)
    case.ring("ptap", db.Box(-500, -500, 1500, 1500))
    passes(case.write(tmp_path / "one.gds"))
    case.layout.create_cell("second")
    fails(case.write(tmp_path / "two.gds"), says="2 top cells")


def test_missing_klayout_module_fails(built):
    # -S drops site-packages, where the klayout module lives
    code, output = rules(built / "unit_nfet_w1_l4_f1.gds", python=[python_exe(), "-S"])
    assert code != 0 and "klayout Python module is missing" in output
