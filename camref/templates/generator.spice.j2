{%- from "devices.j2" import mos -%}
* generator: the {{ bits }}-bit fine string on gen_vss, {{ diodes }} coarse diodes above it and the
* {{ medium_bits + 1 }}-level medium bank on top with its drains at vref; a set bit inserts its element
{{ fine.text }}
{{ coarse.text }}
{{ medium.text }}
.subckt generator vdd vss gen_vss vref
+ {% for bit in range(diodes - 1, -1, -1) %}coarse[{{ bit }}] {% endfor %}
+ {% for bit in range(medium_bits - 1, -1, -1) %}medium[{{ bit }}] {% endfor %}
+ {% for bit in range(bits - 1, -1, -1) %}fine[{{ bit }}] {% endfor %}

* complements of every code bit
{%- for name, count in [("coarse", diodes), ("medium", medium_bits), ("fine", bits)] %}
{%- for bit in range(count) %}
{{- mos("MI" ~ name ~ bit ~ "p", "pfet_01v8", name ~ "_b[" ~ bit ~ "]", name ~ "[" ~ bit ~ "]", "vdd", "vdd", inverter_p.width, inverter_p.length, inverter_p.fingers) }}
{{- mos("MI" ~ name ~ bit ~ "n", "nfet_01v8", name ~ "_b[" ~ bit ~ "]", name ~ "[" ~ bit ~ "]", "vss", "vss", inverter_n.width, inverter_n.length, inverter_n.fingers) }}
{%- endfor %}
{%- endfor %}

* sections, bottom up; a clear fine bit's complement closes its bypass switch
Xfine fine_top gen_vss {% for bit in range(bits) %}fine_b[{{ bit }}] {% endfor %}vss {{ fine.name }}
Xcoarse coarse_top fine_top {% for bit in range(diodes) %}coarse[{{ bit }}] {% endfor %}
+ {% for bit in range(diodes) %}coarse_b[{{ bit }}] {% endfor %}vdd vss {{ coarse.name }}
Xmedium vref coarse_top {% for bit in range(medium_bits) %}medium[{{ bit }}] {% endfor %}
+ {% for bit in range(medium_bits) %}medium_b[{{ bit }}] {% endfor %}vdd vss {{ medium.name }}
.ends
