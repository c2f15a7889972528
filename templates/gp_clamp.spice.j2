* {{ generated }}
* gp_clamp: the rail clamp, its NMOS array gated by Ctimer from VDD and held by Rtimer to VSS
.subckt gp_clamp VDD VSS
X1 VDD GATE VSS gp_clamp_fet
{%- for plate in plates %}
XC{{ loop.index }} GATE VDD sky130_fd_pr__cap_mim_m3_1 W={{ plate.w_um }} L={{ plate.l_um }}
{%- endfor %}
{%- for plate in stacked %}
XS{{ loop.index }} VDD GATE sky130_fd_pr__cap_mim_m3_2 W={{ plate.w_um }} L={{ plate.l_um }}
{%- endfor %}
{%- for segment in segments %}
XR{{ loop.index }} {{ segment.top }} {{ segment.bottom }} VSS {{ device }} l={{ segment.l_um }}
{%- endfor %}
.ends gp_clamp
