* two kit diodes as Magic writes them, area in um2 and perimeter in um
.subckt diode_pair PAD VDD VSS
X0 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=90
X1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=60
.ends diode_pair
