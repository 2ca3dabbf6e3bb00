import math
import tomllib

import numpy as np
import pytest

from camref import bench, codes, ngspice, search
from camref.blocks.current_reference import CurrentReference
from camref.blocks.generator import Block
from camref.characterise import BenchError, read_table
from camref.resistor_temperature import put_back
from camref.search import Code, instance

BLOCK = Block.from_sizes()
NETLIST = BLOCK.netlist()
CODES = codes.load()


@pytest.fixture(scope="module")
def netlist_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "camref.spice"
    path.write_text(NETLIST)
    return path


def run(arguments, capsys):
    status = bench.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# bad input: one line on stderr and no figure

@pytest.mark.parametrize("name", list(bench.BENCHES))
def test_missing_or_empty_netlist_fails(name, tmp_path, capsys):
    status, out, err = run([name, "--netlist", str(tmp_path / "none.spice"), "--corner", "tt"],
                           capsys)
    assert (status, out) == (1, "")
    assert err.startswith(f"{name} failed: no netlist")
    empty = tmp_path / "empty.spice"
    empty.write_text("\n")
    status, out, err = run([name, "--netlist", str(empty), "--corner", "tt"], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "empty" in err


def test_netlist_without_the_block_fails(tmp_path, capsys):
    path = tmp_path / "reference.spice"
    path.write_text(BLOCK.reference.netlist())
    status, out, err = run(["startup", "--netlist", str(path), "--corner", "tt"], capsys)
    assert (status, out) == (1, "")
    assert "no usable camref subcircuit" in err


@pytest.mark.parametrize("content, says", [(None, "no codes file"),
                                           ("[[code]]\ntarget = 0.5\ncoarse = 0\nmedium = 6\nfine = 0\n"
                                            "[[code]]\ntarget = 1.2\ncoarse = 1\nmedium = 5\nfine = 1\n",
                                            "outside the block's code range")])
def test_missing_codes_or_code_outside_the_range_fails(tmp_path, capsys, netlist_file,
                                                       content, says):
    path = tmp_path / "codes.toml"
    if content is not None:
        path.write_text(content)
    status, out, err = run(["mc", "--netlist", str(netlist_file), "--corner", "tt",
                            "--codes", str(path)], capsys)
    assert (status, out) == (1, "")
    assert says in err


def test_missing_header_or_corner_fails(tmp_path, capsys, netlist_file):
    status, out, err = run(["line", "--netlist", str(netlist_file),
                            "--header", str(tmp_path / "none.spice")], capsys)
    assert (status, out) == (1, "")
    assert "no header" in err
    status, out, err = run(["line", "--netlist", str(netlist_file), "--corner", "nokit"], capsys)
    assert (status, out) == (1, "")
    assert "nokit" in err


@pytest.mark.parametrize("name", ["startup", "mc"])
def test_simulation_that_ngspice_abandons_fails(name, tmp_path, capsys):
    path = tmp_path / "camref.spice"
    path.write_text(NETLIST.replace("sky130_fd_pr__nfet_01v8 w=4.0 l=8.0",
                                    "sky130_fd_pr__nfet_nokit w=4.0 l=8.0", 1))
    status, out, err = run([name, "--netlist", str(path), "--corner", "tt",
                            "--folder", str(tmp_path / "run")], capsys)
    assert (status, out) == (1, "")
    assert err.startswith(f"{name} failed: ")


# the zero state

class Answers:
    def __init__(self, **values):
        self.values = {name: [value] for name, value in values.items()}

    def command(self, text):
        return self.values


@pytest.mark.parametrize("ibias, iout", [(0.9e-9, 20e-9), (20e-9, 0.9e-9), (1e-12, 1e-12)])
def test_zero_state_fails(ibias, iout):
    with pytest.raises(BenchError, match="zero state"):
        bench.operating_point(Answers(vref=0.01, ibias=ibias, iout=iout, idd=1e-9))


def test_on_state_just_past_the_zero_state_threshold_passes():
    point = bench.operating_point(Answers(vref=1.2, ibias=1.01e-9, iout=1.01e-9, idd=5e-9))
    assert point["vref"] == 1.2


def test_operating_point_without_figures_fails():
    with pytest.raises(BenchError, match="printed no"):
        bench.operating_point(Answers(vref=1.2, ibias=20e-9))


# figures

@pytest.mark.parametrize("values, expected", [({-20: 1.25, 27: 1.2, 85: 1.15}, 0.1 / (1.2 * 105)),
                                              ({-20: 1.15, 27: 1.2, 85: 1.25}, 0.1 / (1.2 * 105)),
                                              ({-20: 1.2, 27: 1.26, 85: 1.2}, 0.06 / (1.26 * 105))])
def test_box_coefficient_takes_the_extremes_in_either_order(values, expected):
    assert bench.box_coefficient(values) == pytest.approx(expected)


def test_box_coefficient_needs_27_c_and_a_span():
    with pytest.raises(BenchError):
        bench.box_coefficient({-20: 1.2, 85: 1.1})
    with pytest.raises(BenchError):
        bench.box_coefficient({27: 1.2})


def test_line_slope_keeps_its_sign():
    assert bench.slope((1.6, 2.0), (1.19, 1.2)) == pytest.approx(0.025)
    assert bench.slope((1.6, 2.0), (1.2, 1.19)) == pytest.approx(-0.025)
    with pytest.raises(BenchError):
        bench.slope((2.0, 1.6), (1.2, 1.19))


# each figure against a second simulation at tt and 27 C

def plain_deck(code, lines):
    """The block at `code` with set bits on vdd, written without the bench's deck."""
    pins = []
    for name, count, level in (("coarse", 3, code.coarse), ("medium", 5, code.medium)):
        pins += [f"V{name}{bit} {name}[{bit}] 0 0" if bit >= level else
                 f"R{name}{bit} {name}[{bit}] vdd 1" for bit in range(count)]
    pins += [f"Rfine{bit} fine[{bit}] vdd 1" if code.fine >> bit & 1 else
             f"Vfine{bit} fine[{bit}] 0 0" for bit in range(BLOCK.generator.bits)]
    return "\n".join(["* plain block deck", ngspice.header("tt", 27).rstrip(),
                      put_back(NETLIST, 27).rstrip(), *pins, "VGEN gen_vss 0 0",
                      "VOUT iout 0 0.6", instance(BLOCK.generator.bits),
                      CurrentReference.nodeset("xdut.xreference", 27), *lines, ".end"]) + "\n"


def test_settling_against_a_plain_transient(tmp_path, capsys, netlist_file):
    status, out, _ = run(["startup", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    settled = [float(line.split("=")[1]) for line in out.splitlines()
               if line.startswith("settle_ms")]
    final = next(entry["vref"] for entry in tomllib.loads(codes.PATH.read_text())["code"]
                 if entry["target"] == 1.2)
    deck = plain_deck(CODES[1.2], ["VDD vdd 0 pwl(0 0 10u 1.8)",
                                   ".control", "tran 0.5u 2m 0 0.5u", "wrdata wave.txt v(vref)",
                                   ".endc"])
    ngspice.run(deck, tmp_path / "plain")
    wave = read_table(tmp_path / "plain" / "wave.txt")
    outside = np.nonzero(np.abs(wave[:, 1] - final) > 0.01 * final)[0][-1]
    plain = (wave[outside + 1, 0] - 10e-6) * 1e3
    assert settled[1] == pytest.approx(plain, rel=0.2)


def test_line_sensitivity_against_a_supply_sweep(tmp_path, capsys, netlist_file):
    status, out, _ = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    figure = float(out.split("sensitivity_mv_per_v = ")[1].split()[0])
    deck = plain_deck(CODES[1.2], ["VDD vdd 0 1.8", ".control", "dc VDD 1.6 2.0 0.4",
                                   "wrdata sweep.txt v(vref)", ".endc"])
    ngspice.run(deck, tmp_path / "plain")
    sweep = read_table(tmp_path / "plain" / "sweep.txt")
    assert figure == pytest.approx((sweep[-1, 1] - sweep[0, 1]) / 0.4 * 1e3, rel=0.02)


def test_noise_total_against_its_own_spectrum(tmp_path, capsys, netlist_file):
    status, out, _ = run(["noise", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path)], capsys)
    assert status == 0
    figure = float(out.split("vn_uvrms = ")[1].split()[0])
    spectrum = read_table(tmp_path / "noise" / "spectrum.txt")
    power = np.sum(np.diff(spectrum[:, 0]) * (spectrum[1:, 1] ** 2 + spectrum[:-1, 1] ** 2) / 2)
    assert figure == pytest.approx(math.sqrt(power) * 1e6, rel=0.03)


def test_drift_against_a_temperature_sweep(tmp_path, capsys, netlist_file, monkeypatch):
    # the sweep cannot temper the strips, so both sides leave the resistor's tc out here
    monkeypatch.setattr(bench, "put_back", lambda text, temperature: text)
    status, out, _ = run(["drift", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    figure = float(out.split("tc_ppm_per_c = ")[1].split()[0])
    deck = plain_deck(CODES[1.2], ["VDD vdd 0 1.8", ".control", "dc temp -20 85 1",
                                   "wrdata sweep.txt v(vref)", ".endc"]).replace(
        put_back(NETLIST, 27).rstrip(), NETLIST.rstrip())
    ngspice.run(deck, tmp_path / "plain")
    sweep = read_table(tmp_path / "plain" / "sweep.txt")
    middle = sweep[sweep[:, 0] == 27, 1][0]
    hand = (sweep[:, 1].max() - sweep[:, 1].min()) / (middle * 105) * 1e6
    assert figure == pytest.approx(hand, rel=0.05)


# the on state from a power-up run, for a netlist that names none of the reference's nodes,
# against the one that the names give

def test_power_up_finds_the_on_state_that_the_names_give(tmp_path):
    header = ngspice.header("tt", 27)
    sizes = search.netlist_bits(NETLIST)
    found = search.power_up_nodeset(header, NETLIST, tmp_path / "power_up", *sizes)
    # the top of coarse 1: above it output A starves and the bench refuses the reading
    top = Code(1, sizes[2], 2 ** sizes[0] - 1)
    readings = {}
    for label, nodeset in (("names", None), ("power_up", found)):
        with search.Bench(header, NETLIST, tmp_path / label, *sizes, nodeset=nodeset) as block:
            readings[label] = [block(code) for code in (Code(0, 0, 0), top)]
    for named, powered in zip(readings["names"], readings["power_up"]):
        assert powered.vref == pytest.approx(named.vref, abs=1e-5)
        assert powered.ibias == pytest.approx(named.ibias, rel=1e-3)


def test_power_up_without_the_start_up_cell_stays_in_the_zero_state(tmp_path):
    cut = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Xstartup "))
    assert cut.count("\n") == NETLIST.count("\n") - 2
    with pytest.raises(search.SearchError, match="zero state"):
        search.power_up_nodeset(ngspice.header("tt", 27), cut, tmp_path,
                                *search.netlist_bits(NETLIST))
