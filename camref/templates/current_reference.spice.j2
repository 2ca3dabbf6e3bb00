* current_reference: weak-inversion beta multiplier, K = {{ ratio }}, R = {{ strips }} strips of
* res_xhigh_po 0.35 / {{ strip_length }}, self-cascoded 1:1 pfet mirror with outputs ibias (A) and iout (B)
{% for text in subcircuits %}
{{ text }}
{% endfor %}
.subckt current_reference vdd vss ibias iout
{%- for part in parts %}
{{ part.line }}
{%- endfor %}
.ends
