* {{ generated }}
* the extracted clamp cell beside its schematic device: current at one DC bias,
* and the share of a small VDD step that Ctimer puts on the extracted gate
.lib {{ models }} {{ process }}
.include {{ extracted }}
.option temp={{ temp }}
* KLU halves the time of the operating point of the large rc netlist
.option klu
Vdx dx 0 dc {{ vds }} ac 1
Vbias bias 0 {{ vgs }}
* measurement aids: an ideal Ctimer, and a bias resistor far above its reactance
Ctimer dx gx {{ ctimers[0][1] }}p
Rbias gx bias 1e9
Xextracted dx gx 0 gp_clamp_fet
Vds ds 0 {{ vds }}
Vgs gs 0 {{ vgs }}
XM1 ds gs 0 0 sky130_fd_pr__nfet_01v8 W={{ w_um }} L={{ l_um }} m={{ fingers }}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let extracted_a = -i(vdx)
let schematic_a = -i(vds)
let extracted_gate_v = v(gx)
print extracted_a
print schematic_a
print extracted_gate_v
{%- for name, ctimer in ctimers %}
alter ctimer {{ ctimer }}p
ac lin 1 {{ frequency }} {{ frequency }}
let {{ name }} = mag(v(gx))
print {{ name }}
{%- endfor %}
.endc
.end
