* PAD side: PAD to Dp's anode nodes of the rewritten slot at a forced current
* {{ generated }}
.include {{ header }}
.include {{ netlist }}
Xdut pad core vdd 0 gp_ain_top
Vvdd vdd 0 0
Ccore core 0 1p
Ipad 0 pad {{ current }}
.option klu
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let strip_a = 0
let drop_sum = 0
let junction_sum = 0
{%- for anode, well, ohms in strips %}
let strip_i = (v(xdut.{{ well | lower }}) - v(vdd)) / {{ ohms }}
let strip_a = strip_a + strip_i
let drop_sum = drop_sum + strip_i * (v(pad) - v(xdut.{{ anode | lower }}))
let junction_sum = junction_sum + strip_i * (v(xdut.{{ anode | lower }}) - v(xdut.{{ well | lower }}))
{%- endfor %}
let pad_side_v = drop_sum / strip_a
let junction_v = junction_sum / strip_a
print pad_side_v
print junction_v
print strip_a
.endc
.end
