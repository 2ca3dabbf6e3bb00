import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from camref import cells, ngspice, sizing
from camref.cells import DiodeStack, TransmissionGate
from camref.cells.diode_stack import instances
from camref.kit import KitError
from camref.netlist import render

SIZES = sizing.load()
COARSE = SIZES["coarse"]["diode"]
CS = SIZES["medium"]["cs"]
PARALLEL = SIZES["medium"]["parallel"]
STACKS = [cell for cell in cells.CELLS if isinstance(cell, DiodeStack)]


@dataclass(frozen=True)
class Size:
    width: object
    length: object
    fingers: object = 1
    kind: str = "nfet"


def netlist(stack):
    return render(cells.template(stack), **stack.netlist_context())


def devices(stack):
    return [line.split() for line in netlist(stack).splitlines() if line.startswith("X")]


# refusals
@pytest.mark.parametrize("size", [Size(0.415, 1), Size(1, 0.145)])
def test_refuses_diode_below_kit_minimum(size):
    with pytest.raises(KitError, match="below the kit minimum"):
        DiodeStack("series", [size])
    with pytest.raises(KitError, match="below the kit minimum"):
        DiodeStack("parallel", [COARSE], size)


def test_takes_diode_at_kit_minimum():
    assert DiodeStack("series", [Size(0.42, 0.15)]).layout().shapes


@pytest.mark.parametrize("switch", [
    {"n_width": 0.415}, {"n_length": 0.145}, {"p_width": 0.415}, {"p_length": 0.145},
])
def test_refuses_switch_below_kit_minimum(switch):
    with pytest.raises(KitError, match="below the kit minimum"):
        TransmissionGate(**switch)


def test_refuses_short_switch_pfet():
    with pytest.raises(KitError, match="0.5 um"):
        TransmissionGate(p_length=0.495)
    assert TransmissionGate(p_length=0.5).pfet.length == 0.5


@pytest.mark.parametrize("size", [
    Size(-4, 1), Size(4, -1), Size(4, 1, 0), Size(4, 1, -2), Size(4, 1, 1.5),
    Size(None, 1), Size(4, None), Size(4, 1, None), Size("4", 1),
])
def test_refuses_negative_missing_or_garbled_diode(size):
    with pytest.raises(KitError):
        DiodeStack("series", [COARSE, size])


@pytest.mark.parametrize("switch", [
    {"n_width": -2}, {"p_length": -0.5}, {"n_length": None}, {"p_width": None}, {"p_length": "0.5"},
])
def test_refuses_negative_or_missing_switch(switch):
    with pytest.raises(KitError):
        TransmissionGate(**switch)


@pytest.mark.parametrize("diodes", [None, [], (), "4/1", [None], [(4, 1, 4)]])
def test_refuses_empty_missing_or_garbled_list(diodes):
    with pytest.raises(KitError):
        DiodeStack("series", diodes)


def test_refuses_missing_argument():
    with pytest.raises(TypeError):
        DiodeStack("series")


def test_refuses_wrong_arrangement_kind_or_cornerstone():
    with pytest.raises(KitError, match="arrangement"):
        DiodeStack("ladder", [COARSE])
    with pytest.raises(KitError, match="nfet"):
        DiodeStack("series", [Size(4, 1, 1, "pfet")])
    with pytest.raises(KitError, match="corner-stone"):
        DiodeStack("parallel", PARALLEL)
    with pytest.raises(KitError, match="corner-stone"):
        DiodeStack("series", [COARSE], CS)
    with pytest.raises(KitError, match="TransmissionGate"):
        DiodeStack("series", [COARSE], switch=(2, 0.15, 4, 0.5))


def test_refuses_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        DiodeStack("series", [COARSE], kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        TransmissionGate(kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        DiodeStack("series", [COARSE], switch=TransmissionGate(kit="nokit"))


# names
def test_names_follow_the_sizes():
    assert DiodeStack("series", [COARSE] * 3).name == "diode_series_3_w4_l1_f6"
    medium = DiodeStack("parallel", PARALLEL, CS)
    swapped = DiodeStack("parallel", [PARALLEL[1], PARALLEL[0], *PARALLEL[2:]], CS)
    wider = DiodeStack("parallel", PARALLEL, Size(CS.width + 0.005, CS.length, CS.fingers))
    assert len({medium.name, swapped.name, wider.name}) == 3
    longer = DiodeStack("series", [COARSE] * 3, switch=TransmissionGate(p_length=1))
    assert longer.name != "diode_series_3_w4_l1_f6"


def test_a_label_keeps_the_name_through_a_resizing():
    medium = DiodeStack("parallel", PARALLEL, CS, label="medium")
    wider = DiodeStack("parallel", PARALLEL, Size(CS.width + 0.005, CS.length, CS.fingers),
                       label="medium")
    assert medium.name == wider.name == "diode_parallel_5_medium"
    with pytest.raises(KitError, match="label"):
        DiodeStack("parallel", PARALLEL, CS, label="Medium bank")


def test_signoff_lists_every_stack():
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "camref.toml").read_text())
    assert {stack.name for stack in STACKS} <= set(config["library"]["cells"])


# netlist
@pytest.mark.parametrize("stack", STACKS, ids=lambda stack: stack.name)
def test_one_instance_per_finger(stack):
    lines = devices(stack)
    groups = {}
    for words in lines:
        groups.setdefault(words[0].rstrip("0123456789"), []).append(words)

    if stack.arrangement == "series":
        diodes = {f"XD{index}f": diode for index, diode in enumerate(stack.diodes, start=1)}
    else:
        diodes = {"XCSf": stack.cornerstone,
                  **{f"XP{index}f": diode for index, diode in enumerate(stack.diodes, start=1)}}
    for name, diode in diodes.items():
        assert len(groups[name]) == diode.fingers
        assert all(words[5] == "sky130_fd_pr__nfet_01v8" and words[4] == "vss" for words in groups[name])

    gates = 1 if stack.arrangement == "series" else 2
    nfets = [words for words in lines if words[5].endswith("nfet_01v8")]
    pfets = [words for words in lines if words[5].endswith("pfet_01v8")]
    assert len(nfets) == sum(diode.fingers for diode in diodes.values()) + gates * stack.bits
    assert len(pfets) == gates * stack.bits
    assert all(words[4] == "vdd" and words[7] == "l=0.5" for words in pfets)
    text = netlist(stack)
    assert "m=" not in text and "mult=" not in text


def test_series_chain_and_bit_sense():
    stack = DiodeStack("series", [COARSE] * 3)
    chain = [("n1", "bottom"), ("n2", "n1"), ("top", "n2")]
    for index, (high, low) in enumerate(chain, start=1):
        diode = [words for words in devices(stack) if words[0].startswith(f"XD{index}f")]
        assert {tuple(words[1:4]) for words in diode} == {(high, high, low)}
        switch = {words[0]: words[1:5] for words in devices(stack) if words[0].startswith(f"XS{index}")}
        bit = f"bit{index - 1}"
        assert switch == {f"XS{index}n0": [high, f"{bit}_n", low, "vss"],
                          f"XS{index}p0": [high, bit, low, "vdd"]}


def test_parallel_drains_at_top_and_gate_switches():
    stack = DiodeStack("parallel", PARALLEL, CS)
    lines = {words[0]: words[1:5] for words in devices(stack)}
    assert lines["XCSf0"] == ["top", "top", "bottom", "vss"]
    for index in range(1, 6):
        bit, gate = f"bit{index - 1}", f"g{index}"
        assert lines[f"XP{index}f0"] == ["top", gate, "bottom", "vss"]
        assert lines[f"XC{index}n0"] == ["top", f"{bit}_n", gate, "vss"]
        assert lines[f"XC{index}p0"] == ["top", bit, gate, "vdd"]
        assert lines[f"XT{index}n0"] == [gate, bit, "bottom", "vss"]
        assert lines[f"XT{index}p0"] == [gate, f"{bit}_n", "bottom", "vdd"]


def test_instances_refuse_garbled_netlists():
    stack = DiodeStack("series", [COARSE])
    text = netlist(stack)
    with pytest.raises(ValueError, match="no .subckt"):
        instances(text, "other")
    with pytest.raises(ValueError, match="cannot read"):
        instances(text.replace(" vss sky130", " sky130", 1), stack.name)
    with pytest.raises(ValueError, match="cannot read"):
        instances(text.replace(" w=4.0", " width=4.0", 1), stack.name)
    with pytest.raises(ValueError, match="differ"):
        instances(text.replace("XD1f1 top top", "XD1f1 top bottom"), stack.name)
    with pytest.raises(ValueError, match="no devices"):
        instances(f".subckt {stack.name} top\n.ends\n", stack.name)
    assert [device.transistor.fingers for device in instances(text, stack.name)] == [
        COARSE.fingers, 1, 1]


# layout
@pytest.mark.parametrize("stack", STACKS, ids=lambda stack: stack.name)
def test_every_device_sits_inside_its_ring(stack):
    layout = stack.layout()
    for diffusion, tap in (("ndiff", "psd"), ("pdiff", "nsd")):
        ring = layout.bbox([tap])
        assert len(layout.on(tap)) == 4
        for rect in layout.on(diffusion):
            assert ring.x0 < rect.x0 and rect.x1 < ring.x1 and ring.y0 < rect.y0 and rect.y1 < ring.y1
    well = layout.bbox(["nwell"])
    assert all(well.x0 < rect.x0 and rect.x1 < well.x1 and well.y0 < rect.y0 and rect.y1 < well.y1
               for rect in layout.on("pdiff") + layout.on("nsd"))
    assert all(not (well.x0 < rect.x1 and rect.x0 < well.x1 and well.y0 < rect.y1 and rect.y0 < well.y1)
               for rect in layout.on("ndiff") + layout.on("psd"))


# bit sense in simulation, tt and 27 C
def test_bits_insert_and_disconnect_diodes(tmp_path):
    coarse = DiodeStack("series", [COARSE] * 3)
    medium = DiodeStack("parallel", PARALLEL, CS)
    lines = [ngspice.header("tt", 27), netlist(coarse), netlist(medium),
             "vdd vdd 0 1.8", "vhigh high 0 1.8"]
    control = []

    def instance(stack, label, code):
        # thermometer code: the lowest `code` bits set
        bits = ["high" if index < code else "0" for index in range(stack.bits)]
        complements = ["0" if bit == "high" else "high" for bit in bits]
        lines.append(f"X{label} top_{label} 0 {' '.join(bits + complements)} vdd 0 {stack.name}")
        lines.append(f"I{label} vdd top_{label} 20n")
        control.append(ngspice.emit(label, f"v(top_{label})"))

    for code in range(4):
        instance(coarse, f"c{code}", code)
    for code in range(6):
        instance(medium, f"m{code}", code)
    deck = "\n".join(lines) + "\n.control\nop\n" + "".join(control) + ".endc\n.end\n"
    values = {name: value[0] for name, value in ngspice.run(deck, tmp_path).items()}

    coarse_levels = [values[f"c{code}"] for code in range(4)]
    assert coarse_levels[0] < 0.01
    steps = [high - low for low, high in zip(coarse_levels, coarse_levels[1:])]
    assert all(0.3 < step < 0.8 for step in steps), steps

    medium_levels = [values[f"m{code}"] for code in range(6)]
    steps = [high - low for low, high in zip(medium_levels, medium_levels[1:])]
    assert all(6e-3 < step < 14e-3 for step in steps), steps
