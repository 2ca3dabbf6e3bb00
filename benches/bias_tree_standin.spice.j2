{%- from "devices.j2" import mos -%}
* bias_tree stand-in, drawn flat from the sizes without the arrays' dummies; the nets are those
* of the cell's own netlist
.subckt bias_tree {{ ports | join(" ") }}
* input branch
{{- mos("MBA", "nfet_01v8", "mid_in", "iin", "vss", "vss", bottom.width, bottom.length, bottom.fingers) }}
{{- mos("MTA", "nfet_01v8", "iin", "iin", "mid_in", "vss", top.width, top.length, top.fingers) }}
{%- for k in range(outputs) %}
* output {{ k }}
{{- mos("MB" ~ k ~ "_", "nfet_01v8", "mid" ~ k, "iin", "vss", "vss", bottom.width, bottom.length, bottom.fingers) }}
{{- mos("MT" ~ k ~ "_", "nfet_01v8", "out[" ~ k ~ "]", "iin", "mid" ~ k, "vss", top.width, top.length, top.fingers) }}
{%- endfor %}
.ends
