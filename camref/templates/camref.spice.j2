* camref: the current reference with output A on the generator and output B on iout
{{ reference }}
{{ generator }}
.subckt camref vdd vss gen_vss vref iout
+ {% for bit in range(diodes - 1, -1, -1) %}coarse[{{ bit }}] {% endfor %}
+ {% for bit in range(medium_bits - 1, -1, -1) %}medium[{{ bit }}] {% endfor %}
+ {% for bit in range(bits - 1, -1, -1) %}fine[{{ bit }}] {% endfor %}
Xreference vdd vss vref iout current_reference
Xgenerator vdd vss gen_vss vref
+ {% for bit in range(diodes - 1, -1, -1) %}coarse[{{ bit }}] {% endfor %}
+ {% for bit in range(medium_bits - 1, -1, -1) %}medium[{{ bit }}] {% endfor %}
+ {% for bit in range(bits - 1, -1, -1) %}fine[{{ bit }}] {% endfor %}
+ generator
.ends
