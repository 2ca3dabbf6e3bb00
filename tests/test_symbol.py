import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from camref import codes, ngspice, symbol
from camref.resistor_temperature import put_back
from camref.search import (OPTIONS, SUPPLY, Bench, Code, SearchError, check_on, netlist_bits,
                           reference_nodeset)

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "xschem" / "camref.sym"
TESTBENCH = ROOT / "xschem" / "camref_tb.sch"
EXTRACTED = ROOT / "build" / "extracted" / "camref.spice"
PORTS = symbol.read_ports()
SCALARS = "vdd vss gen_vss vref iout"
CODE_BUSES = ("coarse[2] coarse[1] coarse[0] medium[4] medium[3] medium[2] medium[1] medium[0] "
              "fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]")
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)\}$")
PROBLEM = re.compile(r"^Error|not found|unable to open|IS MISSING")
TOLERANCE = 0.1e-3


def configuration(ports, name="camref"):
    return f'[[cell]]\nname = "{name}"\nports = "{ports}"\n'


def pins(text):
    """{name: (x, y, direction)} of the pin boxes of a symbol, in file order."""
    found = {}
    for line in text.splitlines():
        if match := PIN.match(line):
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            found[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2, match.group(6))
    return found


def expand(token):
    """The nets of one format token or bus label, MSB first."""
    match = re.match(r"^(\w+)\[(\d+):(\d+)\]$", token)
    if not match:
        return [token]
    name, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
    return [f"{name}[{bit}]" for bit in range(msb, lsb - 1, -1)]


def format_ports(text):
    line = next(line for line in text.splitlines() if line.startswith("format="))
    tokens = line.removeprefix('format="').removesuffix('"').split()
    assert tokens[0] == "@name" and tokens[-1] == "@symname"
    return [net for token in tokens[1:-1] for net in expand(token.removeprefix("@@"))]


def netlist(schematic, out, clean=True):
    """xschem's SPICE netlist of `schematic`, netlisted in batch from the schematic's folder."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH", pytrace=False)
    out.mkdir(parents=True, exist_ok=True)
    log = out / "xschem.log"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(out), "-l", str(log),
                             schematic.name], cwd=schematic.parent, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    path = out / f"{schematic.stem}.spice"
    text = path.read_text() if path.is_file() else ""
    lines = (log.read_text().splitlines() if log.is_file() else []) + text.splitlines()
    problems = [line.strip() for line in lines if PROBLEM.search(line)
                and (clean or "undriven node" not in line)]
    if not text or problems or (clean and result.returncode != 0):
        why = problems[0] if problems else f"exit {result.returncode}" if text else "no netlist"
        pytest.fail(f"xschem on {schematic.name}: {why}", pytrace=False)
    return text.replace("\n+", " ")


def instance(text, name="xdut"):
    """The nets and subcircuit of one instance line."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{len(lines)} instance lines {name}"
    return lines[0][1:-1], lines[0][-1]


# the generator


@pytest.mark.parametrize("content, says", [
    (None, "no signoff configuration"),
    ('[[cell]\nname = "camref"\n', "cannot read"),
    (configuration(f"{SCALARS} {CODE_BUSES}", "generator"), "no single \\[\\[cell\\]\\] camref"),
    (configuration(SCALARS) * 2, "no single \\[\\[cell\\]\\] camref"),
    ('[[cell]]\nname = "camref"\n', "no ports line"),
    (configuration(f"{SCALARS} coarse[0] coarse[1] coarse[2]"), "from bit 0 to bit 1"),
    (configuration(f"{SCALARS} fine[7] fine[5] fine[4]"), "from bit 7 to bit 5"),
    (configuration(f"{SCALARS} coarse[2] coarse[1] vdd_aux coarse[0]"), "vdd_aux"),
    (configuration(f"coarse[2] coarse[1] {SCALARS} coarse[0]"), "bus coarse are not together"),
    (configuration(f"{SCALARS} vdd {CODE_BUSES}"), "port vdd is listed twice"),
    (configuration(f"vdd vss gen_vss vref {CODE_BUSES}"), "lacks iout"),
    (configuration(f"{SCALARS} fine[x] {CODE_BUSES}"), "cannot read port 'fine\\[x\\]'"),
    (configuration(SCALARS), "no code bus"),
    (configuration(f"{SCALARS} vref[1] vref[0] {CODE_BUSES}"), "vref is both a bus and a single port"),
])
def test_generator_refuses_with_one_line(tmp_path, capsys, content, says):
    path = tmp_path / "camref.toml"
    if content is not None:
        path.write_text(content)
    assert symbol.main(["--out", str(tmp_path / "out"), "--config", str(path)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("symbol failed: ")
    assert re.search(says, error)
    assert not (tmp_path / "out").exists()


def test_supplies_and_outputs_on_the_right_and_code_buses_on_the_left():
    found = pins(symbol.text(PORTS))
    right = sorted((name for name, (x, _, _) in found.items() if x > 0), key=lambda n: found[n][1])
    left = sorted((name for name, (x, _, _) in found.items() if x < 0), key=lambda n: found[n][1])
    assert right == ["vdd", "vref", "iout", "gen_vss", "vss"]
    assert left == ["coarse[2:0]", "medium[4:0]", "fine[7:0]"]
    assert {name: found[name][2] for name in right} == {
        "vdd": "inout", "vref": "out", "iout": "out", "gen_vss": "inout", "vss": "inout"}
    assert {found[name][2] for name in left} == {"in"}


def test_bus_pins_are_drawn_as_buses():
    lines = symbol.text(PORTS).splitlines()
    stubs = [line for line in lines if line.startswith("L 4") and "bus=true" in line]
    assert len(stubs) == 3
    assert all(float(line.split()[2]) < 0 for line in stubs)


def test_format_line_is_the_port_list():
    assert format_ports(symbol.text(PORTS)) == PORTS
    assert len(PORTS) == 21


def test_format_line_follows_another_order():
    ports = "fine[7] fine[6] vref iout coarse[1] coarse[0] vdd vss gen_vss".split()
    assert format_ports(symbol.text(ports)) == ports
    assert list(pins(symbol.text(ports))) == ["fine[7:6]", "coarse[1:0]", "vdd", "vref", "iout",
                                              "gen_vss", "vss"]


def test_symbol_is_a_subcircuit_that_says_it_is_generated():
    lines = symbol.text(PORTS).splitlines()
    assert lines[0].startswith("v {xschem version=3.4.7 ")
    assert lines[1].startswith("* Generated by `python -m camref.symbol --out build/xschem`")
    assert "K {type=subcircuit" in lines and 'template="name=x1"' in lines
    assert "@symname" in next(line for line in lines if line.startswith("format="))


# xschem


def test_xschem_netlists_every_pin_in_port_order(tmp_path):
    """Every pin on a net of its own name, so the instance line shows which pin went where."""
    folder = tmp_path / "schematic"
    folder.mkdir()
    shutil.copy(COMMITTED, folder / "camref.sym")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {camref.sym} 0 0 0 0 {name=xdut}"]
    for index, (name, (x, y, _)) in enumerate(pins(COMMITTED.read_text()).items()):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {int(x > 0)} {{name=p{index} lab=n_{name}}}")
    (folder / "pins.sch").write_text("\n".join(lines) + "\n")
    # the nets are undriven, which xschem's check reports; the netlist is still whole
    nets, name = instance(netlist(folder / "pins.sch", tmp_path / "out", clean=False))
    assert nets == [f"n_{port}" for port in PORTS]
    assert name == "camref"


def test_testbench_holds_the_code_for_1_2_v(tmp_path):
    text = netlist(TESTBENCH, tmp_path)
    nets, name = instance(text)
    assert nets == ["0" if port == "vss" else port for port in PORTS]
    assert name == "camref"
    parameters = dict(re.findall(r"(\w+)=(\S+)", next(
        line for line in text.splitlines() if line.startswith(".param"))))
    code = codes.load()[1.2]
    assert Code(*(int(parameters[f"code_{part}"]) for part in ("coarse", "medium", "fine"))) == code
    assert float(parameters["supply"]) == SUPPLY
    sources = {line.split()[0]: line.split()[1] for line in text.splitlines()
               if line.startswith("V")}
    for port in PORTS[5:]:
        bus, bit = re.match(r"^(\w+)\[(\d+)\]$", port).groups()
        assert sources[f"V{bus}{bit}"] == port
    assert sources["VDD"] == "vdd" and sources["VGEN"] == "gen_vss" and sources["VOUT"] == "iout"


@pytest.mark.slow
def test_testbench_reads_the_calibration_bench_vref(tmp_path, capsys):
    start = time.monotonic()
    text = netlist(TESTBENCH, tmp_path / "xschem")
    lines = text.splitlines()
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; `make extract` writes it", pytrace=False)
    extracted = EXTRACTED.read_text()

    # the testbench's own models, options and block are the bench's at tt 27 C
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert [Path(line.split(None, 1)[1]).resolve() for line in includes] == [EXTRACTED.resolve()]
    assert [line for line in lines if line.startswith(".lib")] == [f".lib {ngspice.library()} tt"]
    assert [line for line in lines if line.startswith(".temp")] == [".temp 27"]
    assert [line for line in lines if line.startswith(".option")] == [OPTIONS]
    nodesets = dict(re.findall(r"v\((\S+?)\)=(\S+)", " ".join(
        line for line in lines if line.startswith(".nodeset"))))
    expected = dict(re.findall(r"v\((\S+?)\)=(\S+)", reference_nodeset(extracted, 27)))
    assert {node: float(value) for node, value in nodesets.items()} == {
        node: float(value) for node, value in expected.items()}

    # the project's model header in place of the .lib and .temp lines, and the strips put back
    # at 27 C as every bench does, since ngspice drops res_xhigh_po's tc1 and tc2 (0.45 mV at
    # this code)
    header = ngspice.header("tt", 27)
    tempered = tmp_path / "camref_27c.spice"
    tempered.write_text(put_back(extracted, 27))
    deck = []
    for line in lines:
        if line.startswith(".lib"):
            deck.append(header.rstrip())
        elif line.startswith(".include"):
            deck.append(f".include {tempered}")
        elif not line.startswith(".temp"):
            deck.append(line)
    ngspice.run("\n".join(deck) + "\n", tmp_path / "testbench")
    printed = (tmp_path / "testbench" / "ngspice.out").read_text()
    values = {}
    for name in ("v(vref)", "i(vout)"):
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", printed, re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"the testbench printed {len(found)} values of {name}", pytrace=False)
        values[name] = float(found[0])
    try:
        check_on(values["i(vout)"], "in the testbench")
    except SearchError as error:
        pytest.fail(str(error), pytrace=False)

    bits, diodes, levels = netlist_bits(extracted)
    code = codes.load(bits=bits, diodes=diodes, levels=levels)[1.2]
    with Bench(header, extracted, tmp_path / "bench", bits, diodes, levels,
               temperature=27) as bench:
        reading = bench(code)

    difference = values["v(vref)"] - reading.vref
    with capsys.disabled():
        print(f"\ntestbench vref {values['v(vref)']:.9f} V, calibration bench {reading.vref:.9f} V "
              f"at {code}, difference {difference * 1e3:+.6f} mV, "
              f"{time.monotonic() - start:.1f} s")
    assert abs(difference) <= TOLERANCE
