* one kit diode at a forced current
* {{ generated }}
.lib {{ models }} tt
.temp {{ temp }}
X1 anode 0 {{ device }} area={{ area }} perim={{ perim }} rs_int=0
I1 0 anode {{ current }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let junction_v = v(anode)
print junction_v
.endc
.end
