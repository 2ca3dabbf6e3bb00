import subprocess
import tomllib
from pathlib import Path

import pytest

from camref import records
from camref.blocks.oscillator import GROUPS, PORTS, Capacitor, Oscillator
from camref.kit import KitError
from camref.netlist import subckt_nets, subckt_ports
from camref.records import Group, SizingError
from camref.sizing import oscillator as sizing

ROOT = Path(__file__).resolve().parents[1]


def test_netlist_ports_and_devices():
    cell = Oscillator.from_sizes()
    text = cell.netlist()
    assert subckt_ports(text, "oscillator") == PORTS == cell.ports
    assert {"vr1", "vbn", "cp", "ref", "clkb", "out1"} <= subckt_nets(text, "oscillator")
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 1
    kinds = {line.split()[5] for line in text.splitlines() if line.startswith("XM")}
    assert kinds == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    # the mirror ratio of ib to each branch
    assert cell.ratio == 8


def test_every_logic_pfet_is_long_enough():
    cell = Oscillator.from_sizes()
    for device in cell.devices:
        if device.group.kind == "pfet":
            assert device.group.length >= records.SHORTEST_LOGIC_PFET, device.name


def test_a_group_of_the_wrong_kind_or_missing_is_refused():
    sizes = records.load()
    table = dict(sizes["oscillator"])
    table["tail"] = Group(1, 4, 2, "pfet")
    with pytest.raises(KitError, match="tail must be a nfet group"):
        Oscillator.from_sizes({"oscillator": table})
    del table["tail"]
    with pytest.raises(SizingError, match="no tail"):
        Oscillator.from_sizes({"oscillator": table})
    with pytest.raises(SizingError, match="no \\[oscillator\\] table"):
        Oscillator.from_sizes({})
    with pytest.raises(KitError, match="off the 5 nm grid"):
        Capacitor(26.001, 26)


def test_sizes_table_round_trip(tmp_path):
    cell = Oscillator.from_sizes()
    text = sizing.sizes_table(cell)
    assert tomllib.loads(text)["oscillator"]["capacitor"] == {
        "width": cell.capacitor.width, "length": cell.capacitor.length}
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.with_table(records.SIZES.read_text(), text))
    assert sizing.read_oscillator(path).netlist() == cell.netlist()
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[oscillator]\nbias = 3\n")
    with pytest.raises(SizingError, match="no usable \\[oscillator\\] table"):
        sizing.read_oscillator(garbled)


def test_the_sizes_file_keeps_both_own_tables():
    from camref.sizing import output
    kept = output.kept_tables()
    assert "[bias_tree]" in kept and "[oscillator]" in kept
    assert records.SIZES.read_text().endswith(kept)


class Figures:
    def __init__(self, formula, period, ratio=1.0):
        self.formula, self.period, self.formula_ratio = formula, period, ratio


def point(formula, delay, name="tt"):
    return sizing.Point(name, "nominal", 27, Figures(formula, formula + 4 * delay))


@pytest.mark.parametrize("order", [1, -1])
def test_scale_centres_the_spread_in_both_orders(order):
    points = [point(0.2e-3, 2e-6), point(0.6e-3, 2e-6)][::order]
    scale, margin = sizing.choose_scale(points)
    short, long = sorted(p.period_at(scale) for p in points)
    assert short / 0.25e-3 == pytest.approx(1e-3 / long, rel=1e-6)
    assert margin > 0


def test_a_spread_wider_than_the_row_leaves_no_margin():
    scale, margin = sizing.choose_scale([point(0.1e-3, 0), point(0.5e-3, 0)])
    assert margin < 0


def test_check_names_each_miss_just_past_its_limit():
    inside = sizing.Point("tt", "nominal", 27, Figures(0.5e-3, 0.5e-3 + 4 * 5.9e-6, 1.0))
    assert sizing.check([inside]) == []
    long = sizing.Point("ss", "high", -20, Figures(1.0e-3, 1.001e-3, 1.0))
    wide = sizing.Point("ff", "low", 85, Figures(0.3e-3, 0.3e-3, 1.101))
    slow = sizing.Point("sf", "nominal", 85, Figures(0.5e-3, 0.5e-3 + 4 * 6.1e-6, 1.0))
    misses = sizing.check([long, wide, slow])
    assert misses[0].startswith("ss_res_high -20 C: period")
    assert misses[1].startswith("ff_res_low 85 C: formula ratio")
    assert misses[2].startswith("sf 85 C: delay")


def test_capacitor_scaling_and_its_bounds():
    grown = sizing.sized_capacitor(Capacitor(26, 26), 2.0)
    assert (grown.width + 0.15) ** 2 == pytest.approx(2 * 26.15 ** 2, rel=1e-3)
    with pytest.raises(SizingError, match="outside"):
        sizing.sized_capacitor(Capacitor(26, 26), 100)


def fault(name):
    config = tomllib.loads((ROOT / "signoff" / "oscillator.toml").read_text())
    (found,) = [entry for entry in config["fault"] if entry["name"] == name]
    return found


@pytest.mark.parametrize("name, shows", [
    ("discharge_open", "XMSD_0 cp clk nd_open vss"),
    ("references_swapped", "XMT1N_0 ref clkb vbn vss"),
])
def test_fault_patch_applies_and_shows_in_the_netlist(tmp_path, name, shows):
    entry = fault(name)
    assert entry["fails"] == "spec:period"
    patch = ROOT / entry["patch"]
    assert patch.read_text().startswith("Deliberate test bug: ")
    subprocess.run(["cp", "-r", str(ROOT / "camref"), str(tmp_path / "camref")], check=True)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    result = subprocess.run(["python3", "-c", "from camref.blocks.oscillator import Oscillator;"
                             "print(Oscillator.from_sizes().netlist())"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    assert shows in result.stdout
    assert shows not in Oscillator.from_sizes().netlist()


def test_the_sizing_section_replaces_only_itself():
    body = "Sizing\n------\n\nnew text\n"
    text = "Oscillator\n==========\n\nIntro.\n\nSizing\n------\n\nold text\n\nLater\n-----\n\nkept\n"
    updated = sizing.with_section(text, "Sizing", body)
    assert updated == "Oscillator\n==========\n\nIntro.\n\n" + body + "\nLater\n-----\n\nkept\n"
    last = "Oscillator\n==========\n\nSizing\n------\n\nold\n"
    assert sizing.with_section(last, "Sizing", body) == "Oscillator\n==========\n\n" + body
    assert sizing.with_section("Oscillator\n==========\n", "Sizing", body).endswith("\n\n" + body)
