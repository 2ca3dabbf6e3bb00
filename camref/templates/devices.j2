{#- one kit device per finger, so that every finger is an instance of its own -#}
{%- macro mos(prefix, device, d, g, s, b, width, length, fingers) -%}
{%- for finger in range(fingers) %}
X{{ prefix }}{{ finger }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device }} w={{ width }} l={{ length }}
{%- endfor %}
{%- endmacro -%}
