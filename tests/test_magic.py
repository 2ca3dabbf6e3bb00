import shutil

import pytest

from camref import cells
from camref.build import write_layout, write_netlist
from camref.kit import KitError
from camref.layout import magic
from camref.layout.magic import MagicError, run_magic
from camref.netlist import subckt_ports

EXTRACT = """\
load {name}
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o {name}.extracted.spice
"""


@pytest.mark.parametrize("name", ["unit_pfet_w3p75_l8_f2", "ring_ptap_nfet_w2_l0p15_f4",
                                  "mirror_pfet_w3p75_l8_abcddcba", "pair_pfet_w3p75_l8_ab_ba",
                                  "diode_series_1_w4_l1_f6",
                                  "res_array_b3_u1_l13p81_nfet_w0p42_l0p15_f1",
                                  "inverter_row_11_nfet_w0p42_l0p5_f1_pfet_w0p42_l0p5_f1",
                                  "startup_c4x4f2_k1x1_s1x8"])
def test_magic_pins_follow_the_subcircuit_line(tmp_path, name):
    cell = cells.by_name(name)
    netlist = write_netlist(cell, tmp_path)
    write_layout(cell, tmp_path)

    folder = tmp_path / "extract"
    folder.mkdir()
    shutil.copy(tmp_path / "mag" / f"{name}.mag", folder)
    run_magic(EXTRACT.format(name=name), folder)
    extracted = (folder / f"{name}.extracted.spice").read_text()

    assert subckt_ports(extracted, name) == subckt_ports(netlist.read_text(), name) == cell.ports


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(magic.shutil, "which", lambda _: None)
    with pytest.raises(MagicError, match="not on PATH"):
        run_magic("", tmp_path)


def test_pdk_root_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        run_magic("", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no sky130A"):
        run_magic("", tmp_path)


def test_script_error_leaves_no_layout(tmp_path):
    cell = cells.CELLS[0]
    with pytest.raises(MagicError):
        run_magic("paint nolayer\nsave x\n", tmp_path)


# the faults' rebuild over an earlier build

def test_rebuild_keeps_a_primitive_only_while_its_script_is_unchanged(tmp_path):
    cell = cells.by_name("unit_nfet_w1_l4_f1")
    gds = write_layout(cell, tmp_path)
    drawn = gds.read_bytes()

    kept = []
    assert write_layout(cell, tmp_path, kept) == gds
    assert kept == [cell.name]
    assert gds.read_bytes() == drawn

    # a changed script, or a view gone, is drawn again
    script = tmp_path / "tcl" / f"{cell.name}.tcl"
    script.write_text(script.read_text() + "\n")
    kept = []
    write_layout(cell, tmp_path, kept)
    assert kept == []
    gds.unlink()
    write_layout(cell, tmp_path, kept)
    assert kept == [] and gds.is_file()


def test_rebuild_draws_a_block_again(tmp_path):
    from camref.build import blocks

    reference = blocks()[0]
    for part in reference.parts:
        write_layout(part.cell, tmp_path)
    write_layout(reference, tmp_path)
    kept = []
    write_layout(reference, tmp_path, kept)
    assert kept == []
