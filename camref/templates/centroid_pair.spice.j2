{%- from "devices.j2" import mos -%}
* {{ name }}: {{ device }} common-centroid pair, rows {{ rows | join(" ") }} in a ring of dummies, W/L = {{ width }}/{{ length }} um a finger
.subckt {{ name }} {{ ports | join(" ") }}
{{- mos("MA", device, "da", "ga", "sa", "b", width, length, a) }}
{{- mos("MB", device, "db", "gb", "sb", "b", width, length, b) }}
{{- mos("MDUM", device, "b", "b", "b", "b", width, length, dummies) }}
.ends
