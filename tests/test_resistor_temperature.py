import pytest

from camref import ngspice
from camref.resistor_temperature import TemperatureError, coefficients, model_file, put_back

STRIP = "VR r 0 1.0\nXR r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.81\n"

# the model card's body coefficients at the nominal sheet resistance of 2000 ohm per square
TC1 = -1.47e-3 - 5e-7 * 2000.0
TC2 = 2.7e-6


def strip_resistance(folder, temperature, tempered):
    netlist = put_back(STRIP, temperature) if tempered else STRIP
    deck = ("* one strip\n" + ngspice.header("tt", temperature) + netlist + ".control\nop\n"
            + ngspice.emit("r", "1/abs(i(VR))") + ".endc\n.end\n")
    return ngspice.run(deck, folder)["r"][0]


@pytest.mark.parametrize("temperature", [-20, 85])
def test_strip_follows_the_model_card(tmp_path, temperature):
    plain = strip_resistance(tmp_path / "plain", temperature, False)
    tempered = strip_resistance(tmp_path / "tempered", temperature, True)
    delta = temperature - 25
    assert tempered / plain == pytest.approx(1 + TC1 * delta + TC2 * delta ** 2, rel=0.01)


def test_kit_coefficients_are_read_from_the_model_card():
    offset, tc1, tc2, nominal = coefficients(model_file().read_text())
    assert offset == pytest.approx(0.0592)
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in tc1
    assert (tc2, nominal) == (2.7e-6, 25.0)


def test_every_strip_is_scaled_and_nothing_else():
    netlist = ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4\n"
               "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=13.81\n"
               "X2 a\n+ c vss sky130_fd_pr__res_xhigh_po w=0.35 l=2\n")
    lines = put_back(netlist, 85).splitlines()
    assert lines[0].endswith("l=4")
    assert lines[1].startswith("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+13.7508*(1+")
    assert "(85-25)" in lines[1]
    assert lines[2].startswith("X2 a c vss sky130_fd_pr__res_xhigh_po w=0.35 l={0.0592+1.9408*")


def test_netlist_without_a_strip_fails():
    with pytest.raises(TemperatureError, match="no sky130_fd_pr__res_xhigh_po"):
        put_back("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4\n", 85)


@pytest.mark.parametrize("line", ["XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35",
                                  "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=13.81u",
                                  "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=1 l=2"])
def test_strip_without_a_readable_length_fails(line):
    with pytest.raises(TemperatureError):
        put_back(line + "\n", 85)


@pytest.mark.parametrize("text", ["", ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\n.ends\n",
                                  ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\n+ leff = {l-0.0592}\n"
                                  ".model resbody r tc1 = {-1e-3} tc2 = x tnom = 25\n.ends\n"])
def test_garbled_model_file_fails(text):
    with pytest.raises(TemperatureError):
        put_back(STRIP, 85, model_text=text)
