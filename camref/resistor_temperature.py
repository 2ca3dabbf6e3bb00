"""The temperature coefficients of res_xhigh_po, put back into a netlist before it is simulated.

The kit writes the strip's body as an equation, and ngspice then drops the tc1 and tc2 of its
model card. We lengthen or shorten each strip's body instead, by the factor that the model card
gives, so that I_BIAS and the supply current follow the resistor over temperature.
"""

import re

from .kit import KitError, pdk_root

MODEL = "sky130_fd_pr__res_xhigh_po"
DEVICE = re.compile(rf"^{MODEL}(_\w+)?$")
LENGTH = re.compile(r"^l=(.+)$", re.IGNORECASE)


class TemperatureError(KitError):
    pass


def model_file(kit="sky130A"):
    path = pdk_root() / kit / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise TemperatureError(f"missing resistor models {path}")
    return path


def coefficients(text):
    """(length offset, tc1 expression, tc2, tnom) of the body of res_xhigh_po in a model file."""
    match = re.search(rf"^\.subckt\s+{MODEL}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise TemperatureError(f"the resistor models hold no subcircuit {MODEL}")
    body = match.group(0)
    offset = re.search(r"leff\s*=\s*\{\s*l\s*-\s*([0-9.eE+-]+)\s*\}", body)
    card = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)"
                     r"\s+tnom\s*=\s*(\S+)", body, re.MULTILINE)
    if not offset or not card:
        raise TemperatureError(f"cannot read the body length or tc1, tc2 of {MODEL}")
    try:
        return (float(offset.group(1)), card.group(1).strip("{}").strip(),
                float(card.group(2)), float(card.group(3)))
    except ValueError:
        raise TemperatureError(f"cannot read the tc2 or tnom of {MODEL}: {card.group(0)!r}") from None


def factor(tc1, tc2, temperature, nominal):
    """1 + tc1 (T - Tnom) + tc2 (T - Tnom)^2, as an ngspice expression."""
    delta = f"({temperature:g}-{nominal:g})"
    return f"(1+({tc1})*{delta}+{tc2:g}*{delta}*{delta})"


def put_back(netlist, temperature, kit="sky130A", model_text=None):
    """The netlist with every res_xhigh_po body scaled by its model card's tc1 and tc2.

    Each strip's drawn l becomes offset + (l - offset) * factor, so the body follows the
    card and the heads keep their resistance (about 0.2% of a strip). Refuses a netlist that
    holds no res_xhigh_po at all, or a strip whose length it cannot read.
    """
    if model_text is None:
        model_text = model_file(kit).read_text()
    offset, tc1, tc2, nominal = coefficients(model_text)
    scale = factor(tc1, tc2, temperature, nominal)
    out = []
    found = 0
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "X" and any(DEVICE.match(word) for word in words):
            lengths = [index for index, word in enumerate(words) if LENGTH.match(word)]
            if len(lengths) != 1:
                raise TemperatureError(f"strip without one l=: {line.strip()!r}")
            value = LENGTH.match(words[lengths[0]]).group(1)
            try:
                length = float(value)
            except ValueError:
                raise TemperatureError(f"strip length {value!r} is not a number") from None
            words[lengths[0]] = f"l={{{offset:g}+{length - offset:.6g}*{scale}}}"
            line = " ".join(words)
            found += 1
        out.append(line)
    if not found:
        raise TemperatureError(f"the netlist holds no {MODEL}, so the resistor's temperature "
                               "coefficients cannot be put back")
    return "\n".join(out) + "\n"
