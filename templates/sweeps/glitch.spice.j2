* {{ generated }}
* rail clamp under a {{ glitch_v }} V glitch on VDD: Ctimer lifts the gate with
* VDD, Rtimer pulls it back to VSS, and the clamp must stay nearly off
{% include "sweeps/corner.spice.j2" -%}
* trapezoidal integration rings from step to step in the supply current
* after each edge, which would set the flat-top maximum, so Gear
.option method=gear
.param {{ parameters }}
.param supply={{ corner.vdd }} glitch={{ glitch_v }}
Vdd vdd 0 pwl(0 {supply} {{ rise_start }} {supply} {{ rise_end }} {supply+glitch} {{ fall_start }} {supply+glitch} {{ fall_end }} {supply})

* clamp NMOS, its own current sensed in the drain
Vclamp vdd drain 0
XM1 drain gate 0 0 sky130_fd_pr__nfet_01v8 W={{ w_um }} L={{ l_um }} m={{ fingers }}

* Ctimer, top plate first
XC1 gate vdd sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside}

* Rtimer
XR1 gate 0 0 {{ resistor }} l={rlen}
{% include "sweeps/control.spice.j2" -%}
.end
