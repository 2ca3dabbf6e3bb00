{%- from "devices.j2" import mos -%}
* {{ name }}: {{ device }}, {{ fingers }} finger(s) of W/L = {{ width }}/{{ length }} um in a {{ tap }} ring
.subckt {{ name }} {{ ports | join(" ") }}
{{- mos("M", device, "d", "g", "s", "b", width, length, fingers) }}
.ends
