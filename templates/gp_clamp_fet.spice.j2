* {{ generated }}
* gp_clamp_fet: rail clamp NMOS, {{ size.fingers }} fingers of {{ w_um }} um by {{ l_um }} um
.subckt gp_clamp_fet VDD GATE VSS
XM1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 W={{ w_um }} L={{ l_um }} m={{ size.fingers }}
.ends gp_clamp_fet
