{%- from "devices.j2" import mos -%}
* {{ name }}: {{ device }} mirror, pattern {{ pattern }} of 2-finger units, W/L = {{ width }}/{{ length }} um a finger
.subckt {{ name }} {{ ports | join(" ") }}
{%- for member in devices %}
{{- mos("M" ~ member.letter, device, member.drain, "in", "s", "b", width, length, member.fingers) }}
{%- endfor %}
{{- mos("MDUM", device, "s", "s", "s", "b", width, length, dummies) }}
.ends
