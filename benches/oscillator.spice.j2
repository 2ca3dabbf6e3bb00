* oscillator bench
{{ header }}
{{ netlist }}
* supply and the ib sink ramp together; op takes their dc values
VDD vdd 0 dc {{ supply }} pwl(0 0 {{ ramp }} {{ supply }})
VIB ib ibs 0
IIB ibs 0 dc {{ ib }} pwl(0 0 {{ ramp }} {{ ib }})
* the kit's MIM density (F/um2) and width correction (m) at this corner
VCA ca 0 dc {sw_cap_mim_ca}
VDW dw 0 dc {sw_cap_mim_dw}
XDUT {{ pins | join(" ") }} oscillator
.end
