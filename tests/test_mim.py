import json
import re
import subprocess

import pytest

from camref import ngspice
from camref.cells import MimCapacitor, library, primitive, template
from camref.cells.mim_capacitor import densities
from camref.geometry import Rect
from camref.kit import KitError
from camref.netlist import render

SIZES = [(2, 2), (12.5, 4), (30, 30)]
MEASURED = (20, 10)


def test_name_netlist_and_ports():
    cell = primitive("mim", width=12.5, length=4)
    assert cell.name == "mim_w12p5_l4"
    assert cell.ports == ["top", "bottom"]
    text = render(template(cell), **cell.netlist_context())
    assert ".subckt mim_w12p5_l4 top bottom\n" in text
    assert "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.5 l=4\n" in text


@pytest.mark.parametrize("width, length, says", [
    (1.995, 2, "width 1.995 um is outside the kit's range of 2 to 30 um"),
    (2, 30.005, "length 30.005 um is outside the kit's range of 2 to 30 um"),
    (2.001, 2, "off the 5 nm grid"),
    ("2", 2, "must be a number"),
])
def test_refuses_sizes_the_kit_does_not_allow(width, length, says):
    with pytest.raises(KitError, match=re.escape(says)):
        MimCapacitor(width, length)


def test_refuses_another_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        MimCapacitor(2, 2, kit="nokit")


def test_command_line_refuses_in_one_line(tmp_path, capsys):
    assert library.main(["mim", "--width", "1", "--length", "2", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0 and "outside the kit's range" in error
    assert not list(tmp_path.iterdir())


def test_plates_keep_the_kit_rules():
    layout = MimCapacitor(12.5, 4).layout()
    shapes = {}
    for layer, rect in layout.shapes:
        shapes.setdefault(layer, []).append(rect)
    capm = shapes["mimcap"][0]
    assert capm == Rect(0, 0, 12500, 4000)
    plate = shapes["metal3"][0]
    # capm.3 and capm.4 (via3 inside mimcc by 60 nm)
    assert min(capm.x0 - plate.x0, capm.y0 - plate.y0, plate.x1 - capm.x1, plate.y1 - capm.y1) >= 140
    contact = shapes["mimcc"][0]
    assert contact.x0 - capm.x0 == capm.x1 - contact.x1 == 80 and contact.height == 320
    assert capm.y0 + 80 <= contact.y0 and contact.y1 <= capm.y1 - 80
    # the top plate is a strip over the contacts, not the whole of capm
    assert shapes["metal4"][0].height == 490
    # the top plate's metal3 pad clears capm by capm.11 and the wide plate by met3.3d
    top = next(label.rect for label in layout.labels if label.name == "top")
    assert top.x0 - capm.x1 >= 1340 and top.x0 - plate.x1 >= 400
    assert [(label.name, label.layer) for label in layout.labels] == [("top", "metal3"),
                                                                      ("bottom", "metal3")]
    # straps kept 320 nm from the keep-out clear the plate by 0.4 um
    assert MimCapacitor(12.5, 4).keepout == plate.grown(100)


def test_kit_figure_by_hand():
    # typical: 2.00 fF/um2 and 0.19 fF/um, each side 0.025 um short of drawn
    assert MimCapacitor(20, 10).capacitance() == pytest.approx(
        2e-15 * 19.975 * 9.975 + 0.19e-15 * 2 * (19.975 + 9.975), rel=1e-9)
    high, low = MimCapacitor(20, 20).capacitance("high"), MimCapacitor(20, 20).capacitance("low")
    assert low < MimCapacitor(20, 20).capacitance() < high


def test_densities_refuse_an_unknown_corner_or_a_missing_kit(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="unknown capacitor corner 'nominal'"):
        densities("nominal")
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing kit model file"):
        densities()


def _configuration(names):
    cells = ", ".join(f'"{name}"' for name in names)
    return (f'name = "mim_cells"\nkind = "analog"\nkit = "sky130"\n\n'
            f'[library]\ncells = [{cells}]\nlayout = "cells/{{cell}}.gds"\n'
            f'schematic = "cells/{{cell}}.spice"\n')


@pytest.mark.slow
def test_three_sizes_pass_drc_and_lvs_and_match_the_kit_figure(tmp_path):
    names = [library.make("mim", tmp_path / "cells", width=width, length=length)
             for width, length in SIZES + [MEASURED]]
    (tmp_path / "mim_cells.toml").write_text(_configuration(names))
    result = subprocess.run(["signoff", "run", "mim_cells.toml", "--only", "drc,lvs"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=900)
    report = json.loads((tmp_path / "build" / "signoff" / "mim_cells" / "report.json").read_text())
    for check in ("drc", "lvs"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        assert {name: items.get(name) for name in names} == dict.fromkeys(names, "pass"), \
            result.stdout[-3000:]

    # the extracted cell, driven on its top plate with the bottom plate grounded
    measured = MimCapacitor(*MEASURED)
    subprocess.run(["signoff", "extract", "mim_cells.toml", measured.name], cwd=tmp_path,
                   check=True, capture_output=True, text=True, timeout=300)
    netlist = tmp_path / "build" / "extracted" / f"{measured.name}.spice"
    deck = (f"* {measured.name} charged at 1 V/us\n" + ngspice.header("tt", 27)
            + f".include {netlist}\n"
            + f"Xcap top 0 {measured.name}\nVtop top 0 pwl(0 0 1u 1)\n"
            + ".control\ntran 1n 1u\n"
            + "meas tran current avg i(Vtop) from=0.2u to=0.8u\n"
            + ngspice.emit("capacitance", "-current / 1e6")
            + ".endc\n.end\n")
    values = ngspice.run(deck, tmp_path / "sim")
    kit = measured.capacitance()
    # the plates' own wiring adds a few femtofarads to the device's figure
    assert values["capacitance"][0] == pytest.approx(kit, rel=0.02, abs=0)
    assert values["capacitance"][0] > kit
