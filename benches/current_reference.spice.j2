* current_reference characterisation at {{ corner }} and {{ temperature }} C
{{ header }}
{{ reference }}
* supply ramps from 0 V in the transient and sits at its full value for every operating point
VDD vdd 0 dc {{ supply }} pwl(0 0 {{ ramp }} {{ supply }})
VA ibias 0 {{ hold }}
VB iout 0 {{ hold }}
Xreference vdd 0 ibias iout current_reference
{{ nodeset }}
.end
