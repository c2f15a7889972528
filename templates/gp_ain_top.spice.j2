* {{ generated }}
* gp_ain_top: the pad cell and the rail clamp in one slot
.subckt gp_ain_top PAD CORE VDD VSS
XPAD PAD CORE VDD VSS gp_ain
XCLAMP VDD VSS gp_clamp
.ends gp_ain_top
