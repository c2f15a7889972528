* one kit p+ diode at a forced current
* {{ generated }}
.lib {{ models }} tt
.temp {{ temp }}
X1 anode 0 sky130_fd_pr__diode_pd2nw_05v5 area={{ area }} perim={{ perim }} rs_int=0
I1 0 anode {{ current }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let junction_v = v(anode)
print junction_v
.endc
.end
