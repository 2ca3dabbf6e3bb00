import shutil

import pytest

from camref import cells
from camref.blocks.current_reference import PORTS, CurrentReference
from camref.blocks.parts import Part
from camref.build import STAMP, blocks, built_from_this_source, source_digest, write_layout
from camref.geometry import Instance, Layout, Rect
from camref.kit import KitError
from camref.layout.magic import MagicError, run_magic
from camref.layout.tcl import cell_tcl
from camref.netlist import subckt_ports

from test_magic import EXTRACT

UNIT = "ring_ptap_nfet_w1_l4_f1"
REFERENCE = CurrentReference.from_sizes()


@pytest.fixture(scope="module")
def unit():
    return cells.by_name(UNIT).layout()


# placing a cell
@pytest.mark.parametrize("orientation, corner", [("N", (10, 20)), ("S", (-10, -20)),
                                                 ("FN", (-10, 20)), ("FS", (10, -20))])
def test_orientation_moves_a_point(unit, orientation, corner):
    instance = Instance(unit, "x", 1000, 2000, orientation)
    assert instance.point(10, 20) == (1000 + corner[0], 2000 + corner[1])


def test_turned_box_keeps_its_size(unit):
    box = unit.bbox()
    for orientation in ("N", "S", "FN", "FS"):
        turned = Instance(unit, "x", 0, 0, orientation).bbox
        assert (turned.width, turned.height) == (box.width, box.height)


def test_unknown_orientation_and_second_name_are_refused(unit):
    with pytest.raises(ValueError, match="orientation"):
        Instance(unit, "x", 0, 0, "E")
    block = Layout("block")
    block.place(unit, "x", 0, 0)
    with pytest.raises(ValueError, match="placed twice"):
        block.place(unit, "x", 9000, 0)


def test_corner_placement_and_box_take_the_cells_in(unit):
    block = Layout("block")
    block.paint("metal3", Rect(0, 0, 500, 500))
    instance = block.place_corner(unit, "x", 3000, 4000, "S")
    assert (instance.bbox.x0, instance.bbox.y0) == (3000, 4000)
    assert block.bbox() == Rect(0, 0, instance.bbox.x1, instance.bbox.y1)


def test_pins_and_shapes_follow_the_instance(unit):
    instance = Instance(unit, "x", 5000, 0, "FN")
    label = next(label for label in unit.labels if label.name == "g")
    assert instance.pin("g").rect == instance.transform(label.rect)
    assert len(instance.on("metal1")) == len(unit.on("metal1"))
    with pytest.raises(KeyError, match="no port"):
        instance.pin("nothing")


def test_tcl_places_each_cell_by_name(unit):
    block = Layout("block")
    block.place(unit, "first", 0, 0)
    block.place(unit, "second", 10000, 0, "S")
    script = cell_tcl(block, "/library")
    assert "addpath /library" in script
    assert f"getcell {UNIT} child 0 0\nidentify first" in script
    assert f"getcell {UNIT} 180 child 0 0\nidentify second" in script
    with pytest.raises(ValueError, match="folder of built cells"):
        cell_tcl(block)


def test_tcl_braces_a_bus_label():
    cell = Layout("bus")
    cell.paint("metal3", Rect(0, 0, 500, 500))
    cell.label("code[2]", "metal3", Rect(0, 0, 500, 500))
    assert "label {code[2]} FreeSans" in cell_tcl(cell)


def test_block_needs_its_cells_built(tmp_path):
    with pytest.raises(MagicError):
        write_layout(REFERENCE, tmp_path)


def test_build_is_taken_only_with_the_stamp_of_this_code(tmp_path):
    assert not built_from_this_source(tmp_path)
    (tmp_path / STAMP).write_text("0" * 64 + "\n")
    assert not built_from_this_source(tmp_path)
    (tmp_path / STAMP).write_text(source_digest() + "\n")
    assert built_from_this_source(tmp_path)


# the reference's parts
def test_part_refuses_a_missing_or_stray_port():
    cell = cells.by_name(UNIT)
    with pytest.raises(KitError, match="g unconnected"):
        Part("x", cell, {"d": "a", "s": "b", "b": "c"})
    with pytest.raises(KitError, match="gate not on the cell"):
        Part("x", cell, {"d": "a", "g": "a", "s": "b", "b": "c", "gate": "d"})


def test_every_placed_cell_is_built_before_its_block():
    built = {cell.name for cell in cells.CELLS}
    for block in blocks():
        assert {part.cell.name for part in block.parts} <= built
        built.add(block.name)


def test_reference_refuses_a_ratio_without_a_core_array():
    with pytest.raises(KitError, match="K = 8"):
        CurrentReference(3, REFERENCE.strips, REFERENCE.strip_length, REFERENCE.core,
                         REFERENCE.mirror)


def test_reference_layout_places_its_parts_and_labels_its_ports():
    layout = REFERENCE.layout()
    assert [instance.name for instance in layout.instances] == [
        "core", "resistor", "startup", "cascode", "top"]
    assert layout.ports == PORTS
    assert all(label.layer == "metal3" for label in layout.labels)
    boxes = [instance.bbox for instance in layout.instances]
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert box.x1 <= other.x0 or other.x1 <= box.x0 or box.y1 <= other.y0 \
                or other.y1 <= box.y0


def test_built_reference_extracts_with_its_ports(built_library, tmp_path):
    folder = tmp_path / "extract"
    shutil.copytree(built_library / "mag", folder)
    run_magic(EXTRACT.format(name=REFERENCE.name), folder)
    extracted = (folder / f"{REFERENCE.name}.extracted.spice").read_text()
    assert subckt_ports(extracted, REFERENCE.name) == PORTS


# the on-state nodeset in a block
FLAT = ".subckt camref vdd vss\nX1 {nets} foo\n.ends\n"


def test_nodeset_follows_a_flat_block():
    nets = " ".join(f"xreference_{node}" for node in REFERENCE.nodeset_nodes)
    line = REFERENCE.checked_nodeset(FLAT.format(nets=nets), "xdut.xreference", within="camref")
    assert "v(xdut.xreference_ng)=" in line and "v(xdut.xreference_rs)=" in line
    assert line.count("v(") == len(REFERENCE.nodeset_nodes)


def test_nodeset_refuses_a_flat_block_without_a_node():
    nets = " ".join(f"xreference_{node}" for node in REFERENCE.nodeset_nodes if node != "pg")
    with pytest.raises(KitError, match="no node xreference_pg"):
        REFERENCE.checked_nodeset(FLAT.format(nets=nets), "xdut.xreference", within="camref")


def test_nodeset_keeps_subcircuit_names_in_the_schematic():
    line = REFERENCE.checked_nodeset(REFERENCE.netlist(), "xdut.xreference", within="camref")
    assert "v(xdut.xreference.ng)=" in line
    with pytest.raises(KitError, match="no subcircuit current_reference"):
        REFERENCE.checked_nodeset(".subckt camref a\n.ends\n", "xdut.xreference")


# the block's supply rails, on stand-ins of the reference and the generator

def stand_in(name, pins):
    cell = Layout(name)
    cell.paint("metal1", Rect(0, 0, 20000, 80000))
    for net, (x, y) in pins.items():
        cell.label(net, "metal3", Rect(x - 245, y - 245, x + 245, y + 245))
    return cell


def rails_on(reference_pins):
    from camref.blocks.generator import Block
    layout = Layout("camref")
    placed = {"reference": layout.place_corner(stand_in("reference", reference_pins),
                                               "reference", 0, 0),
              "generator": layout.place_corner(stand_in("generator", GENERATOR_PINS),
                                               "generator", 30000, 0)}
    return layout, placed, Block.rails(layout, placed)


REFERENCE_PINS = {"vdd": (245, 70475), "vss": (245, 245), "ibias": (245, 47685)}
GENERATOR_PINS = {"vdd": (245, 50830), "vss": (245, 38830), "gen_vss": (245, 26830)}


def test_rails_join_each_supply_alone():
    from camref.blocks.generator import RAIL, SUPPLIES
    layout, placed, ports = rails_on(REFERENCE_PINS)
    metal = layout.on("metal4")
    parent = list(range(len(metal)))

    def find(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for index, rect in enumerate(metal):
        for other in range(index):
            far = max(rect.x0 - metal[other].x1, metal[other].x0 - rect.x1,
                      rect.y0 - metal[other].y1, metal[other].y0 - rect.y1)
            if far <= 0:
                parent[find(index)] = find(other)
            else:
                assert far >= 300, "metal4 of two pieces closer than its spacing"
    # each via3 stands on a pin and in the metal4 of that pin's net alone
    nets = {}
    for cut in layout.on("via3"):
        owners = {find(index) for index, rect in enumerate(metal)
                  if rect.x0 <= cut.x0 and cut.x1 <= rect.x1 and rect.y0 <= cut.y0 and cut.y1 <= rect.y1}
        pins = [(name, label.name) for name, instance in placed.items()
                for label in [instance.pin(net) for net in SUPPLIES
                              if any(own.name == net for own in instance.cell.labels)]
                if label.rect.center == cut.center]
        assert len(owners) == 1 and len(pins) == 1
        nets.setdefault(pins[0][1], set()).update(owners)
    assert sorted(nets) == sorted(SUPPLIES) and all(len(found) == 1 for found in nets.values())
    assert len({found.pop() for found in nets.values()}) == len(SUPPLIES)
    assert len(layout.on("via3")) == 5
    assert all(port.width == port.height == RAIL for port in ports.values())


def test_rails_refuse_a_reference_pin_out_of_its_column():
    moved = dict(REFERENCE_PINS, vss=(1245, 245))
    with pytest.raises(KitError, match="supply column"):
        rails_on(moved)
