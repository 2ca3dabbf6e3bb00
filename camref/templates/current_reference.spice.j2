{%- from "devices.j2" import mos -%}
* current_reference: weak-inversion beta multiplier, K = {{ ratio }}, R = {{ strips }} strips of
* res_xhigh_po 0.35 / {{ strip_length }}, self-cascoded 1:1 pfet mirror with outputs ibias (A) and iout (B)
.subckt current_reference vdd vss ibias iout

* core pair: M1 diode, M2 of K units over the resistor
{{- mos("M1_", "nfet_01v8", "ng", "ng", "vss", "vss", core.width, core.length, core.fingers) }}
{%- for unit in range(ratio) %}
{{- mos("M2_" ~ unit ~ "_", "nfet_01v8", "pg", "ng", "rs", "vss", core.width, core.length, core.fingers) }}
{%- endfor %}

* source resistor, rs down to vss
{%- for strip in range(strips) %}
{%- set top = "rs" if strip == 0 else "r" ~ strip %}
{%- set bottom = "vss" if strip == strips - 1 else "r" ~ (strip + 1) %}
XR{{ strip }} {{ top }} {{ bottom }} vss sky130_fd_pr__res_xhigh_po_0p35 l={{ strip_length }}
{%- endfor %}

* self-cascoded mirror: input on pg, core copy into ng, outputs A and B
{%- for name, drain in [("M3", "pg"), ("M4", "ng"), ("MA", "ibias"), ("MB", "iout")] %}
{{- mos(name ~ "_top_", "pfet_01v8", name ~ "_x", "pg", "vdd", "vdd", mirror.width, mirror.length, mirror.fingers) }}
{{- mos(name ~ "_cascode_", "pfet_01v8", drain, "pg", name ~ "_x", "vdd", cascode.width, cascode.length, cascode.fingers) }}
{%- endfor %}

* start-up: the supply ramp couples st high through the capacitor, MS1 pulls pg down until
* the core conducts and MS2 discharges st
{{- mos("MSC_", "nfet_01v8", "st", startup.vdd, "st", startup.vss, capacitor.width, capacitor.length, capacitor.fingers) }}
{{- mos("MS1_", "nfet_01v8", startup.kick, "st", startup.vss, startup.vss, kick.width, kick.length, kick.fingers) }}
{{- mos("MS2_", "nfet_01v8", "st", startup.sense, startup.vss, startup.vss, sense.width, sense.length, sense.fingers) }}
.ends
