import os
import subprocess
import sys

import pytest

from camref import cells
from camref.blocks import oscillator_layout
from camref.blocks.oscillator import Oscillator
from camref.cells import GuardedTransistor, GuardRing, UnitTransistor
from camref.kit import KitError
from camref.layout.tcl import cell_tcl
from camref.netlist import render, subckt_ports


# refusals
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("width, length", [(0.415, 1), (1, 0.145)])
def test_transistor_refuses_size_below_kit_minimum(kind, width, length):
    with pytest.raises(KitError, match="below the kit minimum"):
        UnitTransistor(kind, width, length)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_transistor_takes_kit_minimum(kind):
    assert UnitTransistor(kind, 0.42, 0.15).layout().shapes


@pytest.mark.parametrize("arguments", [
    {"width": -1, "length": 1},
    {"width": 1, "length": -0.5},
    {"width": 1, "length": 1, "fingers": -2},
    {"width": 1, "length": 1, "fingers": 0},
    {"width": None, "length": 1},
    {"width": 1, "length": None},
    {"width": "1", "length": 1},
    {"width": 1, "length": 1, "fingers": 1.5},
])
def test_transistor_refuses_negative_or_missing(arguments):
    with pytest.raises(KitError):
        UnitTransistor("nfet", **arguments)


def test_transistor_refuses_missing_argument():
    with pytest.raises(TypeError):
        UnitTransistor("nfet", 1)


def test_transistor_refuses_off_grid_size():
    with pytest.raises(KitError, match="grid"):
        UnitTransistor("nfet", 1.0013, 1)


def test_transistor_refuses_unknown_kind_and_kit():
    with pytest.raises(KitError, match="kind"):
        UnitTransistor("nfet_lvt", 1, 1)
    with pytest.raises(KitError, match="nokit"):
        UnitTransistor("nfet", 1, 1, kit="nokit")


def test_ring_refuses_small_negative_missing_and_unknown():
    with pytest.raises(KitError, match="smaller"):
        GuardRing("ptap", (0, 0, 0.995, 2))
    with pytest.raises(KitError, match="smaller"):
        GuardRing("ptap", (0, 0, 2, -2))
    with pytest.raises(KitError, match="box"):
        GuardRing("ptap", None)
    with pytest.raises(KitError, match="box"):
        GuardRing("ptap", (0, 0, 2))
    with pytest.raises(KitError, match="missing"):
        GuardRing("ptap", (0, 0, None, 2))
    with pytest.raises(KitError, match="tap"):
        GuardRing("psub", (0, 0, 2, 2))
    with pytest.raises(KitError, match="nokit"):
        GuardRing("ntap", (0, 0, 2, 2), kit="nokit")


def test_ring_takes_smallest_opening():
    layout = cells.GuardedTransistor(UnitTransistor("nfet", 0.42, 0.15)).layout()
    assert layout.on("psd")
    GuardRing("ntap", (-1, -1, 0, 0))


def test_guarded_transistor_refuses_through_its_device():
    with pytest.raises(KitError, match="nokit"):
        GuardedTransistor(UnitTransistor("pfet", 1, 1, kit="nokit"))


# geometry
@pytest.mark.parametrize("cell", [cell for cell in cells.CELLS if isinstance(cell, GuardedTransistor)],
                         ids=lambda cell: cell.name)
def test_ring_is_closed_round_its_device(cell):
    layout = cell.layout()
    tap = "psd" if cell.tap == "ptap" else "nsd"
    ring = layout.bbox([tap])
    device = layout.bbox(["ndiff", "pdiff", "poly", "li", "metal1"] if cell.tap == "ptap" else
                         ["pdiff", "poly"])
    assert ring.x0 < device.x0 and ring.y0 < device.y0 and ring.x1 > device.x1 and ring.y1 > device.y1
    assert len(layout.on(tap)) == 4


def test_every_shape_is_on_grid(cell):
    for _, rect in cell.layout().shapes:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def test_netlist_ports_equal_layout_labels(cell):
    netlist = render(cells.template(cell), **cell.netlist_context())
    assert subckt_ports(netlist, cell.name) == cell.layout().ports


def test_netlist_repeats_one_instance_per_finger():
    transistor = UnitTransistor("nfet", 2, 0.15, 4)
    netlist = render("unit_transistor.spice.j2", **transistor.netlist_context())
    devices = [line for line in netlist.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    assert all("sky130_fd_pr__nfet_01v8 w=2 l=0.15" in line for line in devices)
    assert "m=" not in netlist and "mult=" not in netlist


# repeatable Tcl
_TCL = "from camref import cells; from camref.layout.tcl import cell_tcl; " \
       "print(''.join(cell_tcl(cell.layout()) for cell in cells.CELLS))"


def test_tcl_is_the_same_on_every_run():
    runs = []
    for seed in ("1", "2"):
        environment = {**os.environ, "PYTHONHASHSEED": seed}
        runs.append(subprocess.run([sys.executable, "-c", _TCL], check=True, env=environment,
                                   capture_output=True, text=True).stdout)
    assert runs[0] == runs[1]
    assert runs[0].count("save ") == len(cells.CELLS)


def test_tcl_has_no_time_stamp():
    script = cell_tcl(cells.CELLS[0].layout())
    assert "clock" not in script and "date" not in script


def test_catalogue_names_are_unique():
    names = [cell.name for cell in cells.CELLS]
    assert len(names) == len(set(names))
    # 37 of the catalogue's own, then the oscillator's cells that it lacks
    placed = {cell.name for cell in oscillator_layout.cells(Oscillator.from_sizes())}
    assert len(names) == 37 + len(placed - set(names[:37]))
    assert placed <= set(names)
