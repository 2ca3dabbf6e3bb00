{%- from "devices.j2" import mos -%}
{%- macro size(group) -%}
{{ "%g" | format(group.width) }}/{{ "%g" | format(group.length) }} x {{ group.fingers }}
{%- endmacro -%}
* {{ name }}: start-up branch of the current reference, nfet_01v8 fingers of W/L in um:
* capacitor MSC {{ size(capacitor) }}, kick MS1 {{ size(kick) }}, sense MS2 {{ size(sense) }}
.subckt {{ name }} {{ ports | join(" ") }}
{{- mos("MSC_", "nfet_01v8", "st", "vdd", "st", "vss", capacitor.width, capacitor.length, capacitor.fingers) }}
{{- mos("MS1_", "nfet_01v8", "kick", "st", "vss", "vss", kick.width, kick.length, kick.fingers) }}
{{- mos("MS2_", "nfet_01v8", "st", "sense", "vss", "vss", sense.width, sense.length, sense.fingers) }}
.ends
