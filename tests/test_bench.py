import math
import tomllib
from pathlib import Path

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
FALSE_POINT = Path(__file__).parent / "cases" / "false_point_codes.toml"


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
    # a header without the kit fails on the same missing model without loading the kit
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.temp 27\n")
    path = tmp_path / "camref.spice"
    path.write_text(NETLIST.replace("sky130_fd_pr__nfet_01v8 w=4.0 l=8.0",
                                    "sky130_fd_pr__nfet_nokit w=4.0 l=8.0", 1))
    status, out, err = run([name, "--netlist", str(path), "--header", str(header),
                            "--folder", str(tmp_path / "run")], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert err.startswith(f"{name} failed: ngspice failed: ")


# physical operating points

FALSE = {"vref": [1.85], "ibias": [-0.138], "idd": [-4e-6], "iout": [2e-8]}
TRUE = {"vref": [1.206], "ibias": [19.8e-9], "idd": [79.4e-9], "iout": [19.8e-9]}


def answer(base, **values):
    return {**base, **{name: [value] for name, value in values.items()}}


# output resistance of the fake sessions, which lower vref by the load that the line bench draws
RESISTANCE = 15e6


class Answers:
    """A session that gives one answer an operating point, the last one over and over."""

    def __init__(self, *answers, seed=1):
        self.answers = list(answers)
        self.commands = []
        self.seed = seed
        self.load = 0.0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    def command(self, text):
        self.commands.append(text)
        for line in text.splitlines():
            if line.startswith("alter ILOAD dc = "):
                self.load = float(line.split("=")[1])
        if "op" not in text.split():
            return {}
        answer = self.answers.pop(0) if len(self.answers) > 1 else self.answers[0]
        if self.load and answer.get("vref"):
            answer = {**answer, "vref": [answer["vref"][0] - self.load * RESISTANCE]}
        return answer

    def retried(self):
        return any(command.startswith("option noopiter\n") for command in self.commands)


class Sessions(list):
    """Stands in for ngspice.Session: every session opened answers from `answers`."""

    def __init__(self):
        super().__init__()
        self.answers = []

    def __call__(self, deck, folder, seed=1, timeout=900):
        self.append(Answers(*self.answers, seed=seed))
        return self[-1]


@pytest.fixture
def sessions(monkeypatch):
    opened = Sessions()
    monkeypatch.setattr(bench.ngspice, "Session", opened)
    return opened


@pytest.mark.parametrize("answers, retried, fails", [
    ((TRUE,), False, None),
    ((answer(TRUE, iout=1.01e-9),), False, None),
    ((answer(TRUE, iout=0.99e-9),), False, "zero state"),
    # a false point under 1 nA is solved again before the zero-state check
    ((answer(FALSE, iout=0.5e-9), TRUE), True, None),
    ((answer(FALSE, iout=0.5e-9), answer(TRUE, iout=0.99e-9)), True, "zero state"),
    ((FALSE, FALSE), True, "no physical operating point at the held code: I_BIAS"),
    ((answer(TRUE, ibias=1e-12, iout=1e-12),), True, "no physical operating point"),
    ((answer(TRUE, ibias=9.99e-9),), True, "I_BIAS 9.99 nA"),
    ((answer(TRUE, vref=1.8),), True, "vref 1.8000 V"),
    ((answer(TRUE, idd=-1e-12),), True, "supply current")])
def test_physical_check_then_zero_state(answers, retried, fails):
    session = Answers(*answers)
    if fails:
        with pytest.raises(BenchError, match=fails):
            bench.operating_point(session)
    else:
        assert bench.operating_point(session)["vref"] == 1.206
    assert session.retried() == retried
    if retried:
        assert session.commands[2] == "option noopiter=0\n"


def test_retry_is_listed():
    retries = []
    bench.operating_point(Answers(FALSE, TRUE), Code(1, 5, 126), retries=retries)
    assert retries == ["coarse 1 medium 5 fine 126: I_BIAS -1.38e+08 nA lies outside 10 to 40 nA"]


@pytest.mark.parametrize("values, says", [({"vref": [1.2], "ibias": [20e-9]}, "printed no"),
                                          ({"vref": [], "ibias": [20e-9], "idd": [8e-8],
                                            "iout": [2e-8]}, "printed no")])
def test_operating_point_without_figures_fails(values, says):
    with pytest.raises(BenchError, match=says):
        bench.operating_point(Answers(values))


@pytest.mark.parametrize("name", list(bench.BENCHES))
def test_point_still_false_after_the_retry_fails_the_bench(name, tmp_path, capsys, netlist_file,
                                                           sessions):
    sessions.answers.append(FALSE)
    status, out, err = run([name, "--netlist", str(netlist_file), "--corner", "tt",
                            "--folder", str(tmp_path)], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert err.startswith(f"{name} failed: no physical operating point at coarse ")
    assert "I_BIAS -1.38e+08 nA" in err
    assert len(sessions) == 1 and sessions[0].retried()


def test_mc_retry_keeps_its_mismatch_sample(tmp_path, capsys, netlist_file, sessions):
    sessions.answers += [FALSE, TRUE]
    status, out, _ = run(["mc", "--netlist", str(netlist_file), "--corner", "tt", "--seed", "7",
                          "--folder", str(tmp_path)], capsys)
    assert status == 0
    assert [session.seed for session in sessions] == [7]
    assert sessions[0].retried()
    assert "vref = 1.206000\n" in out
    assert f"retried by gmin stepping: {CODES[1.2]}: I_BIAS" in out


@pytest.mark.parametrize("name", ["line", "drift"])
def test_every_point_of_a_bench_gets_the_check(name, tmp_path, capsys, netlist_file, sessions):
    sessions.answers += [FALSE, TRUE]
    status, out, _ = run([name, "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path)], capsys)
    assert status == 0
    assert len(sessions) == {"line": 1, "drift": 3}[name]
    assert all(session.retried() for session in sessions)
    assert out.count("retried by gmin stepping: ") == len(sessions)


@pytest.mark.parametrize("vref, fails", [(1.5999, False), (1.6001, True)])
def test_line_checks_vref_against_its_own_supply(vref, fails, tmp_path, capsys, netlist_file,
                                                 sessions):
    sessions.answers.append(answer(TRUE, vref=vref))
    status, out, err = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                            "--folder", str(tmp_path)], capsys)
    if fails:
        assert (status, out) == (1, "")
        assert f"at {CODES[1.2]} at 1.6 V: vref 1.6001 V is not below the supply of 1.6 V" in err
    else:
        assert status == 0 and "sensitivity_mv_per_v = 0.0000" in out


# the line bench's one session

class Supplied(Answers):
    """A session whose vref follows vdd, the set code bits and the load as the line bench alters
    them, with a fall of `fall` volts wherever the load exceeds LOAD_STEP."""

    def __init__(self, vref, fall=None, resistance=RESISTANCE):
        super().__init__(TRUE)
        self.vref, self.fall, self.resistance = vref, fall, resistance
        self.levels = {}

    def command(self, text):
        answer = super().command(text)
        for line in text.splitlines():
            if line.startswith("alter V"):
                name, value = line[len("alter "):].split(" dc = ")
                self.levels[name] = float(value)
        if not answer:
            return answer
        supply = self.levels.get("VDD", bench.LINE_SUPPLIES[0])
        # a set code bit left behind the supply would show here
        assert all(self.levels.get(f"V{pin}", supply) == supply
                   for pin, level in search.bits_of(CODES[1.2], 8).items() if level)
        value = self.vref(supply)
        if self.load > bench.LOAD_STEP and self.fall is not None:
            value -= self.fall
        else:
            value -= self.load * self.resistance
        return {**answer, "vref": [value]}


def line_figures(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_line_reads_every_supply_in_one_session(tmp_path, capsys, netlist_file, sessions,
                                                monkeypatch):
    session = Supplied(lambda supply: 1.2 + 0.02 * (supply - 1.8) + 0.01 * (supply - 1.8) ** 2)
    monkeypatch.setattr(bench.ngspice, "Session", lambda *_, **__: session)
    status, out, _ = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path)], capsys)
    assert status == 0
    for supply in bench.LINE_SUPPLIES:
        value = 1.2 + 0.02 * (supply - 1.8) + 0.01 * (supply - 1.8) ** 2
        assert f"vref at {supply:g} V: {value:.6f} V" in out
    # the slope from 1.6 to 2.0 V, which the curvature leaves alone
    figures = line_figures(out)
    assert figures["sensitivity_mv_per_v"] == pytest.approx(20.0)
    assert figures["output_resistance_mohm"] == pytest.approx(RESISTANCE * 1e-6, rel=1e-3)
    assert figures["load_for_1mv_pa"] == pytest.approx(1e-3 / RESISTANCE * 1e12, rel=1e-3)
    assert "pA drawn: 1.199000 V, 1.0000 mV below no load" in out
    assert sum("op" in command.split() for command in session.commands) == 7


@pytest.mark.parametrize("fall, fails", [(1.099e-3, False), (1.101e-3, True),
                                         (0.901e-3, False), (0.899e-3, True)])
def test_load_for_1mv_is_checked_at_its_own_load(fall, fails, tmp_path, capsys, netlist_file,
                                                 monkeypatch):
    session = Supplied(lambda supply: 1.2, fall)
    monkeypatch.setattr(bench.ngspice, "Session", lambda *_, **__: session)
    status, out, err = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                            "--folder", str(tmp_path)], capsys)
    if fails:
        assert (status, out, err.count("\n")) == (1, "", 1)
        assert f"moves vref by {fall * 1e3:.4f} mV, more than 10% away from the 1 mV" in err
    else:
        assert status == 0
        assert f"{fall * 1e3:.4f} mV below no load" in out


@pytest.mark.parametrize("resistance", [0.0, -RESISTANCE])
def test_vref_that_does_not_fall_under_load_fails(resistance, tmp_path, capsys, netlist_file,
                                                  monkeypatch):
    session = Supplied(lambda supply: 1.2, resistance=resistance)
    monkeypatch.setattr(bench.ngspice, "Session", lambda *_, **__: session)
    status, out, err = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                            "--folder", str(tmp_path)], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "vref does not fall when 20 pA is drawn at 1.8 V" in err


def test_alter_supply_moves_vdd_and_the_set_bits_only():
    lines = bench.alter_supply(Code(1, 3, 130), (8, 3, 5), 1.7).splitlines()
    set_pins = ["coarse0", "medium0", "medium1", "medium2", "fine1", "fine7"]
    assert lines == [f"alter V{name} dc = 1.7" for name in ["DD", *set_pins]]


def test_garbled_reading_fails_the_bench(tmp_path, capsys, netlist_file, monkeypatch):
    class Garbled(Answers):
        def command(self, text):
            return ngspice.parse(["camref_vref = 1.2059x"])

    monkeypatch.setattr(bench.ngspice, "Session", lambda *_, **__: Garbled())
    status, out, err = run(["mc", "--netlist", str(netlist_file), "--corner", "tt",
                            "--folder", str(tmp_path)], capsys)
    assert (status, out, err.count("\n")) == (1, "", 1)
    assert "cannot parse ngspice line" in err


def test_false_point_of_the_schematic_is_solved_again(tmp_path, capsys, netlist_file):
    status, out, _ = run(["mc", "--netlist", str(netlist_file), "--corner", "tt",
                          "--codes", str(FALSE_POINT), "--folder", str(tmp_path)], capsys)
    assert status == 0
    assert ("retried by gmin stepping: coarse 1 medium 5 fine 126: I_BIAS -1.376e+08 nA"
            in out)
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["vref"]) == pytest.approx(1.206, abs=1e-3)
    assert 10 < float(printed["ibias_na"]) < 40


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


# the plain reference settles in about 35 us, so its run stops well short of the bench's, and
# a 1 us step still resolves that to 3%
PLAIN_END = 0.3e-3
PLAIN_STEP = 1e-6


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """Start-up and supply sweep of the plain deck at the code for 1.2 V, in one ngspice run."""
    folder = tmp_path_factory.mktemp("plain")
    ngspice.run(plain_deck(CODES[1.2], [
        "VDD vdd 0 dc 1.8 pwl(0 0 10u 1.8)", ".control",
        "dc VDD 1.6 2.0 0.4", "wrdata sweep.txt v(vref)",
        f"tran {PLAIN_STEP:g} {PLAIN_END:g} 0 {PLAIN_STEP:g}", "wrdata wave.txt v(vref)",
        ".endc"]), folder)
    return folder


def test_settling_against_a_plain_transient(tmp_path, capsys, netlist_file, plain):
    status, out, _ = run(["startup", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    settled = [float(line.split("=")[1]) for line in out.splitlines()
               if line.startswith("settle_ms")]
    final = next(entry["vref"] for entry in tomllib.loads(codes.PATH.read_text())["code"]
                 if entry["target"] == 1.2)
    wave = read_table(plain / "wave.txt")
    outside = np.nonzero(np.abs(wave[:, 1] - final) > 0.01 * final)[0][-1]
    assert wave[outside + 1, 0] < PLAIN_END / 3
    plain_settle = (wave[outside + 1, 0] - 10e-6) * 1e3
    assert settled[1] == pytest.approx(plain_settle, rel=0.2)


def test_line_sensitivity_against_a_supply_sweep(tmp_path, capsys, netlist_file, plain):
    status, out, _ = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    figure = float(out.split("sensitivity_mv_per_v = ")[1].split()[0])
    sweep = read_table(plain / "sweep.txt")
    assert list(sweep[:, 0]) == pytest.approx([1.6, 2.0])
    assert figure == pytest.approx((sweep[-1, 1] - sweep[0, 1]) / 0.4 * 1e3, rel=0.02)


@pytest.mark.slow
def test_output_resistance_against_ngspice_tf(tmp_path, capsys, netlist_file):
    status, out, _ = run(["line", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    figures = line_figures(out)
    unloaded = float(out.split("vref at 1.8 V: ")[1].split()[0])
    # ngspice 45 crashes with a segmentation fault in tf when the deck holds a .nodeset, so
    # this deck has none, and its operating point is checked to be the bench's on state
    lines = [".control", "op", ngspice.emit("vref", "v(vref)"), ngspice.emit("ibias", "i(VGEN)"),
             "tf v(vref) ILOAD", ngspice.emit("gain", "transfer_function"),
             ngspice.emit("resistance", "output_impedance_at_v(vref)"), ".endc", ".end"]
    text = bench.deck(ngspice.header("tt", 27), NETLIST, CODES[1.2], search.netlist_bits(NETLIST),
                      extra=["ILOAD vref 0 dc 0"], nodeset="")
    values = ngspice.run(text.replace(".end\n", "\n".join(lines) + "\n"), tmp_path / "tf")
    assert values["vref"][0] == pytest.approx(unloaded, abs=10e-6)
    assert 10e-9 < values["ibias"][0] < 40e-9
    # the load is drawn out of vref, so vref falls as it grows
    assert values["gain"][0] == pytest.approx(-values["resistance"][0])
    assert figures["output_resistance_mohm"] == pytest.approx(values["resistance"][0] * 1e-6,
                                                              rel=0.1)


def test_noise_total_against_its_own_spectrum(tmp_path, capsys, netlist_file):
    # at the false point's code, so that the noise plots follow a retried operating point
    status, out, _ = run(["noise", "--netlist", str(netlist_file), "--corner", "tt",
                          "--codes", str(FALSE_POINT), "--folder", str(tmp_path)], capsys)
    assert status == 0
    assert "retried by gmin stepping: coarse 1 medium 5 fine 126: I_BIAS" in out
    figure = float(out.split("vn_uvrms = ")[1].split()[0])
    spectrum = read_table(tmp_path / "noise" / "spectrum.txt")
    assert len(spectrum) == 2 * bench.NOISE_POINTS + 1
    power = np.sum(np.diff(spectrum[:, 0]) * (spectrum[1:, 1] ** 2 + spectrum[:-1, 1] ** 2) / 2)
    assert figure == pytest.approx(math.sqrt(power) * 1e6, rel=0.03)


def test_drift_against_a_temperature_sweep(tmp_path, capsys, netlist_file, monkeypatch):
    # the sweep cannot temper the strips, so both sides leave the resistor's tc out here
    monkeypatch.setattr(bench, "put_back", lambda text, temperature: text)
    status, out, _ = run(["drift", "--netlist", str(netlist_file), "--corner", "tt",
                          "--folder", str(tmp_path / "bench")], capsys)
    assert status == 0
    figure = float(out.split("tc_ppm_per_c = ")[1].split()[0])
    # 5 C steps and 27 C on its own: a 1 C sweep gives the same extremes and costs four times
    # as much
    deck = plain_deck(CODES[1.2], ["VDD vdd 0 1.8", ".control", "dc temp -20 85 5",
                                   "wrdata sweep.txt v(vref)", "dc temp 27 27 1",
                                   ngspice.emit("middle", "v(vref)").rstrip(), ".endc"]).replace(
        put_back(NETLIST, 27).rstrip(), NETLIST.rstrip())
    middle = ngspice.run(deck, tmp_path / "plain")["middle"]
    sweep = read_table(tmp_path / "plain" / "sweep.txt")
    assert (sweep[0, 0], sweep[-1, 0], len(sweep), len(middle)) == (-20, 85, 22, 1)
    hand = (sweep[:, 1].max() - sweep[:, 1].min()) / (middle[0] * 105) * 1e6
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


# one ngspice process for both start-up codes

def test_alter_code_sets_only_the_bits_that_change():
    wave = ((0, 0), (bench.RAMP, 1.8))
    sizes = (8, 3, 5)
    low, high = Code(0, 4, 45), Code(1, 3, 130)
    lines = bench.alter_code(high, low, sizes, wave).splitlines()
    changed = {pin for pin, level in search.bits_of(high, *sizes).items()
               if level != search.bits_of(low, *sizes)[pin]}
    assert len(lines) == 2 * len(changed)
    assert "alter @Vcoarse0[pwl] = [ 0 0 1e-05 1.8 ]" in lines
    assert "alter Vcoarse0 dc = 1.8" in lines
    assert "alter @Vmedium3[pwl] = [ 0 0 1e-05 0 ]" in lines
    assert "alter Vmedium3 dc = 0" in lines
    # back again, and no change at all
    assert len(bench.alter_code(low, high, sizes, wave).splitlines()) == 2 * len(changed)
    assert bench.alter_code(low, low, sizes, wave) == ""


def test_switched_deck_gives_every_clear_bit_a_course():
    strip = "X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=13.81"
    text = bench.deck("* models", f".subckt camref a b vss\n{strip}\n.ends\n", Code(0, 0, 1),
                      (8, 3, 5), wave=((0, 0), (bench.RAMP, 1.8)), switched=True, nodeset="")
    assert "Vfine0 fine[0] 0 dc 1.8 pwl(0 0 1e-05 1.8)" in text
    assert "Vfine1 fine[1] 0 dc 0 pwl(0 0 1e-05 0)" in text


def test_transient_runs_at_its_own_reltol_and_puts_the_bench_s_back():
    lines = bench.transient_commands(bench.RAMP + bench.RUN, "startup.txt").splitlines()
    assert lines == [f"option reltol={bench.TRANSIENT_RELTOL}",
                     f"tran {bench.STEP:g} {bench.RAMP + bench.RUN:g} 0 {bench.LARGEST_STEP:g}",
                     "wrdata startup.txt v(vref)", f"option reltol={search.RELTOL}"]
    assert f"reltol={search.RELTOL} " in search.OPTIONS
    assert float(bench.TRANSIENT_RELTOL) > float(search.RELTOL)
