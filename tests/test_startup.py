import tomllib
from pathlib import Path

import pytest

from camref import cells, ngspice, sizing
from camref.blocks.current_reference import ON_STATE
from camref.cells import StartupCell, UnitTransistor
from camref.kit import KitError
from camref.layout.route import access_point
from camref.netlist import render, subckt_ports
from camref.records import CAPACITOR, KICK, SENSE, Group

from layout_nets import _overlap, fingers

STARTUPS = [cell for cell in cells.CELLS if isinstance(cell, StartupCell)]
ROLES = {"capacitor": "MSC_", "kick": "MS1_", "sense": "MS2_"}


def netlist(cell):
    return render(cells.template(cell), **cell.netlist_context())


# the three sizes
def test_catalogue_holds_three_startup_cells():
    assert [cell.name for cell in STARTUPS] == [
        "startup_c4x4_k0p42x1_s1x8", "startup_c2x2_k0p42x0p5_s1x4", "startup_c4x4f2_k1x1_s1x8"]
    assert (STARTUPS[0].capacitor, STARTUPS[0].kick, STARTUPS[0].sense) == (CAPACITOR, KICK, SENSE)


def test_signoff_lists_every_startup_cell():
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "camref.toml").read_text())
    assert {cell.name for cell in STARTUPS} <= set(config["library"]["cells"])


# refusals
@pytest.mark.parametrize("role", list(ROLES))
def test_refuses_a_pfet_group(role):
    sizes = {"capacitor": CAPACITOR, "kick": KICK, "sense": SENSE}
    sizes[role] = Group(1.0, 1.0, 1, "pfet")
    with pytest.raises(KitError, match=f"{role} must be an nfet group"):
        StartupCell(**sizes)


@pytest.mark.parametrize("size", [(1.0, 4.0), (1.0, 4.0, 1, "nfet"), "1/4", None,
                                  sizing.Device(1.0, 4.0)])
def test_refuses_what_is_not_a_group(size):
    with pytest.raises(KitError, match="kick must be an nfet group"):
        StartupCell(CAPACITOR, size, SENSE)


def test_refuses_a_bad_size():
    with pytest.raises(KitError, match="below the kit minimum"):
        StartupCell(CAPACITOR, Group(0.415, 1.0), SENSE)
    with pytest.raises(KitError, match="grid"):
        StartupCell(CAPACITOR, KICK, Group(1.0013, 8.0))
    with pytest.raises(KitError, match="fingers"):
        StartupCell(Group(4.0, 4.0, True), KICK, SENSE)


def test_refuses_a_wrong_kit_and_takes_the_kit_minimum():
    with pytest.raises(KitError, match="nokit"):
        StartupCell(CAPACITOR, KICK, SENSE, kit="nokit")
    smallest = Group(0.42, 0.15)
    assert StartupCell(smallest, smallest, smallest).layout().shapes


# netlist
@pytest.mark.parametrize("cell", STARTUPS, ids=lambda cell: cell.name)
def test_one_kit_device_a_finger_as_the_reference_writes_them(cell):
    text = netlist(cell)
    assert subckt_ports(text, cell.name) == ["vdd", "vss", "kick", "sense"] == cell.ports
    nets = {"MSC_": ["st", "vdd", "st", "vss"], "MS1_": ["kick", "st", "vss", "vss"],
            "MS2_": ["st", "sense", "vss", "vss"]}
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    for role, prefix in ROLES.items():
        group = getattr(cell, role)
        mine = [words for words in lines if words[0].startswith(f"X{prefix}")]
        assert [words[0] for words in mine] == [f"X{prefix}{finger}" for finger in range(group.fingers)]
        assert all(words[1:5] == nets[prefix] for words in mine)
        assert all(words[5:] == ["sky130_fd_pr__nfet_01v8", f"w={group.width}", f"l={group.length}"]
                   for words in mine)
    assert len(lines) == sum(getattr(cell, role).fingers for role in ROLES)
    assert "m=" not in text and "mult=" not in text


# layout
def read_back(layout):
    """Gate net, both column nets in order, W and L (nm) of every finger.

    st has no port, so it is labelled here on the kick gate, the leftmost one.
    """
    kick = min(layout.on("ndiff"), key=lambda rect: rect.x0)
    layout.label("st", "poly", next(poly for poly in layout.on("poly") if _overlap(poly, kick)))
    return sorted((finger.gate, *sorted((finger.left, finger.right)), finger.channel.height,
                   finger.channel.width) for finger in fingers(layout))


@pytest.mark.parametrize("cell", STARTUPS + [StartupCell(Group(0.42, 0.15, 3), Group(4.0, 0.5, 2),
                                                         Group(4.0, 8.0, 2))],
                         ids=lambda cell: cell.name)
def test_fingers_carry_the_schematic_nets_and_sizes(cell):
    expected = []
    for role, nets in (("capacitor", ("vdd", "st", "st")), ("kick", ("st", "kick", "vss")),
                       ("sense", ("sense", "st", "vss"))):
        group = getattr(cell, role)
        expected += [(*nets, round(group.width * 1000), round(group.length * 1000))] * group.fingers
    assert read_back(cell.layout()) == sorted(expected)


@pytest.mark.parametrize("cell", STARTUPS, ids=lambda cell: cell.name)
def test_devices_share_one_closed_p_ring(cell):
    layout = cell.layout()
    ring = layout.bbox(["psd"])
    assert len(layout.on("psd")) == 4
    inside = layout.bbox(["ndiff", "poly", "li"])
    assert ring.x0 < inside.x0 and ring.y0 < inside.y0 and inside.x1 < ring.x1 and inside.y1 < ring.y1
    assert not layout.on("nwell") and not layout.on("metal2")


@pytest.mark.parametrize("cell", STARTUPS, ids=lambda cell: cell.name)
def test_every_port_takes_a_via_stack(cell):
    layout = cell.layout()
    for label in layout.labels:
        assert label.layer == "metal1"
        (x, y), _ = access_point(layout, label.name)
        assert any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1 for rect in layout.on("metal1"))


# every listed size at two corner points: of the 15, fs -20 C gives each cell its weakest kick
# and sf 85 C its largest standing current, both over ten times inside their limits.
# The kick drain is held at vdd, where the mirror gate of a dead core sits, and sense follows
# the core's on-state ng at tt once the ramp is over.
RAMP = "10u"
SENSED = "11u"
KICK_ON = 1e-6      # A, fifty times I_REF
STANDING = 2e-9     # A, the standing current allowed to the start-up branch


def deck(corner):
    lines = [f"* start-up cells at {corner}", ngspice.header(corner, 27).rstrip()]
    for index, cell in enumerate(STARTUPS):
        lines += [netlist(cell).rstrip(),
                  f"VDD{index} vdd{index} 0 PWL(0 0 {RAMP} 1.8)",
                  f"VK{index} vdd{index} kick{index} 0",
                  f"VS{index} sense{index} 0 PWL(0 0 {RAMP} 0 {SENSED} {{ng}})",
                  f"X{index} vdd{index} 0 kick{index} sense{index} {cell.name}"]
    return "\n".join(lines + [".param ng=0.46", ".end"]) + "\n"


@pytest.mark.parametrize("corner, temperature", [("fs", -20), ("sf", 85)])
def test_kick_at_power_up_and_off_once_sensed(tmp_path, corner, temperature):
    base, slope = ON_STATE["ng"]
    with ngspice.Session(deck(corner), tmp_path) as session:
        # reset sets the temperature back to the deck's, so it comes first
        commands = [f"alterparam ng={base + slope * (temperature - 27):.4f}", "reset",
                    f"option temp={temperature}", "tran 1u 2m"]
        for index in range(len(STARTUPS)):
            commands += [f"meas tran on{index} find i(VK{index}) at={RAMP}",
                         ngspice.emit(f"on{index}", f"on{index}").rstrip(),
                         ngspice.emit(f"end{index}", f"i(VK{index})[length(time)-1]").rstrip()]
        values = session.command("\n".join(commands))
    for index, cell in enumerate(STARTUPS):
        where = f"{cell.name} at {corner} {temperature} C"
        assert values[f"on{index}"][0] > KICK_ON, where
        assert abs(values[f"end{index}"][0]) < STANDING, where


def test_takes_any_size_with_the_fields_of_a_group():
    cell = StartupCell(UnitTransistor("nfet", 4.0, 4.0), KICK, SENSE)
    assert cell.capacitor == CAPACITOR
    assert cell.name == StartupCell(CAPACITOR, KICK, SENSE).name
