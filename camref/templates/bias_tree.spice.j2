{%- macro size(group) %}{{ group.fingers }} x {{ "%g" | format(group.width) }}/{{ "%g" | format(group.length) }} um{% endmacro -%}
* bias_tree: {{ outputs }} cascoded 1:1 sinks of iin, each a bottom nfet of {{ size(bottom) }} under a top
* nfet of {{ size(top) }}, both rows on the gate iin; vdd is a pin only
{% for text in subcircuits %}
{{ text }}
{% endfor %}
.subckt bias_tree vdd vss iin{% for index in range(outputs - 1, -1, -1) %} out[{{ index }}]{% endfor %}
{%- for part in parts %}
{{ part.line }}
{%- endfor %}
.ends
