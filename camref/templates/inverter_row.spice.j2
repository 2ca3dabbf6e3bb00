{%- from "devices.j2" import mos -%}
* {{ name }}: {{ count }} inverters of nfet {{ nfet.width }}/{{ nfet.length }} and pfet {{ pfet.width }}/{{ pfet.length }} um
.subckt {{ name }} {{ ports | join(" ") }}
{%- for bit in range(count) %}
{{- mos("I" ~ bit ~ "n", "nfet_01v8", "out" ~ bit, "in" ~ bit, "vss", "vss", nfet.width, nfet.length, nfet.fingers) }}
{{- mos("I" ~ bit ~ "p", "pfet_01v8", "out" ~ bit, "in" ~ bit, "vdd", "vdd", pfet.width, pfet.length, pfet.fingers) }}
{%- endfor %}
.ends
