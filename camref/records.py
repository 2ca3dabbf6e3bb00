"""Device sizes that the cells and blocks are drawn from, and the loader of camref/sizes.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import GRID, KitError
from .weak_inversion import Device

COMMAND = "python -m camref.sizing --out build/sizing --write"
SIZES = Path(__file__).parent / "sizes.toml"


class SizingError(ValueError):
    """A size or figure outside a bound that the sizing applies."""


def snap(value):
    """Microns to the nearest manufacturing grid step."""
    return round(value * 1000 / GRID) * GRID / 1000


@dataclass(frozen=True)
class Group:
    """Repeated fingers of one device, as Magic extracts them."""

    width: float
    length: float
    fingers: int = 1
    kind: str = "nfet"

    def __post_init__(self):
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise KitError(f"a device needs one finger at least, not {self.fingers!r}")
        Device(self.width, self.length, self.kind)

    @property
    def device(self):
        return Device(self.width, self.length, self.kind)

    @property
    def ratio(self):
        return self.fingers * self.width / self.length

    @property
    def area(self):
        return self.fingers * self.width * self.length


# sizes that the sizing does not choose (um)
# core pair unit and the smallest mirror device that the sizing starts from
CORE = Device(4.0, 8.0)
MIRROR = Device(3.75, 8.0, "pfet")

# cascode of each self-cascoded mirror branch, and the start-up devices
CASCODE = Group(4.0, 0.5, 4, "pfet")
CAPACITOR = Group(4.0, 4.0, 1, "nfet")
KICK = Group(0.42, 1.0, 1, "nfet")
SENSE = Group(1.0, 8.0, 1, "nfet")

# complement inverters; every logic pfet has L of 0.5 um at least, and the nfet is as long to
# keep its leakage down at ff and 85 C
INVERTER_N = Group(0.42, 0.5, 1, "nfet")
INVERTER_P = Group(0.42, 0.5, 1, "pfet")
SHORTEST_LOGIC_PFET = 0.5


# camref/sizes.toml

def _parse_group(table, where):
    try:
        return Group(float(table["width"]), float(table["length"]), int(table["fingers"]),
                     str(table["kind"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{where} in the sizes file is not a device group: {error}") from error


def load(path=SIZES):
    """Sizes written by the sizing's --write, as {section: {name: value or Group}}."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizes file at {path}; run `{COMMAND}`")
    return parse(path.read_text(), path)


def parse(text, path="the sizes text"):
    """Sizes in the form of camref/sizes.toml, as load() gives them."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    groups = {("reference", "core"), ("reference", "mirror"), ("fine", "switch"),
              ("coarse", "diode"), ("medium", "cs")}
    try:
        for section, name in groups:
            data[section][name] = _parse_group(data[section][name], f"{section}.{name}")
        data["medium"]["parallel"] = [_parse_group(table, f"medium.parallel[{index}]")
                                      for index, table in enumerate(data["medium"]["parallel"])]
        # the bias tree's own sizing step writes this table, and an older file has none
        if "bias_tree" in data:
            for name in ("bottom", "top"):
                data["bias_tree"][name] = _parse_group(data["bias_tree"][name], f"bias_tree.{name}")
        # so does the oscillator's, whose groups are every entry but its capacitor
        if "oscillator" in data:
            for name, table in data["oscillator"].items():
                if name != "capacitor":
                    data["oscillator"][name] = _parse_group(table, f"oscillator.{name}")
        for section, name in (("reference", "strips"), ("reference", "strip_length"),
                              ("fine", "bits"), ("coarse", "diodes"), ("medium", "bits")):
            if not isinstance(data[section][name], (int, float)) or data[section][name] <= 0:
                raise SizingError(f"{section}.{name} in {path} must be a positive number")
    except KeyError as error:
        raise SizingError(f"{path} has no {error.args[0]}") from error
    if len(data["medium"]["parallel"]) != data["medium"]["bits"]:
        raise SizingError(f"{path} lists {len(data['medium']['parallel'])} parallel devices "
                          f"for {data['medium']['bits']} medium bits")
    return data
