"""The current reference's benches, which its characterisation and the sizing both simulate."""

from pathlib import Path

import jinja2

from . import ngspice
from .kit import KitError
from .resistor_temperature import put_back

BENCHES = Path(__file__).resolve().parents[1] / "benches"

HOLD = 0.6              # V on both outputs, as in every bench
RAMP = 10e-6            # s, supply ramp
SAMPLES = 40
SEED = 5


class BenchError(RuntimeError):
    """A bench that printed too little, or something that cannot be read."""


def read_block_netlist(path, cell, ports):
    """A netlist's text, refused without a subcircuit `cell` whose ports are `ports`."""
    from .netlist import subckt_ports

    if not path or not Path(path).is_file():
        raise BenchError(f"no netlist at {path!r}")
    text = Path(path).read_text()
    try:
        found = subckt_ports(text, cell)
    except ValueError:
        raise BenchError(f"the netlist {path} has no .subckt {cell}") from None
    if sorted(found) != sorted(ports):
        raise BenchError(f"the netlist {path} gives {cell} the ports {' '.join(found)}, "
                         f"not {' '.join(ports)}")
    return text


def _environment():
    if not BENCHES.is_dir():
        raise BenchError(f"no bench folder at {BENCHES}")
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def checked_nodeset(reference, netlist, path, temperature):
    """The on-state .nodeset, refused where it names a node that the netlist lacks."""
    try:
        return reference.checked_nodeset(netlist, path, temperature)
    except KitError as error:
        raise BenchError(str(error)) from None


def deck(reference, corner, temperature, kit="sky130A", resistor="nominal", supply=1.8,
         tempered=False, netlist=None):
    """The reference bench; `tempered` puts the strips' tc1 and tc2 back at `temperature`.

    `netlist` replaces the schematic, for an extracted one.
    """
    netlist = reference.netlist() if netlist is None else netlist
    text = _environment().get_template("current_reference.spice.j2").render(
        corner=corner, temperature=temperature,
        header=ngspice.header(corner, temperature, kit, resistor=resistor),
        reference=netlist, ramp=f"{RAMP:g}", hold=HOLD, supply=f"{supply:g}",
        nodeset=checked_nodeset(reference, netlist, "xreference", temperature))
    return put_back(text, temperature, kit) if tempered else text


def mismatch_deck(reference, samples=SAMPLES, seed=SEED, kit="sky130A", netlist=None):
    netlist = reference.netlist() if netlist is None else netlist
    return _environment().get_template("current_reference_mismatch.spice.j2").render(
        samples=samples, seed=seed, header=ngspice.header("tt", 27, kit, mismatch=True, seed=seed),
        reference=netlist, hold=HOLD,
        nodesets=[checked_nodeset(reference, netlist, f"xreference{sample}", 27)
                  for sample in range(samples)])
