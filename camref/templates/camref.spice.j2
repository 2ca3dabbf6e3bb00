* camref: the current reference with output A on the generator and output B on iout
{% for text in subcircuits %}
{{ text }}
{% endfor %}
.subckt camref vdd vss gen_vss vref iout
+ {% for bit in range(diodes - 1, -1, -1) %}coarse[{{ bit }}] {% endfor %}
+ {% for bit in range(medium_bits - 1, -1, -1) %}medium[{{ bit }}] {% endfor %}
+ {% for bit in range(bits - 1, -1, -1) %}fine[{{ bit }}] {% endfor %}
{%- for part in parts %}
{{ part.line }}
{%- endfor %}
.ends
