"""The xschem symbol of camref, drawn from the block's port list in signoff/camref.toml.

    python -m camref.symbol --out build/xschem
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "camref.toml"
CELL = "camref"
COMMAND = "python -m camref.symbol --out build/xschem"
XSCHEM_VERSION = "3.4.7"

# right side, top to bottom
RIGHT = {"vdd": "inout", "vref": "out", "iout": "out", "gen_vss": "inout", "vss": "inout"}
# every bus is a code input on the left
BUS_DIRECTION = "in"

BIT = re.compile(r"^([a-z][a-z0-9_]*)\[(\d+)\]$")
SCALAR = re.compile(r"^[a-z][a-z0-9_]*$")

# drawing units, on xschem's grid of 20
PITCH = 40
STUB = 20
HALF_WIDTH = 100
PIN_BOX = 2.5
LABEL_SIZE = 0.2
LABEL_INSET = 5
LABEL_RISE = 4


class SymbolError(ValueError):
    pass


def read_ports(path=CONFIG, cell=CELL):
    """The port list of the [[cell]] `cell` in a signoff configuration."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"no signoff configuration at {path}")
    try:
        cells = tomllib.loads(path.read_text()).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        raise SymbolError(f"cannot read {path}: {error}") from None
    found = [entry for entry in cells if isinstance(entry, dict) and entry.get("name") == cell]
    if len(found) != 1:
        raise SymbolError(f"{path} has no single [[cell]] {cell}")
    ports = found[0].get("ports")
    if not isinstance(ports, str) or not ports.split():
        raise SymbolError(f"the [[cell]] {cell} in {path} has no ports line")
    return ports.split()


def group(ports):
    """(buses, scalars) of a port list: buses as (name, msb, lsb) in the list's order, and the
    scalars in the right side's order.

    Every bus must have its bits next to each other in the list, MSB first and one apart, so
    that the instance line that xschem expands from the pins is the list itself.
    """
    buses, scalars, seen = [], [], set()
    open_bus = None
    for port in ports:
        if port in seen:
            raise SymbolError(f"port {port} is listed twice")
        seen.add(port)
        match = BIT.match(port)
        if match and match.group(1) == open_bus:
            name, msb, lsb = buses[-1]
            bit = int(match.group(2))
            if bit != lsb - 1:
                raise SymbolError(f"bus {name} goes from bit {lsb} to bit {bit}, but its bits must "
                                  "be contiguous and descending")
            buses[-1] = (name, msb, bit)
        elif match:
            open_bus = match.group(1)
            if any(bus[0] == open_bus for bus in buses):
                raise SymbolError(f"the bits of bus {open_bus} are not together in the port list")
            buses.append((open_bus, int(match.group(2)), int(match.group(2))))
        elif SCALAR.match(port):
            open_bus = None
            if port not in RIGHT:
                raise SymbolError(f"port {port} is neither a supply nor an output of camref "
                                  f"({', '.join(RIGHT)}) nor a bit of a code bus")
            scalars.append(port)
        else:
            raise SymbolError(f"cannot read port {port!r}")
    names = {bus[0] for bus in buses}
    if clash := names & set(scalars):
        raise SymbolError(f"{', '.join(sorted(clash))} is both a bus and a single port")
    if missing := [name for name in RIGHT if name not in scalars]:
        raise SymbolError(f"the port list lacks {', '.join(missing)}")
    if not buses:
        raise SymbolError("the port list has no code bus")
    return buses, [name for name in RIGHT if name in scalars]


def bus_name(bus):
    name, msb, lsb = bus
    return f"{name}[{msb}:{lsb}]"


def format_line(ports):
    """xschem's format attribute: every port in the list's order, a bus as one @@ token."""
    tokens, buses = [], {}
    for name, msb, lsb in group(ports)[0]:
        buses[name] = bus_name((name, msb, lsb))
    for port in ports:
        if match := BIT.match(port):
            token = f"@@{buses[match.group(1)]}"
            if tokens and tokens[-1] == token:
                continue
        else:
            token = f"@@{port}"
        tokens.append(token)
    return f"@name {' '.join(tokens)} @symname"


def _rows(count):
    return [PITCH * index - PITCH * (count - 1) // 2 for index in range(count)]


def _pin(name, direction, side, y, bus):
    end = side * (HALF_WIDTH + STUB)
    edge = side * HALF_WIDTH
    mirror = 1 if side > 0 else 0
    stub = " {bus=true}" if bus else " {}"
    return [f"B 5 {end - PIN_BOX:g} {y - PIN_BOX:g} {end + PIN_BOX:g} {y + PIN_BOX:g} "
            f"{{name={name} dir={direction}}}",
            f"L 4 {min(end, edge)} {y} {max(end, edge)} {y}{stub}",
            f"T {{{name}}} {edge - side * LABEL_INSET} {y - LABEL_RISE} 0 {mirror} "
            f"{LABEL_SIZE:g} {LABEL_SIZE:g} {{}}"]


def text(ports):
    """The whole .sym file for a port list."""
    buses, scalars = group(ports)
    half_height = PITCH * max(len(buses), len(scalars)) // 2
    lines = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
             f"* Generated by `{COMMAND}` (make views) from the ports of [[cell]] {CELL} in "
             "signoff/camref.toml; do not edit.",
             "}", "G {}",
             # spice_primitive keeps xschem from looking for camref.sch and writing an empty
             # .subckt camref over the netlist that the testbench includes
             "K {type=subcircuit",
             f'format="{format_line(ports)}"',
             "template=\"name=x1\"",
             "spice_primitive=true",
             "}", "V {}", "S {}", "E {}"]
    lines += [f"L 4 {-HALF_WIDTH} {-half_height} {HALF_WIDTH} {-half_height} {{}}",
              f"L 4 {-HALF_WIDTH} {half_height} {HALF_WIDTH} {half_height} {{}}",
              f"L 4 {-HALF_WIDTH} {-half_height} {-HALF_WIDTH} {half_height} {{}}",
              f"L 4 {HALF_WIDTH} {-half_height} {HALF_WIDTH} {half_height} {{}}"]
    for bus, y in zip(buses, _rows(len(buses))):
        lines += _pin(bus_name(bus), BUS_DIRECTION, -1, y, True)
    for name, y in zip(scalars, _rows(len(scalars))):
        lines += _pin(name, RIGHT[name], 1, y, False)
    lines += [f"T {{@symname}} 0 {-half_height + 5} 0 0 0.3 0.3 {{hcenter=true}}",
              f"T {{@name}} 0 {-half_height - 25} 0 0 0.2 0.2 {{hcenter=true}}"]
    return "\n".join(lines) + "\n"


def write(out, config=CONFIG):
    """Write OUT/camref.sym from the configuration's port list; returns its path."""
    content = text(read_ports(config))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{CELL}.sym"
    path.write_text(content)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration")
    arguments = parser.parse_args(argv)
    try:
        path = write(arguments.out, arguments.config)
    except SymbolError as error:
        print(f"symbol failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
