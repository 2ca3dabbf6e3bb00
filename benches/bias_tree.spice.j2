* bias_tree {{ bench }} bench
{{ header }}
{{ netlist }}
* iin sunk into the tree; the transient ramps it from zero
IIN 0 iin dc {{ iin }}{% if ramp %} pwl(0 0 {{ ramp }} {{ iin }}){% endif %}
VDD vdd 0 {{ supply }}
* every output held at one voltage, each through its own ammeter
VHOLD hold 0 {{ hold }}
{%- for k in range(outputs) %}
VA{{ k }} hold out{{ k }} 0
{%- endfor %}
XDUT {{ pins | join(" ") }} bias_tree
.end
