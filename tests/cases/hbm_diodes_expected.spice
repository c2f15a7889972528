* a kit diode of each kind on a well node of its own with Magic's resistors
* there, one written with a continuation line, one whose well is the port
* itself, a metal resistor that stays and a poly resistor
.subckt cell PAD CORE VDD VSS
X0 PAD VDD__label1xt5 sky130_fd_pr__diode_pd2nw_05v5 perim=14 area=12 rs_int=0
Rw2 VDD__label1xn2 VDD 0.05
X1 VSS__label2xt7 PAD sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=10 rs_int=0
X3 CORE hbm_X3_well sky130_fd_pr__diode_pd2nw_05v5 perim=14 area=12 rs_int=0
X2 PAD CORE VSS sky130_fd_pr__res_high_po_5p73 l=3.1
Rw0 PAD CORE 1.5
Rhbm_X0 VDD__label1xt5 VDD 7.5
Rhbm_X1 VSS__label2xt7 VSS 5
Rhbm_X3 hbm_X3_well VDD 7.5
.ends cell
