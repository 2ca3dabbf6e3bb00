"""Sizes of nfet_01v8 and pfet_01v8 that the kit's BSIM4 bins can simulate at every corner."""

import ast
import math
import operator
import re
from functools import cache
from pathlib import Path

from .kit import KIT, KitError, to_nm
from .ngspice import CORNERS, TEMPERATURES, library

DEVICES = ("nfet_01v8", "pfet_01v8")
KELVIN = 273.15

# binned parameters whose range BSIM4's model check enforces as fatal: (name, least, strict)
RULES = (
    ("pclm", 0.0, True),
    ("ndep", 0.0, True),
    ("xj", 0.0, True),
    ("u0", 0.0, True),
    ("dvt1", 0.0, False),
    ("dvt1w", 0.0, False),
    ("dsub", 0.0, False),
    ("delta", 0.0, False),
    ("drout", 0.0, False),
)

# geometry terms of the effective length and width (BSIM4 dl and dw)
LENGTH_TERMS = ("lint", "ll", "lln", "lw", "lwn", "lwl")
WIDTH_TERMS = ("wint", "wl", "wln", "ww", "wwn", "wwl")

_CARD = re.compile(r"^\.model\s+(\S+)\s+[np]mos\b", re.I)
_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s{}']+)")
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow}


class ModelFileError(KitError):
    """A model file that is missing or cannot be read as the check needs it."""


def check_size(device, width, length, kit=KIT):
    """Refuse a device size that no bin holds, or whose bin fails a fatal check, at any corner.

    ngspice picks a bin by the drawn W and L, scales the bin's parameters with the effective
    size at the corner, and aborts when one of them leaves its range. The corners shift the
    effective size, so W 0.42 um and L 20 um run at tt and abort at ss ("Fatal: Pclm =
    -0.0043"). We repeat that arithmetic from the model files of all five corners.
    """
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r}; the model check knows {', '.join(DEVICES)}")
    width_nm = to_nm(width, "width")
    length_nm = to_nm(length, "length")
    for corner in CORNERS:
        bins = corner_bins(kit, corner, device)
        chosen = [card for card in bins if card.holds(width_nm, length_nm)]
        if not chosen:
            raise KitError(f"{device} W {width:g} um, L {length:g} um is outside the kit's model "
                           f"bins at {corner}; they span {_span(bins)}")
        # bins that overlap are all judged, whichever one ngspice would take
        for card in chosen:
            failure = card.failure(width_nm, length_nm)
            if failure:
                raise KitError(f"{device} W {width:g} um, L {length:g} um is outside the kit's "
                               f"model bins at {corner}: {failure}, so ngspice aborts there")


def check_netlist(text, kit=KIT):
    """Check every nfet_01v8 and pfet_01v8 instance of a netlist that camref wrote."""
    sizes = set()
    for line in text.splitlines():
        match = re.search(r"\ssky130_fd_pr__([np]fet_01v8)\s", line + " ")
        if not line.startswith("X") or not match:
            continue
        values = dict(re.findall(r"\b([wl])=(\S+)", line))
        try:
            sizes.add((match.group(1), float(values["w"]), float(values["l"])))
        except (KeyError, ValueError):
            raise KitError(f"cannot read the size of netlist line {line!r}") from None
    for device, width, length in sorted(sizes):
        check_size(device, width, length, kit)
    return sorted(sizes)


class Card:
    """One bin of a device's model: its W and L range and its parameters at one corner."""

    def __init__(self, name, values, path):
        self.name = name
        self.values = values
        self.path = path
        try:
            self.edges = {key: round(float(values[key]) * 1e9) for key in ("lmin", "lmax", "wmin", "wmax")}
        except (KeyError, ValueError, TypeError):
            raise ModelFileError(f"model {name} in {path} has no readable lmin, lmax, wmin and wmax") from None

    def holds(self, width_nm, length_nm):
        # ngspice's binning rule: min <= size < max
        return (self.edges["lmin"] <= length_nm < self.edges["lmax"]
                and self.edges["wmin"] <= width_nm < self.edges["wmax"])

    def value(self, name, default=None):
        if name not in self.values:
            if default is not None:
                return default
            raise ModelFileError(f"model {self.name} in {self.path} has no {name}")
        value = self.values[name]
        if not isinstance(value, float):
            raise ModelFileError(f"model {self.name} in {self.path} gives {name} as {value!r}")
        return value

    def failure(self, width_nm, length_nm):
        """The first fatal parameter at this size as text, or None."""
        length = length_nm * 1e-9 + self.value("xl", 0.0)
        width = width_nm * 1e-9 + self.value("xw", 0.0)
        terms = {name: self.value(name, 1.0 if name.endswith("n") else 0.0)
                 for name in LENGTH_TERMS + WIDTH_TERMS}
        dl = (terms["lint"] + terms["ll"] / length ** terms["lln"] + terms["lw"] / width ** terms["lwn"]
              + terms["lwl"] / (length ** terms["lln"] * width ** terms["lwn"]))
        dw = (terms["wint"] + terms["wl"] / length ** terms["wln"] + terms["ww"] / width ** terms["wwn"]
              + terms["wwl"] / (length ** terms["wln"] * width ** terms["wwn"]))
        leff, weff = length - 2 * dl, width - 2 * dw
        if leff <= 0 or weff <= 0:
            return f"the effective size is {leff * 1e6:.4g} by {weff * 1e6:.4g} um"

        # binunit 1 takes the size terms in um, any other value in m
        unit = 1e-6 if self.value("binunit", 0.0) == 1 else 1.0

        def binned(name):
            return (self.value(name) + self.value("l" + name, 0.0) * unit / leff
                    + self.value("w" + name, 0.0) * unit / weff
                    + self.value("p" + name, 0.0) * unit * unit / (leff * weff))

        for name, least, strict in RULES:
            value = binned(name)
            if value < least or (strict and value == least):
                bound = "positive" if strict else "at least zero"
                return f"{name.capitalize()} = {value:.4g} in {self.name}, where it must be {bound}"

        # saturation velocity at every temperature of the benches (BSIM4 tempmod 0)
        nominal = self.value("tnom", 27.0) + KELVIN
        for temperature in TEMPERATURES:
            vsat = binned("vsat") - binned("at") * ((temperature + KELVIN) / nominal - 1)
            if vsat <= 0:
                return f"Vsat = {vsat:.4g} at {temperature} C in {self.name}, where it must be positive"
        return None


def _span(bins):
    def um(nm):
        return f"{nm / 1000:g}"

    lengths = (min(card.edges["lmin"] for card in bins), max(card.edges["lmax"] for card in bins))
    widths = (min(card.edges["wmin"] for card in bins), max(card.edges["wmax"] for card in bins))
    return (f"L {um(lengths[0])} to under {um(lengths[1])} um and "
            f"W {um(widths[0])} to under {um(widths[1])} um")


def corner_bins(kit, corner, device):
    """The bins of `device` in the section `corner` of the kit's combined library."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the kit's sections are {', '.join(CORNERS)}")
    return _bins(library(kit), corner, device)


@cache
def _bins(path, corner, device):
    parameters, includes = _section(path, corner)
    cards = None
    for include in includes:
        if include.name.startswith("parameters_"):
            parameters.update(_parameters(include))
    for include in includes:
        if include.name.startswith("models_"):
            found = _cards(include, device)
            if found is not None:
                cards = found
    if not cards:
        raise ModelFileError(f"no model of sky130_fd_pr__{device} with bins in section {corner} "
                             f"of {path}")
    return tuple(Card(name, {key: _evaluate(text, parameters, name, include_path)
                             for key, text in values.items()}, include_path)
                 for name, values, include_path in cards)


def _section(path, corner):
    text = _read(path)
    match = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", text, re.M | re.S)
    if not match:
        raise ModelFileError(f"no section {corner} in {path}")
    parameters = {}
    includes = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            parameters.update(_assignments(line[len(".param"):], path))
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            if name.startswith("continuous/"):
                includes.append(path.parent / name)
    return parameters, includes


def _parameters(path):
    values = {}
    for line in _logical_lines(_read(path)):
        if line.lower().startswith(".param"):
            values.update(_assignments(line[len(".param"):], path))
    return values


@cache
def _cards(path, device):
    """[(card name, {parameter: text}, path)] of the device's subcircuit, or None without one."""
    text = _read(path)
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.M)
    if not start:
        return None
    end = re.compile(r"^\.ends\b", re.M).search(text, start.end())
    if not end:
        raise ModelFileError(f"the subcircuit sky130_fd_pr__{device} in {path} has no .ends")
    cards = []
    for line in _logical_lines(text[start.end():end.start()]):
        match = _CARD.match(line)
        if match:
            values = {key.lower(): value for key, value in _ASSIGNMENT.findall(line[match.end():])}
            cards.append((match.group(1), values, path))
    return cards


def _logical_lines(text):
    """Lines with their + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                continue
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _assignments(text, path):
    pairs = {}
    # a .param value may run on after its braces, as in {a} + b*AGAUSS(0,1,1)
    for match in re.finditer(r"(\w+)\s*=\s*(.*?)(?=\s+\w+\s*=|$)", text.strip()):
        pairs[match.group(1).lower()] = match.group(2).strip()
    if not pairs and text.strip():
        raise ModelFileError(f"cannot read the parameters {text.strip()!r} in {path}")
    return pairs


def _evaluate(text, parameters, card, path, depth=0):
    """A parameter's value as a float, or its text when it is an expression the check never needs.

    Expressions are evaluated only on demand, through Card.value, so an unreadable one fails
    exactly when the check depends on it.
    """
    try:
        return float(text)
    except ValueError:
        pass
    try:
        return _expression(text, parameters, depth)
    except (ValueError, SyntaxError, KeyError, ZeroDivisionError, TypeError):
        return text


def _expression(text, parameters, depth):
    if depth > 20:
        raise ValueError(f"parameter {text!r} refers to itself")
    source = text.strip().strip("'").replace("{", "(").replace("}", ")").replace("^", "**")
    tree = ast.parse(source.lower(), mode="eval")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise KeyError(node.id)
            entry = parameters[node.id]
            return entry if isinstance(entry, float) else _expression(entry, parameters, depth + 1)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [value(argument) for argument in node.args]
            # the process and mismatch draws sit at their mean, as in the corner sections
            if node.func.id in ("agauss", "gauss") and arguments:
                return arguments[0]
            if node.func.id == "exp" and len(arguments) == 1:
                return math.exp(arguments[0])
            if node.func.id == "sqrt" and len(arguments) == 1:
                return math.sqrt(arguments[0])
        raise ValueError(f"cannot evaluate {text!r}")

    return value(tree)


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelFileError(f"cannot read the model file {path}: {error}") from None
