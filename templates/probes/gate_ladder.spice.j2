* {{ generated }}
* gate bar of one clamp row as an RC ladder fed from both ends
Vg drive 0 pwl(0 0 1p 1)
{% for k in range(sections) -%}
R{{ k }} n{{ k }} n{{ k + 1 }} {{ section_ohms }}
C{{ k }} n{{ k + 1 }} 0 {{ section_farads }}
{% endfor -%}
Rleft drive n0 1m
Rright drive n{{ sections }} 1m
Bmiss miss 0 v=1-v(n{{ sections // 2 }})
.tran {{ step }} {{ stop }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
run
meas tran elmore_s integ v(miss) from=0 to={{ stop }}
let elmore_ns = elmore_s * 1e9
print elmore_ns
.endc
.end
