{%- from "devices.j2" import mos -%}
* oscillator: relaxation clock, C_P charged and discharged at ib / {{ ratio }} between the taps
* V_R1 (vr1) and V_R2 (vbn) of its reference stack; C_P = {{ "%g" | format(capacitor.width) }} x {{ "%g" | format(capacitor.length) }} um MIM
.subckt oscillator {{ ports | join(" ") }}
{%- for device in devices %}
* {{ device.label }}
{{- mos(device.name ~ "_", device.group.kind ~ "_01v8", device.drain, device.gate, device.source, device.body, device.group.width, device.group.length, device.group.fingers) }}
{%- endfor %}
* timing capacitor, top plate on cp
XCP cp vss sky130_fd_pr__cap_mim_m3_1 w={{ "%g" | format(capacitor.width) }} l={{ "%g" | format(capacitor.length) }}
.ends
