{%- from "devices.j2" import mos -%}
* {{ name }}: nfet_01v8 diodes in {{ arrangement }}, switched by transmission gates of
* nfet {{ switch.n_width }}/{{ switch.n_length }} and pfet {{ switch.p_width }}/{{ switch.p_length }} um
.subckt {{ name }} {{ ports | join(" ") }}
{%- if arrangement == "series" %}
{%- for diode in diodes %}
{%- set bit = "bit" ~ loop.index0 %}
{%- set low = "bottom" if loop.first else "n" ~ loop.index0 %}
{%- set high = "top" if loop.last else "n" ~ loop.index %}
* D{{ loop.index }}, shorted while {{ bit }} is clear
{{- mos("D" ~ loop.index ~ "f", "nfet_01v8", high, high, low, "vss", diode.width, diode.length, diode.fingers) }}
{{- mos("S" ~ loop.index ~ "n", "nfet_01v8", high, bit ~ "_n", low, "vss", switch.n_width, switch.n_length, 1) }}
{{- mos("S" ~ loop.index ~ "p", "pfet_01v8", high, bit, low, "vdd", switch.p_width, switch.p_length, 1) }}
{%- endfor %}
{%- else %}
* M_CS, always connected
{{- mos("CSf", "nfet_01v8", "top", "top", "bottom", "vss", cornerstone.width, cornerstone.length, cornerstone.fingers) }}
{%- for diode in diodes %}
{%- set bit = "bit" ~ loop.index0 %}
{%- set gate = "g" ~ loop.index %}
* P{{ loop.index }}, gate on its drain while {{ bit }} is clear and on its source while it is set
{{- mos("P" ~ loop.index ~ "f", "nfet_01v8", "top", gate, "bottom", "vss", diode.width, diode.length, diode.fingers) }}
{{- mos("C" ~ loop.index ~ "n", "nfet_01v8", "top", bit ~ "_n", gate, "vss", switch.n_width, switch.n_length, 1) }}
{{- mos("C" ~ loop.index ~ "p", "pfet_01v8", "top", bit, gate, "vdd", switch.p_width, switch.p_length, 1) }}
{{- mos("T" ~ loop.index ~ "n", "nfet_01v8", gate, bit, "bottom", "vss", switch.n_width, switch.n_length, 1) }}
{{- mos("T" ~ loop.index ~ "p", "pfet_01v8", gate, bit ~ "_n", "bottom", "vdd", switch.p_width, switch.p_length, 1) }}
{%- endfor %}
{%- endif %}
.ends
