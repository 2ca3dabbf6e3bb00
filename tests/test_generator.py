import pytest

from camref import characterise, ngspice
from camref.blocks.generator import Block, Generator
from camref.kit import KitError
from camref.netlist import subckt_ports
from camref.resistor_temperature import put_back
from camref.search import Bench, Code
from camref.sizing import Group

BLOCK = Block.from_sizes()


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    generator = BLOCK.generator
    codes = [Code(0, 0, 0), Code(0, 0, 1), Code(0, 0, 128), Code(0, 1, 0), Code(1, 0, 0)]
    with Bench(ngspice.header("tt", 27), BLOCK.netlist(), tmp_path_factory.mktemp("bits"),
               generator.bits, generator.diodes, generator.medium_bits, temperature=27) as bench:
        return {code: bench(code) for code in codes}


@pytest.fixture(scope="module")
def strip(tmp_path_factory):
    line = characterise.strip_line(folder=tmp_path_factory.mktemp("strip"))
    return line[0] + line[1] * BLOCK.generator.strip_length


# one bit in each section raises vref, as the ports table says

@pytest.mark.parametrize("fine", [1, 128])
def test_fine_bit_inserts_its_resistor(readings, strip, fine):
    base = readings[Code(0, 0, 0)]
    rise = readings[Code(0, 0, fine)].vref - base.vref
    drop = base.ibias * strip * fine
    # the medium bank above the string adds its body rise, about a fifth
    assert drop < rise < 1.35 * drop


def test_medium_bit_disconnects_a_diode(readings):
    rise = readings[Code(0, 1, 0)].vref - readings[Code(0, 0, 0)].vref
    assert 6e-3 < rise < 14e-3


def test_coarse_bit_inserts_a_diode(readings):
    rise = readings[Code(1, 0, 0)].vref - readings[Code(0, 0, 0)].vref
    assert 0.3 < rise < 0.6


def test_bias_current_reaches_the_generator(readings):
    for reading in readings.values():
        assert reading.ibias == pytest.approx(20e-9, rel=0.05)


# generator and block

def test_block_ports_follow_the_architecture():
    ports = subckt_ports(BLOCK.netlist(), "camref")
    bits = BLOCK.generator.bits
    assert ports[:5] == ["vdd", "vss", "gen_vss", "vref", "iout"]
    assert ports[5:8] == ["coarse[2]", "coarse[1]", "coarse[0]"]
    assert ports[8:13] == [f"medium[{bit}]" for bit in range(4, -1, -1)]
    assert ports[13:] == [f"fine[{bit}]" for bit in range(bits - 1, -1, -1)]


def test_three_bit_configuration_is_the_same_code():
    three = Block.from_sizes(bits=3)
    assert subckt_ports(three.netlist(), "camref")[13:] == ["fine[2]", "fine[1]", "fine[0]"]
    assert "res_array_b3_" in three.netlist()


def test_no_multiplier_and_long_logic_pfets():
    text = BLOCK.netlist()
    assert " m=" not in text and "mult=" not in text
    for line in text.splitlines():
        if line.startswith("X") and "pfet_01v8" in line:
            assert float(line.split("l=")[1].split()[0]) >= 0.5


def test_generator_refuses_bad_sizes():
    generator = BLOCK.generator
    with pytest.raises(KitError, match="nokit"):
        Generator.from_sizes(kit="nokit")
    with pytest.raises(KitError, match="one bit"):
        Generator(0, generator.strip_length, generator.switch, generator.coarse, generator.cs,
                  generator.parallel)
    with pytest.raises(KitError, match="inverter pfet"):
        Generator(8, generator.strip_length, generator.switch, generator.coarse, generator.cs,
                  generator.parallel, inverter_p=Group(0.42, 0.35, 1, "pfet"))
    with pytest.raises(KitError, match="parallel"):
        Generator(8, generator.strip_length, generator.switch, generator.coarse, generator.cs, ())


# the calibration bench's figures against a second simulation and the hand equations

def test_bias_current_against_the_reference_bench(tmp_path, readings):
    # the calibration bench tempers the strips at 27 C, so the reference alone is tempered too
    reference = BLOCK.reference
    deck = put_back(characterise.deck(reference, "tt", 27), 27)
    with ngspice.Session(deck, tmp_path) as session:
        alone = session.command("op\n" + ngspice.emit("ia", "i(VA)"))["ia"][0]
    assert readings[Code(0, 0, 0)].ibias == pytest.approx(alone, rel=0.003)


def test_supply_current_is_four_branches(readings):
    for reading in readings.values():
        assert reading.idd == pytest.approx(4 * reading.ibias, rel=0.01)


def test_medium_step_against_the_hand_equations(tmp_path, readings):
    from camref.sizing import medium_levels, steps
    from camref.weak_inversion import fit_corner

    generator = BLOCK.generator
    groups = [generator.cs, *generator.parallel]
    fits = {f.device: f for f in fit_corner(sorted({g.device for g in groups},
                                                   key=lambda d: d.width), "tt", tmp_path)
            if f.temperature == 27}
    bank = [(fits[g.device], g.ratio) for g in groups]
    current = readings[Code(0, 0, 0)].ibias
    hand = steps(medium_levels(bank[0], bank[1:], current))[0]
    simulated = readings[Code(0, 1, 0)].vref - readings[Code(0, 0, 0)].vref
    assert simulated == pytest.approx(hand, rel=0.10)
