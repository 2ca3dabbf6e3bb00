"""Placed primitives of a block: one list gives both its netlist and its layout."""

from dataclasses import dataclass
from functools import lru_cache

from .. import cells
from ..kit import KitError
from ..netlist import render


@dataclass(frozen=True)
class Part:
    """Instance `name` of a catalogue cell, with the block's net on each of the cell's ports."""

    name: str
    cell: object
    nets: dict

    def __post_init__(self):
        missing = [port for port in self.cell.ports if port not in self.nets]
        extra = [port for port in self.nets if port not in self.cell.ports]
        if missing or extra:
            raise KitError(f"part {self.name} ({self.cell.name}): ports "
                           f"{', '.join(missing) or 'none'} unconnected, "
                           f"{', '.join(extra) or 'none'} not on the cell")

    @property
    def line(self):
        return f"X{self.name} {' '.join(self.nets[port] for port in self.cell.ports)} {self.cell.name}"


@lru_cache(maxsize=8)
def layout_of(cell):
    """The layout of a cell, drawn once in a process.

    A block places its parts' layouts and never changes them, and the build draws the blocks
    bottom up, so the generator's layout (about half of a build's time) serves its own cell
    and the block that places it.
    """
    return cell.layout()


def subcircuits(parts):
    """Each placed cell's own subcircuit, once, in the order of first use."""
    seen = {}
    for part in parts:
        if part.cell.name in seen:
            continue
        if hasattr(part.cell, "netlist"):
            seen[part.cell.name] = part.cell.netlist().rstrip()
        else:
            seen[part.cell.name] = render(cells.template(part.cell),
                                          **part.cell.netlist_context()).rstrip()
    return list(seen.values())


def nets_of(parts):
    """Each block net with the (part, port) pins on it, in the order the parts name them."""
    found = {}
    for part in parts:
        for port in part.cell.ports:
            found.setdefault(part.nets[port], []).append((part.name, port))
    return found


def land_pins(router, parts, placed, skip=()):
    """A via stack on every pin of the placed parts, each on its block net, but for the nets in
    `skip`, which the block joins otherwise."""
    for net, pins in nets_of(parts).items():
        if net in skip:
            continue
        for name, port in pins:
            router.pin(net, placed[name], port)
