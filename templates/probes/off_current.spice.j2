* {{ generated }}
* off current of one clamp finger, gate, source and bulk at 0 V, drain at VDD
.lib {{ models }} {{ process }}
.option temp={{ temp }}
.option abstol={{ abstol }}
Vd d 0 {{ vds }}
XM1 d 0 0 0 sky130_fd_pr__nfet_01v8 W={{ w_um }} L={{ l_um }} ad={{ ad }} pd={{ pd }} as={{ ad }} ps={{ pd }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let off_a = -i(vd)
print off_a
.endc
.end
