* powerup: gp_clamp with VDD ramped from 0 to the supply in 1 ms
* {{ generated }}
{%- if probe %}
.lib {{ probe.models }} {{ probe.process }}
{%- for include in probe.includes %}
.include {{ include }}
{%- endfor %}
.option temp={{ probe.temp }}
.param vdd={{ probe.vdd }}
{%- endif %}
.option method=gear
* KLU solves the large extracted network several times faster
.option klu
Xdut vdd 0 gp_clamp
Vdd vdd 0 pwl(0 0 1m {vdd} 1.2m {vdd})
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
tran 10u 1.2m
let supply_a = -i(vdd)
meas tran supply_max max supply_a from=0 to=1.2m
meas tran gate_max max v(xdut.gate) from=0 to=1.2m
let clamp_peak_a = supply_max
let clamp_peak_ua = supply_max * 1e6
let gate_peak_v = gate_max
let last_time_ms = time[length(time) - 1] * 1e3
print clamp_peak_ua
print clamp_peak_a
print gate_peak_v
print last_time_ms
.endc
.end
