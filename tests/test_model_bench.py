import shutil
import subprocess
import time
from pathlib import Path

import pytest

from camref import model_bench, ngspice
from camref.blocks.generator import Block
from camref.search import Code, Reading, SearchError

BLOCK = Block.from_sizes()
PORTS = ("vdd vss gen_vss vref iout coarse_2 coarse_1 coarse_0 medium_4 medium_3 medium_2 "
         "medium_1 medium_0 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0").split()

# a code the model and the fake block read as 0.4 + 0.1 per coarse level + 0.01 per medium level
# + 1 mV per fine LSB, so that a wrong bit order or bus order shows as an error
PICKED = {0.5: Code(0, 4, 60), 0.51: Code(1, 0, 10), 1.2: Code(2, 3, 0b10100101)}


def expected(code):
    return 0.4 + 0.1 * code.coarse + 0.01 * code.medium + 0.001 * code.fine


def stub_text(offset=0.0, ibias=20e-9, bits=8):
    """A Verilog-A camref on the block's ports with `bits` fine bits: vref from the code through
    1 MOhm, I_BIAS into gen_vss and the same current out of iout."""
    ports = PORTS[:13 + bits]
    levels = [f"(V(coarse_{bit}, vss) > V(vdd, vss) / 2 ? 0.1 : 0)" for bit in range(3)]
    levels += [f"(V(medium_{bit}, vss) > V(vdd, vss) / 2 ? 0.01 : 0)" for bit in range(5)]
    levels += [f"(V(fine_{bit}, vss) > V(vdd, vss) / 2 ? {0.001 * 2 ** bit:g} : 0)"
               for bit in range(8 - bits, 8)]
    return "\n".join([
        '`include "disciplines.vams"',
        f"module camref({', '.join(ports)});",
        f"    inout {', '.join(PORTS[:5])};",
        f"    input {', '.join(ports[5:])};",
        f"    electrical {', '.join(ports)};",
        "    real level;",
        "    analog begin",
        f"        level = 0.4 + {offset!r} + " + "\n            + ".join(levels) + ";",
        "        I(vref, vss) <+ (V(vref, vss) - level) / 1e6;",
        f"        I(vdd, gen_vss) <+ {ibias!r};",
        f"        I(vdd, iout) <+ {ibias!r};",
        "    end",
        "endmodule", ""])


def compile_stub(folder, **options):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "camref.va"
    source.write_text(stub_text(**options))
    result = subprocess.run(["openvaf", str(source), "-o", str(folder / "camref.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "camref.osdi"


class FakeBench:
    """The block as a Python formula, `seconds` an operating point; fails at `broken`."""

    seconds = 0.0
    broken = None
    offset = 0.0

    class Session:
        def command(self, text):
            return {}

    def __init__(self, *arguments, **options):
        self.session = self.Session()
        self.retries = []

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    def __call__(self, code):
        time.sleep(self.seconds)
        if code == self.broken:
            raise SearchError(f"no physical operating point at {code}: I_BIAS 0 nA lies outside "
                              "10 to 40 nA")
        return Reading(expected(code) + self.offset, 20e-9, 40e-9)


@pytest.fixture
def inputs(tmp_path):
    netlist = tmp_path / "camref.spice"
    netlist.write_text(BLOCK.netlist())
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    picked = tmp_path / "codes.toml"
    picked.write_text("".join(f"[[code]]\ntarget = {target}\ncoarse = {code.coarse}\n"
                              f"medium = {code.medium}\nfine = {code.fine}\n\n"
                              for target, code in PICKED.items()))
    return {"netlist": netlist, "header": header, "codes": picked, "folder": tmp_path / "run"}


@pytest.fixture
def fake_block(monkeypatch):
    monkeypatch.setattr(model_bench, "Bench", FakeBench)
    monkeypatch.setattr(model_bench, "TARGETS", tuple(PICKED))
    monkeypatch.delenv(model_bench.USERINIT, raising=False)
    return FakeBench


def run(inputs, capsys, osdi=None, **changes):
    paths = {**inputs, **changes}
    arguments = ["--netlist", str(paths["netlist"]), "--header", str(paths["header"]),
                 "--codes", str(paths["codes"]), "--folder", str(paths["folder"])]
    if osdi is not None:
        arguments += ["--osdi", str(osdi)]
    status = model_bench.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out, name):
    return [float(line.split(" = ")[1]) for line in out.splitlines()
            if line.startswith(f"{name} = ")]


# the error's size and sign

@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_a_model_off_by_one_and_a_half_millivolts_reads_one_and_a_half(offset, inputs, tmp_path,
                                                                       capsys, fake_block):
    osdi = compile_stub(tmp_path / "stub", offset=offset)
    status, out, err = run(inputs, capsys, osdi)
    assert (status, err) == (0, "")
    assert figures(out, "error_mv") == [1.5] * len(PICKED)
    assert out.count(f"model - block {offset * 1e3:+.4f} mV") == len(PICKED)
    block = expected(PICKED[1.2])
    assert (f"target 1.20 V: coarse 2 medium 3 fine 165, block {block:.6f} V, "
            f"model {block + offset:.6f} V") in out


def test_a_block_above_the_model_gives_the_same_error(inputs, tmp_path, capsys, fake_block,
                                                      monkeypatch):
    monkeypatch.setattr(FakeBench, "offset", 0.8e-3)
    status, out, _ = run(inputs, capsys, compile_stub(tmp_path / "stub"))
    assert status == 0
    assert figures(out, "error_mv") == [0.8] * len(PICKED)
    assert "model - block -0.8000 mV" in out


@pytest.mark.parametrize("errors, largest", [({0.5: 0.2e-3, 0.51: 0.9e-3, 1.2: 0.4e-3}, 0.51),
                                             ({0.5: 0.9e-3, 0.51: 0.2e-3, 1.2: 0.4e-3}, 0.5),
                                             ({0.5: 0.4e-3, 0.51: 0.2e-3, 1.2: 0.9e-3}, 1.2)])
def test_largest_error_in_any_order(errors, largest):
    assert model_bench.worst(errors) == (largest, 0.9e-3)


def test_largest_error_on_a_tie_is_the_lower_target():
    assert model_bench.worst({0.7: 1e-3, 0.6: 1e-3}) == (0.6, 1e-3)


# the speed

def test_a_model_faster_than_the_block_gives_a_speedup_above_one(inputs, tmp_path, capsys,
                                                                 fake_block, monkeypatch):
    monkeypatch.setattr(FakeBench, "seconds", 0.2)
    status, out, _ = run(inputs, capsys, compile_stub(tmp_path / "stub"))
    assert status == 0
    [speed] = figures(out, "speedup")
    assert speed > 1


def test_a_block_faster_than_the_model_gives_a_speedup_below_one(inputs, tmp_path, capsys,
                                                                 fake_block):
    status, out, _ = run(inputs, capsys, compile_stub(tmp_path / "stub"))
    assert status == 0
    [speed] = figures(out, "speedup")
    assert speed < 1


@pytest.mark.parametrize("model, block, speed", [(1.0, 4.0, 4.0), (4.0, 1.0, 0.25)])
def test_speedup_is_the_ratio_of_operating_points_a_second(model, block, speed):
    assert model_bench.speedup(71, model, block) == pytest.approx(speed)


def test_speedup_without_time_fails():
    with pytest.raises(model_bench.ModelBenchError, match="no speed"):
        model_bench.speedup(71, 0.0, 1.0)


# failures: one line on stderr and no figure

def failed(status, out, err):
    return status == 1 and out == "" and err.count("\n") == 1 and err.startswith("model failed: ")


def test_a_failed_block_point_fails_the_bench(inputs, tmp_path, capsys, fake_block, monkeypatch):
    monkeypatch.setattr(FakeBench, "broken", PICKED[0.51])
    status, out, err = run(inputs, capsys, compile_stub(tmp_path / "stub"))
    assert failed(status, out, err), err
    assert "block: no physical operating point at coarse 1 medium 0 fine 10" in err


def test_a_failed_model_point_fails_the_bench(inputs, tmp_path, capsys, fake_block):
    # the stub draws no I_BIAS, so every point of the model is unphysical, also by gmin stepping
    status, out, err = run(inputs, capsys, compile_stub(tmp_path / "stub", ibias=0.0))
    assert failed(status, out, err), err
    assert "model: no physical operating point at coarse 0 medium 4 fine 60" in err


def test_a_model_short_of_a_port_fails_the_bench(inputs, tmp_path, capsys, fake_block):
    status, out, err = run(inputs, capsys, compile_stub(tmp_path / "stub", bits=7))
    assert failed(status, out, err), err
    assert "model: ngspice failed" in err


def test_missing_osdi_fails(inputs, tmp_path, capsys, fake_block):
    status, out, err = run(inputs, capsys, tmp_path / "none.osdi")
    assert failed(status, out, err), err
    assert f"no compiled model at {tmp_path / 'none.osdi'}" in err


@pytest.mark.parametrize("content, says", [
    (None, "no codes file"),
    ("[[code]\ntarget = 0.5\n", "cannot read"),
    ("[[code]]\ntarget = 0.5\ncoarse = 0\nmedium = 4\nfine = 60\n", "no code for 0.51 V, 1.2 V"),
])
def test_missing_or_garbled_codes_fail(content, says, inputs, tmp_path, capsys, fake_block):
    path = tmp_path / "other.toml"
    if content is not None:
        path.write_text(content)
    status, out, err = run(inputs, capsys, compile_stub(tmp_path / "stub"), codes=path)
    assert failed(status, out, err), err
    assert says in err


def test_missing_netlist_or_header_fails(inputs, tmp_path, capsys, fake_block):
    osdi = compile_stub(tmp_path / "stub")
    status, out, err = run(inputs, capsys, osdi, netlist=tmp_path / "none.spice")
    assert failed(status, out, err) and "no netlist" in err, err
    status, out, err = run(inputs, capsys, osdi, header=tmp_path / "none.spice")
    assert failed(status, out, err) and "no header" in err, err


# the compiled model that signoff names

def test_osdi_from_signoffs_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set numdgt=10\nosdi '/some/where/camref.osdi'\n")
    assert model_bench.osdi_from_signoff({model_bench.USERINIT: str(tmp_path)}) == \
        ["/some/where/camref.osdi"]
    assert model_bench.osdi_from_signoff({}) is None


def test_signoffs_spiceinit_without_osdi_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    with pytest.raises(model_bench.ModelBenchError, match="loads no compiled model"):
        model_bench.osdi_from_signoff({model_bench.USERINIT: str(tmp_path)})
    with pytest.raises(model_bench.ModelBenchError, match="holds no .spiceinit"):
        model_bench.osdi_from_signoff({model_bench.USERINIT: str(tmp_path / "none")})


def test_the_osdi_that_signoff_names_is_loaded(inputs, tmp_path, capsys, fake_block, monkeypatch):
    osdi = compile_stub(tmp_path / "stub", offset=0.3e-3)
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    monkeypatch.setenv(model_bench.USERINIT, str(tmp_path))
    status, out, _ = run(inputs, capsys)
    assert status == 0
    assert figures(out, "error_mv") == [0.3] * len(PICKED)


# the real block

@pytest.mark.slow
def test_schematic_block_against_a_stub(inputs, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(model_bench, "TARGETS", tuple(PICKED))
    monkeypatch.delenv(model_bench.USERINIT, raising=False)
    inputs["header"].write_text(ngspice.header("tt", 27))
    status, out, err = run(inputs, capsys, compile_stub(tmp_path / "stub"))
    assert (status, err) == (0, ""), err
    lines = [line for line in out.splitlines() if line.startswith("target ")]
    assert len(lines) == len(PICKED)
    errors = figures(out, "error_mv")
    for (target, code), line, error in zip(PICKED.items(), lines, errors):
        words = line.split()
        block, model = float(words[words.index("block") + 1]), float(words[words.index("model") + 1])
        assert model == pytest.approx(expected(code), abs=1e-6)
        assert 0.3 < block < 1.8
        # both vrefs are printed to the microvolt
        assert error == pytest.approx(abs(model - block) * 1e3, abs=1.1e-3)
    [speed] = figures(out, "speedup")
    assert speed > 1
