import re
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from camref import cells
from camref.blocks import oscillator_layout
from camref.blocks.oscillator import PORTS, Capacitor, Oscillator
from camref.cells import GuardedTransistor, MimCapacitor, UnitTransistor
from camref.kit import KitError
from camref.layout.magic import run_magic
from camref.netlist import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CELL = Oscillator.from_sizes()

EXTRACT = """load {name}
select top cell
extract all
ext2spice lvs
ext2spice -o {name}.extracted.spice
"""


@pytest.fixture(scope="module")
def layout():
    return CELL.layout()


def test_every_device_and_the_capacitor_are_placed_once(layout):
    names = [instance.name for instance in layout.instances]
    assert sorted(names) == sorted([device.name.lower() for device in CELL.devices] + ["cp"])
    boxes = [instance.bbox for instance in layout.instances]
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert box.x1 <= other.x0 or other.x1 <= box.x0 or box.y1 <= other.y0 \
                or other.y1 <= box.y0


def test_devices_on_cp_end_their_rows_next_to_the_capacitor(layout):
    placed = {instance.name: instance.bbox for instance in layout.instances}
    capacitor = placed.pop("cp")
    assert all(box.x1 < capacitor.x0 for box in placed.values())
    on_cp = {device.name.lower() for device in CELL.devices
             if "cp" in (device.drain, device.gate, device.source)}
    rows = {}
    for name, box in placed.items():
        rows.setdefault(box.y0, []).append((box.x0, name))
    for row in rows.values():
        order = [name for _, name in sorted(row)]
        assert order == [name for name in order if name not in on_cp] + \
            [name for name in order if name in on_cp]
    # the nfet rows lie below the pfet rows
    kinds = {device.name.lower(): device.group.kind for device in CELL.devices}
    assert max(box.y1 for name, box in placed.items() if kinds[name] == "nfet") < \
        min(box.y0 for name, box in placed.items() if kinds[name] == "pfet")


def test_each_device_cell_has_the_size_of_its_group():
    for part, device in zip(CELL.parts, CELL.devices):
        transistor = part.cell.transistor
        assert (transistor.kind, transistor.width, transistor.length, transistor.fingers) == (
            device.group.kind, device.group.width, device.group.length, device.group.fingers)
        assert (part.nets["d"], part.nets["g"], part.nets["s"], part.nets["b"]) == (
            device.drain, device.gate, device.source, device.body)


def test_capacitor_plates_follow_the_netlist(layout):
    line = next(line for line in CELL.netlist().splitlines() if line.startswith("XCP "))
    top, bottom = line.split()[1:3]
    assert oscillator_layout.CAPACITOR_NETS == {"top": top, "bottom": bottom}
    capacitor = CELL.parts[-1].cell
    assert (capacitor.width, capacitor.length) == (CELL.capacitor.width, CELL.capacitor.length)


def test_ports_on_metal3_and_probes_as_plain_labels(layout):
    assert layout.ports == PORTS
    assert all(label.layer == "metal3" for label in layout.labels)
    assert [label.name for label in layout.probes] == ["vr1", "vbn", "cp"]


def test_configuration_lists_the_placed_cells():
    config = tomllib.loads((ROOT / "signoff" / "oscillator.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in oscillator_layout.cells(CELL)]
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "oscillator"]
    assert cell["layout"] == "build/gds/oscillator.gds"
    assert cell["ports"] == " ".join(PORTS)
    catalogue = {cell.name for cell in cells.CELLS}
    assert set(config["library"]["cells"]) <= catalogue


def test_lone_narrow_finger_moves_its_gate_pad_out():
    for width, gap in ((0.42, 650), (1, 250)):
        layout = GuardedTransistor(UnitTransistor("nfet", width, 0.5)).layout()
        diffusion = next(rect for layer, rect in layout.shapes if layer == "ndiff")
        gate = next(label.rect for label in layout.labels if label.name == "g")
        assert gate.x0 - diffusion.x1 == gap - (350 - 170) // 2, width


def test_capacitor_beyond_the_kit_is_refused():
    wide = replace(CELL, capacitor=Capacitor(31, 26))
    with pytest.raises(KitError, match="width 31 um is outside the kit's range of 2 to 30 um"):
        wide.layout()


def test_fault_net_of_one_pin_is_drawn():
    devices = CELL.devices
    opened = [replace(device, source="nd_open") if device.name == "MSD" else device
              for device in devices]

    class Opened(Oscillator):
        @property
        def devices(self):
            return opened

    layout = Opened(CELL.groups, CELL.capacitor).layout()
    assert layout.ports == PORTS


def test_built_oscillator_extracts_with_its_ports(built_library, tmp_path):
    assert (built_library / "gds" / "oscillator.gds").is_file()
    folder = tmp_path / "extract"
    shutil.copytree(built_library / "mag", folder)
    run_magic(EXTRACT.format(name="oscillator"), folder)
    extracted = (folder / "oscillator.extracted.spice").read_text()
    assert subckt_ports(extracted, "oscillator") == PORTS
    assert extracted.count("sky130_fd_pr__cap_mim_m3_1") == 1
    assert MimCapacitor(CELL.capacitor.width, CELL.capacitor.length).name in extracted
    # the probes name their nets in Magic's own extraction, without becoming ports
    body = extracted.split(".subckt oscillator", 1)[1]
    for net in oscillator_layout.PROBES:
        assert re.search(rf"\s{net}\s", body), net
