import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from camref import cells, records
from camref.blocks.bias_tree import INPUT, LETTERS, PORTS, BiasTree
from camref.cells.gate_array import centred_pattern
from camref.kit import KitError
from camref.layout.magic import run_magic
from camref.netlist import subckt_ports
from camref.records import Group, SizingError
from camref.sizing import output

from test_gate_array import device_of, read_back
from test_magic import EXTRACT

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bias_tree.toml"
CONTRACT = "vdd vss iin out[7] out[6] out[5] out[4] out[3] out[2] out[1] out[0]"
TREE = BiasTree.from_sizes()
BOTTOM = Group(1.6, 20, 4, "nfet")
TOP = Group(4, 0.5, 4, "nfet")


def flat_devices(text, name="bias_tree"):
    """(d, g, s, b, model, w, l) of every device in subcircuit `name`, through its instances."""
    bodies = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            bodies[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            bodies[current][1].append(words)

    def expand(cell, nets):
        ports, lines = bodies[cell]
        found = []
        for words in lines:
            named = [nets.get(word, word) for word in words[1:]]
            if words[-1] in bodies:
                found += expand(words[-1], dict(zip(bodies[words[-1]][0], named[:-1])))
            else:
                sizes = dict(word.split("=") for word in named[5:])
                found.append((*named[:5], float(sizes["w"]), float(sizes["l"])))
        return found

    return expand(name, {port: port for port in bodies[name][0]})


# netlist
def test_netlist_ports_are_the_contract():
    assert PORTS == CONTRACT.split()
    assert subckt_ports(TREE.netlist(), "bias_tree") == PORTS


def test_every_branch_is_a_bottom_and_top_pair_on_the_gate():
    devices = flat_devices(TREE.netlist())
    model = "sky130_fd_pr__nfet_01v8"
    assert {device[4] for device in devices} == {model}
    bottom = (TREE.bottom.width, TREE.bottom.length)
    top = (TREE.top.width, TREE.top.length)
    branches = [("iin", "mid_in")] + [(f"out[{index}]", f"mid{index}") for index in range(8)]
    for drain, middle in branches:
        assert devices.count((middle, "iin", "vss", "vss", model, *bottom)) == TREE.bottom.fingers
        assert devices.count((drain, "iin", middle, "vss", model, *top)) == TREE.top.fingers
    assert devices.count(("vss",) * 4 + (model, *bottom)) == 2
    assert devices.count(("vss",) * 4 + (model, *top)) == 2
    assert len(devices) == 9 * (TREE.bottom.fingers + TREE.top.fingers) + 4


def test_parts_are_catalogue_cells_of_the_committed_sizes():
    sizes = records.load()["bias_tree"]
    assert (TREE.bottom, TREE.top) == (sizes["bottom"], sizes["top"])
    names = {cell.name for cell in cells.CELLS}
    assert all(part.cell.name in names for part in TREE.parts)


# the rows' patterns
@pytest.mark.parametrize("row", TREE.rows, ids=lambda row: row.name)
def test_input_in_the_middle_and_dummies_at_both_ends(row):
    _, found = read_back(row, row.layout())
    devices = [device_of(finger) if finger.gate == "g" else "dummy" for finger in found]
    middle = len(devices) // 2
    assert devices[0] == devices[-1] == "dummy"
    assert "dummy" not in devices[1:-1]
    assert devices[middle - 2:middle + 2] == [f"d_{INPUT}"] * 4
    assert sorted(set(devices[1:-1])) == [f"d_{letter}" for letter in [INPUT] + LETTERS]


@pytest.mark.parametrize("fingers, pattern", [(4, "CBAABC"), (8, "CBACBAABCABC")])
def test_centred_pattern_mirrors_every_device_about_the_middle(fingers, pattern):
    assert centred_pattern(3, fingers) == pattern


# refusals, each in one line
@pytest.mark.parametrize("bottom, top, says", [
    (Group(1.6, 20, 6, "nfet"), TOP, "bias tree bottom: a centred gate array needs a multiple "
                                     "of 4 fingers a device, one unit on each side of the middle, "
                                     "not 6"),
    (BOTTOM, Group(4, 0.5, 2, "nfet"), "bias tree top: a centred gate array needs a multiple of "
                                       "4 fingers a device, one unit on each side of the middle, "
                                       "not 2"),
    (Group(1.6, 20, 4, "pfet"), TOP, "bias tree bottom must be an nfet group, not Group("),
    (BOTTOM, (4, 0.5), "bias tree top must be an nfet group, not (4, 0.5)"),
    (Group(0.42, 20, 4, "nfet"), TOP, "nfet_01v8 W 0.42 um, L 20 um is outside the kit's model "
                                      "bins at ss"),
])
def test_refuses_bad_sizes(bottom, top, says):
    with pytest.raises(KitError) as refused:
        BiasTree(bottom, top)
    assert says in str(refused.value)
    assert "\n" not in str(refused.value)


def test_refuses_a_length_off_the_grid():
    with pytest.raises(KitError) as refused:
        BiasTree(Group(1.6, 20.002, 4, "nfet"), TOP)
    assert "off the 5 nm grid" in str(refused.value) and "\n" not in str(refused.value)


def test_sizes_without_the_tree_or_with_a_garbled_device_fail():
    text = records.SIZES.read_text()
    start = text.index("\n[bias_tree]")
    with pytest.raises(SizingError, match=r"^the sizes have no \[bias_tree\] table"):
        BiasTree.from_sizes(records.parse(text[:start] + "\n"))
    with pytest.raises(SizingError) as refused:
        records.parse(text.replace('top = { width', 'top = { wide', 1))
    assert str(refused.value) == "bias_tree.top in the sizes file is not a device group: 'width'"


def test_sizing_keeps_the_tree_table(tmp_path):
    kept = output.kept_tables()
    assert kept.startswith("\n[bias_tree]\n") and records.SIZES.read_text().endswith(kept)
    alone = tmp_path / "sizes.toml"
    alone.write_text("[fine]\nbits = 8\n")
    assert output.kept_tables(alone) == ""
    assert output.kept_tables(tmp_path / "missing.toml") == ""
    between = tmp_path / "between.toml"
    between.write_text("[fine]\nbits = 8\n\n[bias_tree]\nbottom = 1\n\n[later]\nx = 2\n")
    assert output.kept_tables(between) == "\n[bias_tree]\nbottom = 1\n\n"


# signoff's configuration
def test_configuration_signs_off_the_tree_and_its_rows():
    config = tomllib.loads(CONFIG.read_text())
    assert config["include"] == "signoff/bias_tree.limits.toml"
    assert config["library"]["cells"] == [part.cell.name for part in TREE.parts]
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "bias_tree"]
    assert cell["ports"] == CONTRACT
    assert cell["layout"] == "build/gds/bias_tree.gds"
    assert cell["schematic"] == "build/netlist/bias_tree.spice"


# layout
def test_layout_places_both_rows_apart_and_labels_the_ports_on_metal3():
    layout = TREE.layout()
    assert [instance.name for instance in layout.instances] == ["top", "bottom"]
    top, bottom = (instance.bbox for instance in layout.instances)
    assert top.x1 <= bottom.x0
    assert layout.ports == PORTS
    assert all(label.layer == "metal3" for label in layout.labels)


def test_built_tree_extracts_with_its_ports(built_library, tmp_path):
    assert (built_library / "gds" / "bias_tree.gds").is_file()
    folder = tmp_path / "extract"
    shutil.copytree(built_library / "mag", folder)
    run_magic(EXTRACT.format(name="bias_tree"), folder)
    extracted = (folder / "bias_tree.extracted.spice").read_text()
    assert subckt_ports(extracted, "bias_tree") == PORTS
    assert subckt_ports((built_library / "netlist" / "bias_tree.spice").read_text(),
                        "bias_tree") == PORTS


# the faults, each applied to a copy of the package, whose netlist must show it
FAULT_NETLIST = """
from camref.blocks.bias_tree import BiasTree
print(BiasTree.from_sizes().netlist())
"""


@pytest.mark.parametrize("name, fails, shows", [
    ("cascode_bypassed", "spec:compliance",
     lambda devices: sum(device[:3] == ("out[3]", "iin", "out[3]") for device in devices) == 4
     and not any("mid3" in device for device in devices)),
    ("output_finger", "spec:ratio",
     lambda devices: sum(device[:4] == ("mid7", "iin", "vss", "vss") for device in devices) == 3
     and sum(device[:4] == ("mid7", "vss", "vss", "vss") for device in devices) == 1),
])
def test_fault_patch_applies_and_shows_in_the_netlist(tmp_path, name, fails, shows):
    config = tomllib.loads(CONFIG.read_text())
    (fault,) = [fault for fault in config["fault"] if fault["name"] == name]
    assert fault == {"name": name, "patch": f"tests/faults/{name}.patch",
                     "build": "make rebuild", "fails": fails}
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug: ")
    shutil.copytree(ROOT / "camref", tmp_path / "camref",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    netlist = subprocess.run([sys.executable, "-c", FAULT_NETLIST], cwd=tmp_path, check=True,
                             capture_output=True, text=True).stdout
    assert shows(flat_devices(netlist))
    assert subckt_ports(netlist, "bias_tree") == PORTS
