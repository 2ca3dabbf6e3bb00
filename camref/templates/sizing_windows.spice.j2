* sizing check: the generator's sections as drawn, one branch for each coarse level and
* medium level at fine code 0, and one branch for each coarse level at full scale.
* I_BIAS is an ideal source set from the hand model, and the fine string at full scale is one
* resistor of the strips' total with the kit's temperature coefficients applied by hand,
* because ngspice drops them. Bypassed sections are left out.
{%- from "devices.j2" import mos %}
{{ header }}
{%- for branch in branches %}
* branch {{ branch.name }}: coarse {{ branch.coarse }}, medium {{ branch.medium }}, fine {{ branch.fine }}
I{{ branch.name }} 0 v{{ branch.name }} {{ current }}
{%- if branch.fine %}
R{{ branch.name }}f {{ branch.name }}f 0 {{ fine_resistance }}
{%- set bottom = branch.name ~ "f" %}
{%- else %}
{%- set bottom = "0" %}
{%- endif %}
{%- for diode in range(branch.coarse) %}
{%- set low = bottom if diode == 0 else branch.name ~ "c" ~ diode %}
{{ mos(branch.name ~ "c" ~ diode ~ "f", "nfet_01v8", branch.name ~ "c" ~ (diode + 1), branch.name ~ "c" ~ (diode + 1), low, "0", coarse.width, coarse.length, coarse.fingers) }}
{%- endfor %}
{%- set source = bottom if branch.coarse == 0 else branch.name ~ "c" ~ branch.coarse %}
V{{ branch.name }}m {{ source }} {{ branch.name }}m 0
{{ mos(branch.name ~ "cs", "nfet_01v8", "v" ~ branch.name, "v" ~ branch.name, branch.name ~ "m", "0", cs.width, cs.length, cs.fingers) }}
{%- for group in parallel[branch.medium:] %}
{{ mos(branch.name ~ "p" ~ loop.index0 ~ "f", "nfet_01v8", "v" ~ branch.name, "v" ~ branch.name, branch.name ~ "m", "0", group.width, group.length, group.fingers) }}
{%- endfor %}
{%- endfor %}
.end
