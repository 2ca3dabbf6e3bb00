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
