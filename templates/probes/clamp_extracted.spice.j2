* {{ generated }}
* the extracted clamp cell beside its schematic device, at one DC bias
.lib {{ models }} {{ process }}
.include {{ extracted }}
.option temp={{ temp }}
* KLU halves the time of the operating point of the large rc netlist
.option klu
Vdx dx 0 {{ vds }}
Vgx gx 0 {{ vgs }}
Vds ds 0 {{ vds }}
Vgs gs 0 {{ vgs }}
Xextracted dx gx 0 gp_clamp_fet
XM1 ds gs 0 0 sky130_fd_pr__nfet_01v8 W={{ w_um }} L={{ l_um }} m={{ fingers }}
.control
set num_threads=1
op
let extracted_a = -i(vdx)
let schematic_a = -i(vds)
print extracted_a
print schematic_a
.endc
.end
