* glitch: gp_clamp with VDD at the supply, then 0.3 V more for 1 ns with 100 ps edges
* {{ generated }}
{%- if probe %}
.lib {{ probe.models }} {{ probe.process }}
{%- for include in probe.includes %}
.include {{ include }}
{%- endfor %}
.option temp={{ probe.temp }}
.param vdd={{ probe.vdd }}
{%- endif %}
* The peak is read on the last 0.4 ns of the flat top. Before that the
* supply current is mostly displacement current into Ctimer, its wiring and
* the gate net, which settles within about 0.5 ns in the extracted cell. Gear
* integration, because the trapezoidal rule rings in that current.
.option method=gear
* KLU solves the large extracted network several times faster
.option klu
Xdut vdd 0 gp_clamp
Vdd vdd 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd+0.3} 1.6n {vdd+0.3} 1.7n {vdd} 3n {vdd})
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
tran 10p 3n 0 20p
let supply_a = -i(vdd)
meas tran top_max max supply_a from=1.2n to=1.6n
meas tran tail_at find supply_a at=0.8n
meas tran gate_max max v(xdut.gate) from=1.2n to=1.6n
meas tran charge_integ integ supply_a from=0.4n to=3n
meas tran base_avg avg supply_a from=0.1n to=0.4n
let clamp_peak_a = top_max
let clamp_peak_ma = top_max * 1e3
let edge_tail_a = tail_at
let gate_v = gate_max
let glitch_charge_c = charge_integ
let baseline_a = base_avg
let last_time_ns = time[length(time) - 1] * 1e9
print clamp_peak_ma
print clamp_peak_a
print gate_v
print glitch_charge_c
print baseline_a
print edge_tail_a
print last_time_ns
.endc
.end
