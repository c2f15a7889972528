* leak: static leakage of {{ cell }}, PAD held at VSS, VDD/2 and VDD, CORE loaded by 1 pF
* {{ generated }}
* The netlist below is this bench's own copy of the sign-off netlist, with
* rs_int=0 set on each kit diode instance, which removes the model's internal
* node whose near-zero resistance leaves rounding error of up to tens of uA
* in the current sums. On the slot the copy is also reduced and its clamp
* lumped, as in the HBM benches.
.include {{ header }}
.include {{ netlist }}
Xdut pad core vdd 0 {{ cell }}
Vdd vdd 0 {{ vdd }}
Vpad pad 0 0
Ccore core 0 1p
* The currents at -40 C are a few pA, so abstol is far under the default
* 1 pA. gmin stays at the default, so each junction also carries gmin times
* its reverse bias.
.option abstol={{ abstol }}
.option klu
.option noinit
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
{%- for name, bias in biases %}
alter vpad dc = {{ bias }}
op
* each converged operating point makes a plot of its own
echo "leak_op {{ name }} $curplot"
let pad_v_{{ name }} = v(pad)
let pad_a_{{ name }} = -i(vpad)
let vdd_a_{{ name }} = -i(vdd)
print pad_v_{{ name }}
print pad_a_{{ name }}
print vdd_a_{{ name }}
{%- endfor %}
.endc
.end
