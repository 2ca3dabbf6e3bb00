* current_reference mismatch: {{ samples }} copies in the kit's tt_mm section, seed {{ seed }}
{{ header }}
{{ reference }}
VDD vdd 0 1.8
{%- for sample in range(samples) %}
VA{{ sample }} ibias{{ sample }} 0 {{ hold }}
VB{{ sample }} iout{{ sample }} 0 {{ hold }}
Xreference{{ sample }} vdd 0 ibias{{ sample }} iout{{ sample }} current_reference
{{ nodesets[sample] }}
{%- endfor %}
.end
