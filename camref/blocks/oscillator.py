"""Relaxation oscillator of the recalibration clock, sized from camref/sizes.toml [oscillator]."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import records
from ..kit import KitError, check_kit, to_nm
from ..netlist import render, subckt_ports
from ..records import Group, SizingError

PORTS = ["vdd", "vss", "ib", "clk"]

# device groups of the [oscillator] table, with the kind that each must be
GROUPS = {
    "bias": "pfet",       # ib diode, V_BP
    "source": "pfet",     # one unit of the ib mirror: reference copy, charge source
    "diode": "nfet",      # bottom diode (V_BN = V_R2) and the discharge sink
    "upper": "nfet",      # upper diode, whose top is V_R1
    "tail": "nfet",
    "pair": "nfet",
    "load": "pfet",
    "starve_p": "pfet",
    "starve_n": "nfet",
    "switch_p": "pfet",
    "switch_n": "nfet",
}


@dataclass(frozen=True)
class Device:
    """One transistor group of the cell, fingers repeated as separate instances."""

    name: str
    group: Group
    drain: str
    gate: str
    source: str
    body: str
    label: str


@dataclass(frozen=True)
class Capacitor:
    """The MIM capacitor C_P, one rectangle of width x length um."""

    width: float
    length: float

    def __post_init__(self):
        for name in ("width", "length"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value < 2:
                raise KitError(f"C_P {name} must be 2 um at least, not {value!r}")
            to_nm(value, f"C_P {name}")

    def capacitance(self, density=2e-15, shrink=0.15e-6):
        """Farads at an area density (F/um2) and a width correction (m) as the kit models it."""
        return density * (self.width + shrink * 1e6) * (self.length + shrink * 1e6)


def _group(table, name):
    if name not in table:
        raise SizingError(f"the [oscillator] table has no {name}")
    group = table[name]
    if not isinstance(group, Group):
        group = records._parse_group(group, f"oscillator.{name}")
    if group.kind != GROUPS[name]:
        raise KitError(f"oscillator {name} must be a {GROUPS[name]} group, not {group.kind}")
    return group


@dataclass(frozen=True)
class Oscillator:
    groups: dict
    capacitor: Capacitor
    kit: str = "sky130A"
    name: str = field(default="oscillator", init=False)

    def __post_init__(self):
        check_kit(self.kit)
        for name in GROUPS:
            _group(self.groups, name)
        if not isinstance(self.capacitor, Capacitor):
            raise KitError(f"C_P must be a Capacitor, not {self.capacitor!r}")

    @classmethod
    def from_sizes(cls, sizes=None, kit="sky130A"):
        sizes = records.load() if sizes is None else sizes
        if "oscillator" not in sizes:
            raise SizingError("the sizes have no [oscillator] table; run `make oscillator-sizing`")
        table = sizes["oscillator"]
        groups = {name: _group(table, name) for name in GROUPS}
        try:
            capacitor = Capacitor(float(table["capacitor"]["width"]),
                                  float(table["capacitor"]["length"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"oscillator.capacitor is not a width and a length: {error}") from None
        return cls(groups, capacitor, kit=kit)

    @property
    def ports(self):
        return list(PORTS)

    @property
    def ratio(self):
        """ib over the current of one mirror unit."""
        return self.groups["bias"].fingers // self.groups["source"].fingers

    @property
    def devices(self):
        g = self.groups
        return [
            # bias and reference stack
            Device("MBP", g["bias"], "ib", "ib", "vdd", "vdd", "ib diode, V_BP"),
            Device("MPR", g["source"], "vr1", "ib", "vdd", "vdd", "reference stack feed"),
            Device("MR1", g["upper"], "vr1", "vr1", "vbn", "vss", "upper diode, V_R1 on top"),
            Device("MBN", g["diode"], "vbn", "vbn", "vss", "vss", "bottom diode, V_BN = V_R2"),

            # charge and discharge paths, switched by clk
            Device("MPC", g["source"], "pc", "ib", "vdd", "vdd", "charge source"),
            Device("MSC", g["switch_p"], "cp", "clk", "pc", "vdd", "charge switch, on while clk is low"),
            Device("MND", g["diode"], "nd", "vbn", "vss", "vss", "discharge sink"),
            Device("MSD", g["switch_n"], "cp", "clk", "nd", "vss", "discharge switch, on while clk is high"),

            # reference selection: V_R1 while charging, V_R2 while discharging
            Device("MT1N", g["switch_n"], "ref", "clkb", "vr1", "vss", "V_R1 gate"),
            Device("MT1P", g["switch_p"], "ref", "clk", "vr1", "vdd", "V_R1 gate"),
            Device("MT2N", g["switch_n"], "ref", "clk", "vbn", "vss", "V_R2 gate"),
            Device("MT2P", g["switch_p"], "ref", "clkb", "vbn", "vdd", "V_R2 gate"),

            # comparator, out1 high once cp passes ref
            Device("MCT", g["tail"], "tail", "vbn", "vss", "vss", "comparator tail"),
            Device("MC1", g["pair"], "d1", "cp", "tail", "vss", "comparator input on cp"),
            Device("MC2", g["pair"], "out1", "ref", "tail", "vss", "comparator input on ref"),
            Device("MC3", g["load"], "d1", "d1", "vdd", "vdd", "comparator load diode"),
            Device("MC4", g["load"], "out1", "d1", "vdd", "vdd", "comparator load"),

            # Two current-starved inverters: out1 to clkb, clkb to clk. The first one's pull-up
            # limit is twice its pull-down limit, which lifts its threshold well above the
            # comparator's low level. That level is the tail node, about 0.45 V while C_P nears
            # V_R1, and with the limits the other way round clkb drifted there. The second stage's pull-down is
            # not limited, because V_BN rises last at power-up and a limited pull-down let clk
            # glitch high at the end of the ramp.
            Device("MS1A", g["starve_p"], "s1p", "ib", "vdd", "vdd", "first stage pull-up limit"),
            Device("MS1P", g["switch_p"], "clkb", "out1", "s1p", "vdd", "first stage"),
            Device("MS1N", g["switch_n"], "clkb", "out1", "s1n", "vss", "first stage"),
            Device("MS1B", g["starve_n"], "s1n", "vbn", "vss", "vss", "first stage pull-down limit"),
            Device("MS2A", g["starve_p"], "s2p", "ib", "vdd", "vdd", "second stage pull-up limit"),
            Device("MS2P", g["switch_p"], "clk", "clkb", "s2p", "vdd", "second stage"),
            Device("MS2N", g["switch_n"], "clk", "clkb", "vss", "vss", "second stage"),
        ]

    def netlist(self):
        text = render("oscillator.spice.j2", ports=PORTS, devices=self.devices,
                      capacitor=self.capacitor, ratio=self.ratio)
        if subckt_ports(text, self.name) != PORTS:
            raise KitError(f"{self.name} template ports differ from {PORTS}")
        return text

    @property
    def parts(self):
        from . import oscillator_layout

        return oscillator_layout.parts(self)

    def layout(self):
        from . import oscillator_layout

        return oscillator_layout.layout(self)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m camref.blocks.oscillator",
                                     description="write the oscillator's netlist")
    parser.add_argument("--out", type=Path, default=Path("build/netlist"))
    arguments = parser.parse_args(argv)
    try:
        text = Oscillator.from_sizes().netlist()
    except (SizingError, KitError) as error:
        print(f"oscillator netlist failed: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "oscillator.spice").write_text(text)
    print(f"wrote {arguments.out / 'oscillator.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
