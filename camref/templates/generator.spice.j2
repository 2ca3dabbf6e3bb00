* generator: the {{ bits }}-bit fine string on gen_vss, {{ diodes }} coarse diodes above it and the
* {{ medium_bits + 1 }}-level medium bank on top with its drains at vref; a set bit inserts its element
{% for text in subcircuits %}
{{ text }}
{% endfor %}
.subckt generator vdd vss gen_vss vref
+ {% for bit in range(diodes - 1, -1, -1) %}coarse[{{ bit }}] {% endfor %}
+ {% for bit in range(medium_bits - 1, -1, -1) %}medium[{{ bit }}] {% endfor %}
+ {% for bit in range(bits - 1, -1, -1) %}fine[{{ bit }}] {% endfor %}
{%- for part in parts %}
{{ part.line }}
{%- endfor %}
.ends
