{%- from "devices.j2" import mos -%}
* {{ name }}: {{ device }} gate array, pattern {{ pattern }} of 2-finger units, {{ sources }} sources, W/L = {{ width }}/{{ length }} um a finger
.subckt {{ name }} {{ ports | join(" ") }}
{%- for member in devices %}
{{- mos("M" ~ member.letter, device, member.drain, "g", member.source, "b", width, length, member.fingers) }}
{%- endfor %}
{{- mos("MDUM", device, dummy, dummy, dummy, "b", width, length, dummies) }}
.ends
