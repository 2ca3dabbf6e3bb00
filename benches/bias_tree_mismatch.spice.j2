* bias_tree mismatch: {{ copies }} copies of the tree, each its own sample, at {{ iin }} A and
* every output at {{ hold }} V
{{ header }}
{{ netlist }}
VDD vdd 0 {{ supply }}
VHOLD hold 0 {{ hold }}
{%- for copy in range(copies) %}
IIN{{ copy }} 0 iin{{ copy }} {{ iin }}
{%- for k in range(outputs) %}
VA{{ copy }}_{{ k }} hold o{{ copy }}_{{ k }} 0
{%- endfor %}
XDUT{{ copy }} {{ pins[copy] | join(" ") }} bias_tree
{%- endfor %}
.end
