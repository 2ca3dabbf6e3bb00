import os
import re

import pytest

from camref import cells, model_bins, ngspice
from camref.kit import KitError
from camref.netlist import render

T5 = (0.42, 20)


def _kit(tmp_path, changes):
    """A copy of the kit's combined library, by links, with some files rewritten or removed.

    `changes` maps a path under combined/ to a function of the file's text, or to None for a
    missing file.
    """
    source = model_bins.library().parent
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    for name in ["sky130.lib.spice"] + [f"continuous/{path.name}"
                                        for path in (source / "continuous").iterdir()]:
        if name in changes:
            if changes[name] is not None:
                (combined / name).write_text(changes[name]((source / name).read_text()))
        else:
            os.symlink(source / name, combined / name)
    return tmp_path


# sizes
@pytest.mark.parametrize("device", model_bins.DEVICES)
def test_t5_size_is_refused_at_ss(device):
    with pytest.raises(KitError, match=r"W 0.42 um, L 20 um is outside the kit's model bins at ss: Pclm"):
        model_bins.check_size(device, *T5)


def test_length_just_inside_and_just_outside_the_last_bin():
    model_bins.check_size("nfet_01v8", 1, 20.195)
    for length in (20.2, 20.205):
        with pytest.raises(KitError, match=r"at tt; they span L 0.15 to under 20.2 um"):
            model_bins.check_size("nfet_01v8", 1, length)


def test_width_just_inside_and_just_outside_the_pclm_edge_at_ss():
    model_bins.check_size("nfet_01v8", 0.43, 20)
    with pytest.raises(KitError, match="at ss: Pclm = -0.00169"):
        model_bins.check_size("nfet_01v8", 0.425, 20)


def test_first_failing_corner_is_named():
    # this size fails at tt already, the T5 size only at ss
    with pytest.raises(KitError, match="at tt: Pclm"):
        model_bins.check_size("pfet_01v8", 0.42, 20.195)


def test_unknown_device_is_refused():
    with pytest.raises(KitError, match="nokit_nfet"):
        model_bins.check_size("nokit_nfet", 1, 1)


@pytest.mark.parametrize("cell", cells.CELLS, ids=lambda cell: cell.name)
def test_every_catalogue_cell_is_inside_the_bins(cell):
    sizes = model_bins.check_netlist(render(cells.template(cell), **cell.netlist_context()))
    assert sizes or cell.name == "res_array_b1_u34_l13p81" or isinstance(cell, cells.MimCapacitor)


def test_netlist_line_without_a_length_fails():
    with pytest.raises(KitError, match="cannot read the size"):
        model_bins.check_netlist("XM0 d g s b sky130_fd_pr__nfet_01v8 w=1\n")


def test_netlist_checks_every_size():
    text = ("XM0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=8\n"
            "XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=20\n")
    with pytest.raises(KitError, match="pfet_01v8 W 0.42 um, L 20 um .* at ss"):
        model_bins.check_netlist(text)


# model files
def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, {"continuous/models_fet.spice": None})))
    with pytest.raises(KitError, match="cannot read the model file .*models_fet.spice"):
        model_bins.check_size("nfet_01v8", 1, 1)


def test_missing_corner_section_fails(tmp_path, monkeypatch):
    def drop_ss(text):
        return re.sub(r"^\.lib ss$.*?^\.endl ss$", "", text, flags=re.M | re.S)

    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, {"sky130.lib.spice": drop_ss})))
    with pytest.raises(KitError, match="no section ss"):
        model_bins.check_size("nfet_01v8", 1, 1)


def test_garbled_binned_parameter_fails(tmp_path, monkeypatch):
    def garble(text):
        start = text.index(".model nshort_model.41 ")
        return text[:start] + text[start:].replace("pclm = 0.300893230860127", "pclm = 0.3oops", 1)

    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, {"continuous/models_fet.spice": garble})))
    with pytest.raises(KitError, match="nshort_model.41 .* gives pclm as '0.3oops'"):
        model_bins.check_size("nfet_01v8", *T5)


def test_garbled_corner_parameter_fails(tmp_path, monkeypatch):
    def garble(text):
        return text.replace("{0.0+corner_factor*2.25e-08}", "{0.0+corner_factor*}", 1)

    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, {"continuous/parameters_fet_ss.spice": garble})))
    with pytest.raises(KitError, match="gives wint as"):
        model_bins.check_size("nfet_01v8", 1, 1)


def test_truncated_model_file_fails(tmp_path, monkeypatch):
    def truncate(text):
        return text[:text.index(".model nshort_model.20 ")]

    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, {"continuous/models_fet.spice": truncate})))
    with pytest.raises(KitError, match="sky130_fd_pr__nfet_01v8 .* has no .ends"):
        model_bins.check_size("nfet_01v8", 1, 1)


def test_card_without_its_range_fails(tmp_path, monkeypatch):
    def drop_range(text):
        start = text.index(".subckt  sky130_fd_pr__nfet_01v8 ")
        return text[:start] + text[start:].replace("lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6",
                                                   "wmin = 7E-6", 1)

    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, {"continuous/models_fet.spice": drop_range})))
    with pytest.raises(KitError, match="nshort_model.1 .* no readable lmin"):
        model_bins.check_size("nfet_01v8", 1, 1)


SOUND = {"lmin": "1E-6", "lmax": "2E-5", "wmin": "4.2E-7", "wmax": "1E-5", "binunit": "2",
         "lint": "{1E-8-sw_polycd}", "wint": "2E-8", "xj": "1.5E-7", "ndep": "1.7E17", "u0": "0.03",
         "dvt1": "0.53", "dvt1w": "1E6", "dsub": "0.5", "delta": "0.01", "pclm": "0.1", "drout": "0.5",
         "vsat": "8E4", "at": "3E4", "tnom": "30"}


def _synthetic_kit(tmp_path, cards):
    """A kit whose nfet_01v8 has one model card for each dict of changes to SOUND."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    sections = [f".lib {corner}\n.param corner_factor=1\n"
                f".include continuous/parameters_fet_{corner}.spice\n"
                f".include continuous/models_fet.spice\n.endl {corner}\n" for corner in ngspice.CORNERS]
    (combined / "sky130.lib.spice").write_text("\n".join(sections))
    for corner in ngspice.CORNERS:
        (combined / "continuous" / f"parameters_fet_{corner}.spice").write_text(
            ".param sw_polycd = {0.0+corner_factor*1e-09}\n")
    models = [".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1"]
    for index, changes in enumerate(cards):
        values = {**SOUND, **changes}
        models += [f".model nshort_model.{index} nmos", "+ level = 54"]
        models += [f"+ {name} = {value}" for name, value in values.items()]
    (combined / "continuous" / "models_fet.spice").write_text("\n".join(models + [".ends", ""]))
    return tmp_path


@pytest.mark.parametrize("cards", [({}, {"pclm": "-0.1"}), ({"pclm": "-0.1"}, {})],
                         ids=["bad_last", "bad_first"])
def test_overlapping_bins_are_refused_when_either_fails(cards, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_synthetic_kit(tmp_path, cards)))
    bad = next(index for index, card in enumerate(cards) if card)
    with pytest.raises(KitError, match=f"at tt: Pclm = -0.1 in nshort_model.{bad},"):
        model_bins.check_size("nfet_01v8", 1, 2)


def test_synthetic_kit_passes_with_sound_bins(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_synthetic_kit(tmp_path, [{}])))
    model_bins.check_size("nfet_01v8", 1, 2)
    model_bins.check_size("nfet_01v8", 9.995, 19.995)
    with pytest.raises(KitError, match="W 10 um, L 2 um is outside the kit's model bins at tt; "
                                       "they span L 1 to under 20 um and W 0.42 to under 10 um"):
        model_bins.check_size("nfet_01v8", 10, 2)


@pytest.mark.parametrize("name, value, refused", [
    ("pclm", "0", True), ("pclm", "1E-9", False),
    ("dsub", "0", False), ("dsub", "-1E-9", True),
    ("drout", "-1E-9", True), ("delta", "-1E-9", True), ("dvt1", "-1E-9", True),
    ("dvt1w", "-1E-9", True), ("xj", "0", True), ("ndep", "0", True), ("u0", "0", True),
])
def test_each_fatal_rule_just_past_and_just_inside_its_limit(name, value, refused, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_synthetic_kit(tmp_path, [{name: value}])))
    if refused:
        with pytest.raises(KitError, match=f"at tt: {name.capitalize()} = "):
            model_bins.check_size("nfet_01v8", 1, 2)
    else:
        model_bins.check_size("nfet_01v8", 1, 2)


def test_binned_terms_use_the_effective_size_of_the_corner(tmp_path, monkeypatch):
    # pclm + lpclm / Leff crosses zero between L 2.005 and 2.01 um (Leff = L - 2 * 9 nm)
    monkeypatch.setenv("PDK_ROOT", str(_synthetic_kit(tmp_path, [{"pclm": "1", "lpclm": "-1.9902E-6"}])))
    with pytest.raises(KitError, match="L 2.005 um .* at tt: Pclm = "):
        model_bins.check_size("nfet_01v8", 1, 2.005)
    model_bins.check_size("nfet_01v8", 1, 2.01)


def test_saturation_velocity_is_judged_at_the_hot_end(tmp_path, monkeypatch):
    # vsat - at (T / Tnom - 1) at 85 C with Tnom 30 C: 8E4 - 4.5E5 * 0.1814 < 0
    monkeypatch.setenv("PDK_ROOT", str(_synthetic_kit(tmp_path, [{"at": "4.5E5"}])))
    with pytest.raises(KitError, match="Vsat = .* at 85 C"):
        model_bins.check_size("nfet_01v8", 1, 2)


# ngspice
def test_ngspice_aborts_at_ss_on_the_t5_size(tmp_path):
    deck = "\n".join([
        "* T5 size at ss",
        ngspice.header("ss", 27).rstrip(),
        "VD d 0 0.9",
        "VG g 0 0.9",
        "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20",
        ".control",
        "op",
        ngspice.emit("id", "-i(VD)").rstrip(),
        ".endc",
        ".end",
    ]) + "\n"
    with pytest.raises(ngspice.NgspiceError, match="Pclm"):
        ngspice.run(deck, tmp_path)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_unit_transistor_of_the_t5_size_is_refused_when_made(kind):
    from camref.cells import UnitTransistor

    with pytest.raises(KitError, match=r"W 0.42 um, L 20 um is outside the kit's model bins at ss"):
        UnitTransistor(kind, *T5)
    UnitTransistor(kind, 0.42, 4)
