{%- from "devices.j2" import mos -%}
* {{ name }}: {{ segments | length }} segment(s) of {{ device }} strips, l = {{ length }} um each,
* {{ segments | map(attribute="strips") | join(", ") }} strip(s) from the bottom, with a dummy at each end
{%- if switch %}, each segment bypassed by {{ switch.device }} W/L = {{ switch.width }}/{{ switch.length }} um{% endif %}
.subckt {{ name }} {{ ports | join(" ") }}
XD0 vss vss vss sky130_fd_pr__{{ device }} l={{ length }}
{%- for segment in segments %}
{%- set bit = loop.index0 %}
{%- for strip in range(segment.strips) %}
{%- set low = segment.low if strip == 0 else "s" ~ bit ~ "_" ~ strip %}
{%- set high = segment.high if strip == segment.strips - 1 else "s" ~ bit ~ "_" ~ (strip + 1) %}
XR{{ bit }}_{{ strip }} {{ low }} {{ high }} vss sky130_fd_pr__{{ device }} l={{ length }}
{%- endfor %}
{%- if switch %}
{{- mos("S" ~ bit ~ "_", switch.device, segment.high, segment.gate, segment.low, "vss", switch.width, switch.length, switch.fingers) }}
{%- endif %}
{%- endfor %}
XD1 vss vss vss sky130_fd_pr__{{ device }} l={{ length }}
.ends
