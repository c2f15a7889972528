* {{ generated }}
* PAD current of a diode pair with PAD at VDD/2, at one corner
.lib {{ models }} {{ process }}
.include {{ netlist }}
.option temp={{ temp }}
Xdut pad vdd 0 diode_pair
Vdd vdd 0 {{ vdd }}
Vpad pad 0 {{ pad }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let pad_a = -i(vpad)
print pad_a
.endc
.end
