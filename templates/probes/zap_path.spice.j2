* zap path: PAD to VDD drops of the rewritten slot at a forced current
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
op
let junction_v = 0
{%- for anode, well in strips %}
let junction_v = junction_v + v(xdut.{{ anode | lower }}) - v(xdut.{{ well | lower }})
{%- endfor %}
let junction_v = junction_v / {{ strips | length }}
let pad_v = v(pad)
print pad_v
print junction_v
.endc
.end
