import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from camref import cells, ngspice, sizing
from camref.blocks.generator import Generator
from camref.cells import InverterRow
from camref.cells.diode_stack import instances
from camref.kit import KitError
from camref.layout.route import access_point
from camref.netlist import render
from camref.sizing import INVERTER_N, INVERTER_P, Group

from layout_nets import fingers

SIZES = sizing.load()
ROWS = [cell for cell in cells.CELLS if isinstance(cell, InverterRow)]


@dataclass(frozen=True)
class Size:
    width: object
    length: object
    fingers: object = 1


def netlist(row):
    return render(cells.template(row), **row.netlist_context())


def devices(row):
    return [line.split() for line in netlist(row).splitlines() if line.startswith("X")]


# catalogue
def test_catalogue_holds_the_code_bits_the_study_and_one():
    code_bits = SIZES["coarse"]["diodes"] + len(SIZES["medium"]["parallel"])
    assert [row.count for row in ROWS] == [code_bits + SIZES["fine"]["bits"], code_bits + 3, 1]
    for row in ROWS:
        assert (row.nfet.width, row.nfet.length, row.nfet.fingers) == \
            (INVERTER_N.width, INVERTER_N.length, INVERTER_N.fingers)
        assert (row.pfet.width, row.pfet.length, row.pfet.fingers) == \
            (INVERTER_P.width, INVERTER_P.length, INVERTER_P.fingers)


def test_largest_row_serves_every_code_bit_of_the_generator():
    generator = Generator.from_sizes()
    row = ROWS[0]
    assert row.count == len(generator.code_ports)
    assert (row.nfet.width, row.nfet.length) == (generator.inverter_n.width, generator.inverter_n.length)
    assert (row.pfet.width, row.pfet.length) == (generator.inverter_p.width, generator.inverter_p.length)


def test_signoff_lists_every_row():
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "camref.toml").read_text())
    assert {row.name for row in ROWS} <= set(config["library"]["cells"])


def test_names_follow_count_and_sizes():
    assert ROWS[-1].name == "inverter_row_1_nfet_w0p42_l0p5_f1_pfet_w0p42_l0p5_f1"
    names = {InverterRow(2).name, InverterRow(3).name, InverterRow(2, Group(0.84, 0.5)).name,
             InverterRow(2, pfet=Group(0.42, 1, 1, "pfet")).name,
             InverterRow(2, pfet=Group(0.42, 0.5, 2, "pfet")).name}
    assert len(names) == 5


# refusals
def test_refuses_short_pfet():
    with pytest.raises(KitError, match="0.5 um"):
        InverterRow(1, pfet=Group(0.42, 0.495, 1, "pfet"))
    with pytest.raises(KitError, match="0.5 um"):
        InverterRow(1, pfet=Size(1, 0.15))
    assert InverterRow(1, pfet=Size(0.42, 0.5)).pfet.length == sizing.SHORTEST_LOGIC_PFET


def test_takes_a_short_nfet_at_the_kit_minimum():
    row = InverterRow(1, nfet=Size(0.42, 0.15))
    assert row.layout().shapes


@pytest.mark.parametrize("size", [Size(0.415, 0.5), Size(0.42, 0.145)])
def test_refuses_nfet_below_kit_minimum(size):
    with pytest.raises(KitError, match="below the kit minimum"):
        InverterRow(1, nfet=size)


@pytest.mark.parametrize("count", [0, -1, 1.5, "4", None, True])
def test_refuses_count_that_is_no_whole_number(count):
    with pytest.raises(KitError, match="whole number"):
        InverterRow(count)


@pytest.mark.parametrize("size", [
    Size(-1, 0.5), Size(1, -0.5), Size(1, 0.5, 0), Size(1, 0.5, 1.5), Size(None, 0.5),
    Size("1", 0.5), Size(1.0013, 0.5), None, (0.42, 0.5),
])
def test_refuses_negative_missing_or_garbled_size(size):
    with pytest.raises(KitError):
        InverterRow(2, nfet=size)
    with pytest.raises(KitError):
        InverterRow(2, pfet=size)


def test_refuses_swapped_kinds_and_unknown_kit():
    with pytest.raises(KitError, match="nfet of an inverter cannot be of kind 'pfet'"):
        InverterRow(2, nfet=INVERTER_P)
    with pytest.raises(KitError, match="pfet of an inverter cannot be of kind 'nfet'"):
        InverterRow(2, pfet=INVERTER_N)
    with pytest.raises(KitError, match="nokit"):
        InverterRow(2, kit="nokit")


def test_refuses_missing_argument():
    with pytest.raises(TypeError):
        InverterRow()


# netlist
@pytest.mark.parametrize("row", ROWS + [InverterRow(3, Group(1, 0.15, 2), Group(4, 1, 3, "pfet"))],
                         ids=lambda row: row.name)
def test_every_inverter_in_one_instance_per_finger(row):
    lines = devices(row)
    expected = []
    for bit in range(row.count):
        for kind, device, rail in (("n", row.nfet, "vss"), ("p", row.pfet, "vdd")):
            expected += [[f"XI{bit}{kind}{finger}", f"out{bit}", f"in{bit}", rail, rail,
                          f"sky130_fd_pr__{device.device}", f"w={device.width}", f"l={device.length}"]
                         for finger in range(device.fingers)]
    assert lines == expected
    text = netlist(row)
    assert "m=" not in text and "mult=" not in text
    assert [device.transistor.kind for device in instances(text, row.name)] == ["nfet", "pfet"] * row.count


def test_ports_are_inputs_outputs_and_supplies():
    assert InverterRow(3).ports == ["in0", "in1", "in2", "out0", "out1", "out2", "vdd", "vss"]


# layout
@pytest.mark.parametrize("row", ROWS + [InverterRow(3, Group(1, 0.15, 2), Group(4, 1, 3, "pfet"))],
                         ids=lambda row: row.name)
def test_each_gate_joins_its_input_and_its_output_the_drains(row):
    found = fingers(row.layout())
    seen = {}
    for finger in found:
        bit = finger.gate.removeprefix("in")
        assert finger.gate == f"in{bit}"
        terminals = {finger.left, finger.right}
        kind = "nfet" if terminals == {f"out{bit}", "vss"} else "pfet"
        assert terminals == {f"out{bit}", "vss" if kind == "nfet" else "vdd"}
        seen[(bit, kind)] = seen.get((bit, kind), 0) + 1
    assert seen == {**{(str(bit), "nfet"): row.nfet.fingers for bit in range(row.count)},
                    **{(str(bit), "pfet"): row.pfet.fingers for bit in range(row.count)}}


@pytest.mark.parametrize("row", ROWS, ids=lambda row: row.name)
def test_rows_sit_in_their_rings_and_only_the_pfets_in_the_well(row):
    layout = row.layout()
    well = layout.bbox(["nwell"])
    for diffusion, tap in (("ndiff", "psd"), ("pdiff", "nsd")):
        ring = layout.bbox([tap])
        assert len(layout.on(tap)) == 4
        for rect in layout.on(diffusion):
            assert ring.x0 < rect.x0 and rect.x1 < ring.x1 and ring.y0 < rect.y0 and rect.y1 < ring.y1
    assert all(well.x0 < rect.x0 and rect.x1 < well.x1 and well.y0 < rect.y0 and rect.y1 < well.y1
               for rect in layout.on("pdiff") + layout.on("nsd"))
    assert all(rect.y1 < well.y0 for rect in layout.on("ndiff") + layout.on("psd"))


@pytest.mark.parametrize("row", ROWS + [InverterRow(2, Group(6, 8), Group(0.42, 0.5, 4, "pfet"))],
                         ids=lambda row: row.name)
def test_every_port_has_a_via_stack_landing(row):
    layout = row.layout()
    for port in row.ports:
        access_point(layout, port)


# logic levels and leakage at the leakiest points
@pytest.mark.parametrize("corner", ["fs", "sf"])
def test_row_switches_and_leaks_under_a_nanoamp_at_85_c(tmp_path, corner):
    row = ROWS[0]
    lines = [ngspice.header(corner, 85), netlist(row), "vdd vdd 0 1.8", "vhigh high 0 1.8"]
    control = []
    for state, level in (("low", "0"), ("high", "high")):
        outputs = [f"{state}_out{bit}" for bit in range(row.count)]
        lines.append(f"X{state} {' '.join([level] * row.count)} {' '.join(outputs)} "
                     f"supply_{state} 0 {row.name}")
        lines.append(f"vsense_{state} vdd supply_{state} 0")
        control.append(ngspice.emit(f"idd_{state}", f"i(vsense_{state})"))
        control += [ngspice.emit(f"{state}_{bit}", f"v({output})") for bit, output in enumerate(outputs)]
    deck = "\n".join(lines) + "\n.control\nop\n" + "".join(control) + ".endc\n.end\n"
    values = {name: value[0] for name, value in ngspice.run(deck, tmp_path).items()}

    assert all(values[f"low_{bit}"] > 1.79 and values[f"high_{bit}"] < 0.01 for bit in range(row.count))
    assert 0 < values["idd_low"] < 1e-9 and 0 < values["idd_high"] < 1e-9
