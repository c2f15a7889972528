* the cell of leak_no_dc.spice with ngspice's gmin and source stepping turned off, so that only the transient fallback is left
.option gminsteps=0 srcsteps=0
.subckt leak_no_dc PAD CORE VDD VSS
Rpad PAD VSS 1meg
Rvdd VDD VSS 1meg
Iforce VSS CORE 1u
Chold CORE VSS 1p
.ends leak_no_dc
