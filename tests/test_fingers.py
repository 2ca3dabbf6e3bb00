import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from camref import cells
from camref.build import blocks


FINGERS = Path(__file__).resolve().parent.parent / "camref" / "fingers.py"
GRID = 5

# sky130A GDS layers, written out here rather than taken from the script under test
DIFF = (65, 20)
POLY = (66, 20)
CAPM = (89, 44)

MIRROR = "mirror_pfet_w3p75_l8_abba"
PAIR = "pair_nfet_w4_l8_bbb_bab_bbb"


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path or not shutil.which(path):
        pytest.fail(f"PYTHON_EXE ({path!r}) is not set or not found, and the finger script runs under it")
    return path


def fingers(*paths, netlists, python=None):
    command = [*(python or [python_exe()]), str(FINGERS), "--netlists", str(netlists),
               *(str(path) for path in paths)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def passes(*paths, netlists):
    code, output = fingers(*paths, netlists=netlists)
    assert code == 0, output
    assert output.count(": pass") == len(paths), output
    return output


def fails(*paths, netlists, says):
    code, output = fingers(*paths, netlists=netlists)
    assert code == 1, output
    for text in [says] if isinstance(says, str) else says:
        assert text in output, output
    return output


@pytest.fixture
def built(built_library):
    return built_library


# editing one gate of a built GDS
def gates(layout, top):
    """Gate boxes, bottom row first and left to right in a row."""
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    found = [polygon.bbox() for polygon in (poly & diff).merged().each()]
    return sorted(found, key=lambda box: (box.center().y, box.center().x))


def edit(built, name, target, layer, change, pick=lambda found: found[0]):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    gate = pick(gates(layout, top))
    index = layout.layer(*layer)
    changed = change(db.Region(top.begin_shapes_rec(index)), gate)
    top.shapes(index).clear()
    top.shapes(index).insert(changed)
    layout.write(str(target))
    return target


def shorten(by):
    """Move the gate's left edge in by `by` nm; the poly of these cells runs vertically."""
    def change(poly, gate):
        return poly - db.Region(gate) + db.Region(db.Box(gate.left + by, gate.bottom, gate.right, gate.top))
    return change


def notch(width, depth):
    """Take diffusion away under the top of the gate, `width` nm from its left edge."""
    def change(diff, gate):
        return diff - db.Region(db.Box(gate.left, gate.top - depth, gate.left + width, gate.top))
    return change


def middle(found):
    return found[len(found) // 2]


# built primitives
def test_every_built_cell_passes(built):
    layouts = sorted((built / "gds").glob("*.gds"))
    assert len(layouts) == len(cells.CELLS) + len(blocks())
    output = passes(*layouts, netlists=built / "netlist")
    for cell in [*cells.CELLS, *blocks()]:
        assert f"{cell.name}: pass, " in output
    assert "res_array_b1_u34_l13p81: pass, no nfet or pfet" in output
    assert "mim_w2_l2: pass, no nfet or pfet in layout or schematic (1 MIM capacitor)" in output


def test_layout_with_nothing_to_measure_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gds" / "mim_w2_l2.gds"))
    layout.top_cell().shapes(layout.layer(*CAPM)).clear()
    layout.write(str(tmp_path / "bare.gds"))
    fails(tmp_path / "bare.gds", netlists=built / "netlist",
          says="mim_w2_l2: no gate, poly resistor or MIM capacitor found, nothing to check")


# the two fingers drawn 0.16 um short
@pytest.mark.parametrize("name, pick, says", [
    (MIRROR, lambda found: found[0], "pfet gate at (4.370, 1.875) um is W/L = 3.75/7.84 um, "
                                     "which no pfet finger of the schematic has (3.75/8)"),
    (PAIR, middle, "nfet gate at (22.070, 19.080) um is W/L = 4/7.84 um, "
                   "which no nfet finger of the schematic has (4/8)"),
], ids=["mirror end", "pair middle"])
def test_finger_drawn_short_fails(built, tmp_path, name, pick, says):
    short = edit(built, name, tmp_path / "short.gds", POLY, shorten(160), pick)
    output = fails(short, netlists=built / "netlist", says=f"{name}: {says}")
    assert output.count("is W/L") == 1


# one grid step either way
@pytest.mark.parametrize("by, size", [(GRID, "2/0.145"), (-GRID, "2/0.155")], ids=["short", "long"])
def test_finger_one_grid_step_off_fails(built, tmp_path, by, size):
    name = "unit_nfet_w2_l0p15_f4"
    passes(edit(built, name, tmp_path / "same.gds", POLY, shorten(0), middle), netlists=built / "netlist")
    fails(edit(built, name, tmp_path / "off.gds", POLY, shorten(by), middle),
          netlists=built / "netlist", says=f"is W/L = {size} um, which no nfet finger")


def test_finger_one_grid_step_narrow_fails(built, tmp_path):
    narrow = edit(built, MIRROR, tmp_path / "narrow.gds", DIFF, notch(8000, GRID))
    fails(narrow, netlists=built / "netlist", says="is W/L = 3.745/8 um, which no pfet finger")


def test_gate_that_is_not_a_rectangle_fails(built, tmp_path):
    stepped = edit(built, MIRROR, tmp_path / "stepped.gds", DIFF, notch(4000, 160))
    fails(stepped, netlists=built / "netlist",
          says=f"{MIRROR}: pfet gate at (4.290, 1.875) um is not a rectangle")


def test_layout_turned_a_quarter_passes(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{PAIR}.gds"))
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    layout.write(str(tmp_path / "turned.gds"))
    passes(tmp_path / "turned.gds", netlists=built / "netlist")


@pytest.mark.parametrize("order", ["good first", "bad first"])
def test_any_failing_layout_fails_the_run(built, tmp_path, order):
    good = built / "gds" / "unit_nfet_w1_l4_f1.gds"
    bad = edit(built, MIRROR, tmp_path / "short.gds", POLY, shorten(160))
    paths = [good, bad] if order == "good first" else [bad, good]
    fails(*paths, netlists=built / "netlist",
          says=["unit_nfet_w1_l4_f1: pass", f"{MIRROR}: pfet gate at", "1 of 2 layouts failed"])


# schematic netlists it cannot use
def drop_last(text, prefix):
    lines = text.splitlines(keepends=True)
    last = max(index for index, line in enumerate(lines) if line.startswith(prefix))
    return "".join(lines[:last] + lines[last + 1:])


@pytest.mark.parametrize("netlist, says", [
    (None, "no such file"),
    (b"", "empty netlist"),
    (bytes(range(256)) * 8, "not a text netlist"),
    (lambda text: text.replace(MIRROR, "mirror_other"), f"no subcircuit {MIRROR}"),
    (lambda text: drop_last(text, ".ends"), f"subcircuit {MIRROR} has no .ends"),
    (lambda text: text.replace("w=3.75", "w=3.75u", 1), "no W and L in whole nm"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po_0p35"),
     "10 drawn gates, but the subcircuit has no nfet or pfet"),
    (lambda text: drop_last(text, "XMDUM"), "10 drawn pfet gates, but the schematic has 9 pfet fingers"),
], ids=["missing", "empty", "garbled", "other subcircuit", "truncated", "unit suffix", "no devices",
        "dummy left out"])
def test_unusable_netlist_fails(built, tmp_path, netlist, says):
    if callable(netlist):
        netlist = netlist((built / "netlist" / f"{MIRROR}.spice").read_text()).encode()
    if netlist is not None:
        (tmp_path / f"{MIRROR}.spice").write_bytes(netlist)
    fails(built / "gds" / f"{MIRROR}.gds", netlists=tmp_path, says=says)


# missing inputs and tools
def test_missing_gds_fails(built, tmp_path):
    fails(tmp_path / "absent.gds", netlists=built / "netlist", says="no such file")


def test_missing_klayout_module_fails(built):
    # -S drops site-packages, where the klayout module lives
    code, output = fingers(built / "gds" / "unit_nfet_w1_l4_f1.gds", netlists=built / "netlist",
                           python=[python_exe(), "-S"])
    assert code == 2 and "klayout Python module is missing" in output


# a block's netlist places the primitives' subcircuits
def test_block_counts_the_fingers_of_its_subcircuits(built, tmp_path):
    reference = next(block for block in blocks() if block.name == "current_reference")
    text = (built / "netlist" / f"{reference.name}.spice").read_text()
    passes(built / "gds" / f"{reference.name}.gds", netlists=built / "netlist")
    # one placed cell left out: its fingers are drawn but no longer in the schematic
    line = next(line for line in text.splitlines() if line.startswith("Xstartup "))
    (tmp_path / f"{reference.name}.spice").write_text(text.replace(line + "\n", ""))
    fails(built / "gds" / f"{reference.name}.gds", netlists=tmp_path, says="drawn nfet gates")


def test_subcircuit_that_places_itself_fails(built, tmp_path):
    text = (built / "netlist" / f"{MIRROR}.spice").read_text()
    (tmp_path / f"{MIRROR}.spice").write_text(text.replace(".ends", f"Xloop in out_b s b vss {MIRROR}\n.ends"))
    fails(built / "gds" / f"{MIRROR}.gds", netlists=tmp_path, says="places itself")
