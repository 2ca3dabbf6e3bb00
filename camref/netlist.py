"""SPICE netlists rendered from the package's Jinja2 templates."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template, **context):
    return _environment.get_template(template).render(**context).rstrip("\n") + "\n"


def subckt_ports(text, name):
    """Ports of subcircuit `name` in a SPICE text, continuation lines joined."""
    joined = text.replace("\n+", " ")
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {name} in the netlist")


def subckt_nets(text, name):
    """Every net named inside subcircuit `name`, its ports included."""
    nets = set()
    inside = False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == name
            if inside:
                nets.update(word for word in words[2:] if "=" not in word)
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].lower() in "xmrc":
            # an instance line: the nets stand between its name and its model or cell
            body = [word for word in words[1:] if "=" not in word]
            nets.update(body[:-1] if words[0][0].lower() in "xm" else body[:2])
    return nets
