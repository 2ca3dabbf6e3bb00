"""Two devices A and B in a common-centroid array, ringed by tied-off dummies."""

from dataclasses import dataclass
from fractions import Fraction

from ..geometry import Layout, Rect
from ..kit import KitError, to_nm
from .finger_row import (BUS_PITCH, DIFF_SPACE, TRUNK_SPACE, VIA_PAD, bus, center, contacts_last,
                         draw_island, guard, island_width, poly_contact, strap_to_ring, tap_strip,
                         via, wire)
from .transistor import CUT, POLY_CUT_TO_DIFF, UnitTransistor, _tag

# fingers a letter of the pattern
UNIT_FINGERS = 1

# bus slots of the channel above each row: the row's gates and drains, then the next row's sources
UP = ("ga", "da", "gb", "db")
DOWN = ("b", "sa", "sb")

# heights from the top of a row's diffusion (nm)
GATE_CUT = POLY_CUT_TO_DIFF
GATE_MCON = GATE_CUT + CUT + 100
FIRST_BUS = GATE_MCON + CUT + 210

# trunks from the array outwards, A's nets on the left and B's on the right
LEFT = ("ga", "da", "sa", "b")
RIGHT = ("gb", "db", "sb")


@dataclass(frozen=True)
class CentroidPair:
    """A and B each made of single-finger units of width/length (um), placed as `rows` reads.

    The array of `rows` (top row first) gets a ring of dummy units tied to the body, and
    every unit sits on its own diffusion so that all of them see the same surroundings.
    """

    kind: str
    width: float
    length: float
    rows: tuple
    kit: str = "sky130A"

    def __post_init__(self):
        UnitTransistor(self.kind, self.width, self.length, 1, self.kit)
        object.__setattr__(self, "rows", check_rows(self.rows))

    @property
    def device(self):
        return UnitTransistor(self.kind, self.width, self.length, 1, self.kit).device

    @property
    def fingers(self):
        """Fingers of device A, one a letter, as a size's fingers count them."""
        return UNIT_FINGERS * "".join(self.rows).count("A")

    @property
    def name(self):
        placement = "_".join(row.lower() for row in self.rows)
        return f"pair_{self.kind}_w{_tag(self.width)}_l{_tag(self.length)}_{placement}"

    @property
    def ports(self):
        ports = ["da", "ga", "sa", "db", "gb", "sb", "b"]
        return ports + ["vss"] if self.kind == "pfet" else ports

    @property
    def grid(self):
        """The array with its dummy ring (D), bottom row first."""
        across = len(self.rows[0]) + 2
        return ["D" * across] + [f"D{row}D" for row in reversed(self.rows)] + ["D" * across]

    def netlist_context(self):
        cells = "".join(self.grid)
        return {"name": self.name, "ports": self.ports, "device": self.device,
                "width": self.width, "length": self.length, "rows": self.rows,
                "a": cells.count("A"), "b": cells.count("B"), "dummies": cells.count("D")}

    def layout(self):
        layout = Layout(self.name)
        width = to_nm(self.width, "width")
        length = to_nm(self.length, "length")
        pitch_x = island_width(length, 1) + DIFF_SPACE
        pitch_y = width + FIRST_BUS + (len(UP) + len(DOWN)) * BUS_PITCH

        def up_bus(row, net):
            return row * pitch_y + width + FIRST_BUS + UP.index(net) * BUS_PITCH + VIA_PAD // 2

        def down_bus(row, net):
            return up_bus(row - 1, UP[0]) + (len(UP) + DOWN.index(net)) * BUS_PITCH

        # units, each wired down to its source bus and up to its gate and drain buses
        landings = {}
        for row, letters in enumerate(self.grid):
            for column, letter in enumerate(letters):
                island = draw_island(layout, self.kind, width, length, 1, column * pitch_x, row * pitch_y)
                source, drain = island.columns
                x_source, x_drain = center(source)[0], center(drain)[0]
                cut = poly_contact(layout, island.gates[0], x_source, island.diff.y1 + GATE_CUT)
                if letter == "D":
                    layout.paint("li", Rect(source.x0, island.diff.y1, drain.x1, cut.y1))
                    ends = [("b", x_source, down_bus(row, "b"))]
                else:
                    net = letter.lower()
                    mcon = Rect(cut.x0, island.diff.y1 + GATE_MCON, cut.x1, island.diff.y1 + GATE_MCON + CUT)
                    layout.paint("li", Rect(cut.x0, cut.y0, cut.x1, mcon.y1))
                    layout.paint("mcon", mcon)
                    ends = [("s" + net, x_source, down_bus(row, "s" + net)),
                            ("g" + net, x_source, up_bus(row, "g" + net)),
                            ("d" + net, x_drain, up_bus(row, "d" + net))]
                    wire(layout, mcon, ends[1][2])
                    wire(layout, drain, ends[2][2])
                wire(layout, source, ends[0][2])
                for net, x, y in ends:
                    via(layout, x, y)
                    landings.setdefault(net, {}).setdefault(y, []).append(x)

        # a body tap under every body bus, so that no diffusion is far from one
        for y, xs in landings["b"].items():
            tap_strip(layout, self.kind, y, min(xs), max(xs))

        # trunks beside the array join each net's buses
        array_x1 = len(self.grid[0]) * pitch_x - DIFF_SPACE
        trunks = {}
        for side, nets in ((-1, LEFT), (1, RIGHT)):
            for index, net in enumerate(nets):
                if net not in landings:
                    continue
                offset = TRUNK_SPACE + index * (VIA_PAD + TRUNK_SPACE)
                x = -offset - VIA_PAD // 2 if side < 0 else array_x1 + offset + VIA_PAD // 2
                ys = sorted(landings[net])
                trunks[net] = layout.paint("metal1", Rect(x - VIA_PAD // 2, ys[0] - VIA_PAD // 2,
                                                          x + VIA_PAD // 2, ys[-1] + VIA_PAD // 2))
                for y in ys:
                    xs = landings[net][y] + [x]
                    via(layout, x, y)
                    bus(layout, min(xs) - VIA_PAD // 2, max(xs) + VIA_PAD // 2, y - VIA_PAD // 2)

        # body trunk strapped to the ring on metal1
        ring, body, substrate = guard(layout, self.kind, self.kit)
        strap_to_ring(layout, ring, trunks["b"])

        for net in self.ports[:6]:
            layout.label(net, "metal1", trunks[net])
        layout.label("b", "metal1", body)
        if substrate is not None:
            layout.label("vss", "metal1", substrate)
        contacts_last(layout)
        return layout


def check_rows(rows):
    """Refuse an array that is empty, ragged, names other devices or is off-centre."""
    if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
        raise KitError(f"pair rows must be a list of strings such as ['AB', 'BA'], not {rows!r}")
    if any(not isinstance(row, str) or not row for row in rows):
        raise KitError(f"pair rows {rows!r} hold an empty row or one that is not a string")
    rows = tuple(rows)
    if len({len(row) for row in rows}) != 1:
        raise KitError(f"pair rows {list(rows)} are ragged; every row needs the same length")
    stray = sorted(set("".join(rows)) - {"A", "B"})
    if stray:
        raise KitError(f"pair rows {list(rows)} name {''.join(stray)!r}; a pair has devices A and B only")
    if len(rows) < 2 or len(rows[0]) < 2:
        raise KitError(f"pair rows {list(rows)} are smaller than 2 x 2")
    places = {letter: [(x, y) for y, row in enumerate(rows) for x, cell in enumerate(row) if cell == letter]
              for letter in "AB"}
    for letter, cells in places.items():
        if not cells:
            raise KitError(f"pair rows {list(rows)} hold no device {letter}")
    centroids = {letter: tuple(Fraction(sum(cell[axis] for cell in cells), len(cells)) for axis in (0, 1))
                 for letter, cells in places.items()}
    if centroids["A"] != centroids["B"]:
        raise KitError(f"pair rows {list(rows)}: A is centred at {_point(centroids['A'])} and B at "
                       f"{_point(centroids['B'])} (column, row); they need one centre, "
                       f"as in the rows AB and BA")
    return rows


def _point(centroid):
    return "(" + ", ".join(f"{float(value):g}" for value in centroid) + ")"
