* {{ generated }}
* the extracted gp_clamp under a fast VDD step that it then holds: the share
* of the step that reaches the gate, and the gate's decay through Rtimer
.lib {{ models }} {{ process }}
.include {{ extracted }}
.option temp={{ temp }}
.option klu
Vdd vdd 0 pwl(0 0 {{ rise }} {{ vdd }} {{ stop }} {{ vdd }})
Xdut vdd 0 gp_clamp
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
tran 0.1n {{ stop }} 0 {{ max_step }}
meas tran gate_peak_v max v(xdut.gate)
meas tran settled_v find v(xdut.gate) at={{ settle }}
let fall_level = settled_v / exp(1)
meas tran fall_s when v(xdut.gate)=$&fall_level fall=1
let coupling = settled_v / {{ vdd }}
let timer_us = (fall_s - {{ settle }}) * 1e6
let last_time_us = time[length(time) - 1] * 1e6
print gate_peak_v
print coupling
print timer_us
print last_time_us
.endc
.end
