import pytest

from camref import ngspice
from camref.kit import KitError


def strip_resistance(header, folder):
    deck = "\n".join(["* one strip", header.rstrip(), "VR r 0 1.0",
                      "XR r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10", ".control", "op",
                      ngspice.emit("r", "1/abs(i(VR))").rstrip(), ".endc", ".end"]) + "\n"
    return ngspice.run(deck, folder)["r"][0]


def test_resistor_corner_against_the_kit_section(tmp_path):
    # our tt section with the low and high resistor against the kit's ll and hh sections
    library = ngspice.library()
    ours = {}
    for resistor, kit_section in (("low", "ll"), ("high", "hh")):
        ours[resistor] = strip_resistance(ngspice.header("tt", 27, resistor=resistor),
                                          tmp_path / resistor)
        kits = strip_resistance(f".lib {library} {kit_section}\n.temp 27\n", tmp_path / kit_section)
        assert ours[resistor] == pytest.approx(kits, rel=1e-6)
    nominal = strip_resistance(ngspice.header("tt", 27), tmp_path / "nominal")
    high = strip_resistance(ngspice.header("ss", 27, resistor="high"), tmp_path / "high_ss")
    assert ours["low"] < 0.95 * nominal < nominal < high / 1.05


def test_mismatch_switch_follows_the_flag():
    assert ".param MC_MM_SWITCH=1" in ngspice.header("fs", -20, mismatch=True, resistor="low")
    assert ".param MC_MM_SWITCH=0" in ngspice.header("fs", -20, resistor="low")


def test_unknown_resistor_corner_or_kit_fails():
    with pytest.raises(KitError, match="resistor corner"):
        ngspice.header("tt", 27, resistor="typical")
    with pytest.raises(KitError):
        ngspice.header("tt", 27, kit="nokit", resistor="low")
    with pytest.raises(KitError, match="unknown corner"):
        ngspice.header("hh", 27, resistor="high")
