import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from camref import cells, records
from camref.cells import FAMILIES, Mirror, RingCell, library, primitive
from camref.cells.ring import check_gds
from camref.kit import KitError
from camref.netlist import render, subckt_ports

ROOT = Path(__file__).resolve().parents[1]


# names and defaults
@pytest.mark.parametrize("family, sizes, name", [
    ("unit", {"kind": "nfet", "width": 1, "length": 4}, "unit_nfet_w1_l4_f1"),
    ("unit", {"kind": "nfet", "width": 1, "length": 4, "ring": True}, "ring_ptap_nfet_w1_l4_f1"),
    ("ring", {"kind": "nfet", "width": 5, "length": 3}, "ring_ptap_w5_l3"),
    ("ring", {"kind": "pfet", "width": 2.5, "length": 1}, "ring_ntap_w2p5_l1"),
    ("mirror", {"kind": "pfet", "width": 3.75, "length": 8, "pattern": "ABBA"}, "mirror_pfet_w3p75_l8_abba"),
    ("array", {"kind": "pfet", "width": 4, "length": 0.5, "pattern": "ABCDDCBA", "sources": "separate"},
     "array_pfet_w4_l0p5_abcddcba_split"),
    ("pair", {"kind": "nfet", "width": 4, "length": 8, "pattern": "BBB/BAB/BBB"}, "pair_nfet_w4_l8_bbb_bab_bbb"),
    ("res_array", {}, "res_array_b8_u1_l13p81_nfet_w0p42_l0p15_f1"),
    ("res_array", {"bits": 1, "count": 34, "no_switch": True}, "res_array_b1_u34_l13p81"),
    ("diode_series", {}, "diode_series_3_w4_l1_f6"),
    ("inverter_row", {}, "inverter_row_16_nfet_w0p42_l0p5_f1_pfet_w0p42_l0p5_f1"),
    ("startup", {}, "startup_c4x4_k0p42x1_s1x8"),
    ("startup", {"capacitor_fingers": 2, "kick_width": 1, "kick_length": 1}, "startup_c4x4f2_k1x1_s1x8"),
])
def test_name_follows_from_the_sizes_as_in_the_catalogue(family, sizes, name):
    assert primitive(family, **sizes).name == name


def test_every_family_has_a_builder_and_a_catalogue_prefix():
    prefixes = {cell.name.split("_")[0] for cell in cells.CELLS}
    assert {family.split("_")[0] for family in FAMILIES} <= prefixes


def test_mirror_and_pair_count_the_fingers_of_device_a_alike():
    mirror = records.load()["reference"]["mirror"]
    assert primitive("mirror", kind="pfet", width=3.75, length=8, pattern="ABBA",
                     fingers=mirror.fingers).fingers == mirror.fingers == 4
    assert Mirror("nfet", 4, 8, "BABBAB").fingers == 4
    core = records.load()["reference"]["core"]
    assert primitive("pair", kind="nfet", width=4, length=8, pattern="BBB/BAB/BBB",
                     fingers=core.fingers).fingers == core.fingers == 1
    assert primitive("pair", kind="nfet", width=1, length=4, pattern="ABBA/BAAB").fingers == 4


def test_resistor_array_takes_its_switch_as_a_group():
    array = primitive("res_array", bits=2, switch_width=0.84, switch_fingers=2)
    assert array.switch == cells.UnitTransistor("nfet", 0.84, 0.15, 2)


# the ring alone
@pytest.mark.parametrize("kind, tap, ports", [("nfet", "psd", ["b"]), ("pfet", "nsd", ["b", "vss"])])
def test_ring_alone_is_closed_round_an_empty_box(kind, tap, ports):
    ring = RingCell(kind, 3, 2)
    layout = ring.layout()
    assert layout.ports == ports
    assert subckt_ports(render(cells.template(ring), **ring.netlist_context()), ring.name) == ports
    sides = layout.on(tap)
    assert len(sides) == 4
    opening = ring.ring.inner
    assert opening.width == 3600 and opening.height == 2600
    assert not layout.on("ndiff") and not layout.on("pdiff") and not layout.on("poly")
    if kind == "pfet":
        well = layout.bbox(["nwell"])
        assert well.x0 < ring.ring.outer.x0 and layout.bbox(["psd"]).y1 < well.y0


def _ring_gds(path, ring, gap=False, labels=None, tap=(65, 44)):
    """A GDS of the ring's tap as one polygon with its hole, labelled on metal1 (68/5)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ring.name)
    outer, inner = ring.ring.outer, ring.ring.inner
    region = db.Region(db.Box(outer.x0, outer.y0, outer.x1, outer.y1)) - db.Region(
        db.Box(inner.x0, inner.y0, inner.x1, inner.y1))
    if gap:
        region -= db.Region(db.Box(inner.x0 + 100, outer.y0, inner.x0 + 700, inner.y0))
    top.shapes(layout.layer(*tap)).insert(region)
    for text in ring.ports if labels is None else labels:
        top.shapes(layout.layer(68, 5)).insert(db.Text(text, outer.x0 + 100, outer.y0 + 100))
    layout.write(str(path))
    return path


def test_lone_ring_check_passes_a_sound_ring_and_fails_each_fault(tmp_path):
    ring = RingCell("nfet", 3, 2)
    assert check_gds(ring, _ring_gds(tmp_path / "sound.gds", ring)) is None
    assert "openings [] nm" in check_gds(ring, _ring_gds(tmp_path / "gap.gds", ring, gap=True))
    assert "openings [] nm" in check_gds(ring, _ring_gds(tmp_path / "layer.gds", ring, tap=(65, 20)))
    assert "openings [(-300, -300, 3300, 2300)] nm, where one of (-300, -300, 3300, 2600)" in check_gds(
        RingCell("nfet", 3, 2.3), tmp_path / "sound.gds")
    assert "labels [], where the ports are ['b']" in check_gds(
        ring, _ring_gds(tmp_path / "bare.gds", ring, labels=[]))
    assert "labels ['b', 'vss']" in check_gds(ring, _ring_gds(tmp_path / "extra.gds", ring, labels=["b", "vss"]))
    assert "cannot read" in check_gds(ring, tmp_path / "missing.gds")
    (tmp_path / "text.gds").write_text("not a layout")
    assert "cannot read" in check_gds(ring, tmp_path / "text.gds")


# refusals, one line each and no traceback
REFUSALS = [
    ("unit --kind nokit --width 1 --length 1", "--kind: invalid choice: 'nokit' (choose from 'nfet', 'pfet')"),
    ("unit --kind nfet --width 1.0013 --length 1", "width = 1.0013 um is off the 5 nm grid"),
    ("unit --kind pfet --width 1 --length 0.145", "length 0.145 um is below the kit minimum of 0.15 um"),
    ("unit --kind nfet --width 0.42 --length 20", "L 20 um is outside the kit's model bins at ss: Pclm"),
    ("unit --kind pfet --width 1 --length 20.2 --ring", "bins at tt; they span L 0.15 to under 20.2 um"),
    ("mirror --kind nfet --width 2 --length 2 --pattern AABB", "every device needs the centre of A"),
    ("array --kind nfet --width 2 --length 2 --pattern ABAB", "every device needs the centre of A"),
    ("pair --kind nfet --width 2 --length 2 --pattern AB/AB", "they need one centre"),
    ("mirror --kind nfet --width 2 --length 2 --pattern ABBA --fingers 2", "fingers 2 disagrees with pattern ABBA"),
    ("res_array --bits 3 --no-switch", "a resistor array of 3 bits needs its bypass switch"),
    ("res_array --switch-length 0.1", "switch: nfet_01v8 length 0.1 um is below the kit minimum"),
    ("mirror --kind nfet --width 2 --length 2 --pattern ABBA --bits 3", "unrecognized arguments: --bits 3"),
    ("ring --kind pfet --width 0.5 --length 2", "ring width 0.5 um is below the 1 um"),
    ("startup --kick-width 0.3", "kick: nfet_01v8 width 0.3 um is below the kit minimum of 0.42 um"),
    ("inverter_row --pfet-length 0.15", "below the 0.5 um that every logic pfet keeps"),
    ("diode_series --count 0", "count must be a whole number of diodes"),
    ("nokit --kind nfet", "KIND: invalid choice: 'nokit'"),
]


@pytest.mark.parametrize("arguments, message", REFUSALS, ids=[row[0] for row in REFUSALS])
def test_bad_argument_fails_in_one_line(arguments, message, tmp_path, capsys):
    # argparse exits on a flag it refuses, and main returns on a size that a cell refuses
    try:
        code = library.main(arguments.split() + ["--out", str(tmp_path)])
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    assert code == 2 and captured.out == ""
    assert captured.err.count("\n") == 1 and message in captured.err
    assert not list(tmp_path.iterdir())


def test_bad_argument_leaves_no_traceback(tmp_path):
    result = subprocess.run([sys.executable, "-m", "camref.cells", "unit", "--kind", "nfet", "--width",
                             "0.42", "--length", "20", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.splitlines() == [
        "python -m camref.cells unit: nfet_01v8 W 0.42 um, L 20 um is outside the kit's model bins "
        "at ss: Pclm = -0.004323 in nshort_model.41, where it must be positive, so ngspice aborts there"]


@pytest.mark.parametrize("family, sizes, message", [
    ("unit", {"kind": "nokit", "width": 1, "length": 1}, "unknown transistor kind 'nokit'"),
    ("mirror", {"kind": "nfet", "width": 1, "length": 1, "pattern": "ABBA", "bits": 3}, "mirror: takes no bits"),
    ("mirror", {"kind": "nfet", "width": 1}, "mirror: needs length and pattern"),
    ("startup", {"kind": "pfet"}, "startup: takes no kind"),
    ("nokit", {}, "unknown primitive 'nokit'"),
])
def test_python_call_refuses_as_the_command_line(family, sizes, message):
    with pytest.raises(KitError, match=message):
        primitive(family, **sizes)


def test_unknown_kind_of_a_size_record_is_refused():
    with pytest.raises(KitError, match="unknown transistor kind 'nokit_nfet'"):
        records.Group(1, 1, 1, "nokit_nfet")
