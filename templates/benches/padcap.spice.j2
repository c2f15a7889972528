* padcap: PAD capacitance of {{ cell }} at 1 GHz, PAD biased at VSS, VDD/2 and VDD, CORE open
* {{ generated }}
* The netlist below is this bench's own copy of the sign-off netlist, with
* rs_int=0 set on each kit diode instance, which removes the model's internal
* node whose near-zero resistance leaves rounding error in the current sums.
.include {{ header }}
.include {{ netlist }}
Xdut pad core vdd 0 {{ cell }}
Vdd vdd 0 {{ vdd }}
Vpad pad 0 dc 0 ac 1
* KLU, because the slot's netlist takes several times longer to factor in
* ngspice's default solver at each frequency
.option klu
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
{%- for name, bias in biases %}
alter vpad dc = {{ bias }}
ac lin 1 {{ frequency }} {{ frequency }}
let cap_{{ name }} = imag(-i(vpad)) / (2 * pi * {{ frequency }}) * 1e15
print cap_{{ name }}
{%- endfor %}
.endc
.end
