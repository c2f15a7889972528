* a cell with the leak bench's ports whose CORE has no DC path and is driven by a current source, so that it has no operating point
.subckt leak_no_dc PAD CORE VDD VSS
Rpad PAD VSS 1meg
Rvdd VDD VSS 1meg
Iforce VSS CORE 1u
Chold CORE VSS 1p
.ends leak_no_dc
