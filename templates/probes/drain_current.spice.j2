* {{ generated }}
* drain current per um of one nfet_01v8 finger at a fixed bias
.lib {{ models }} {{ process }}
.option temp={{ temp }}
Vd d 0 {{ vds }}
Vg g 0 {{ vgs }}
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W={{ w_um }} L={{ l_um }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let id_per_um = -i(vd) / {{ w_um }}
print id_per_um
.endc
.end
