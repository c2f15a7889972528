* {{ generated }}
* Rtimer at a fixed voltage and Ctimer under a fixed ramp, to show the
* corner's resistor and capacitor files at work
{% include "sweeps/corner.spice.j2" -%}
.param {{ parameters }}

* Rtimer
Vdrive drive 0 {{ drive_v }}
Vresistor drive top 0
XR1 top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={rlen}

* Ctimer, top plate first
Vramp ramp 0 pwl(0 0 {{ stop }} {{ drive_v }})
Vcapacitor ramp plate 0
XC1 plate 0 sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside}
{% include "sweeps/control.spice.j2" -%}
.end
