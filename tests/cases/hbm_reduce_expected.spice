* resistor reduction, node names repeated in each subcircuit
.subckt at A B
* exactly 1e-4 of the conductance at both nodes
R1 A B 1
R2 A B 9999
.ends at
.subckt under A B
* just under 1e-4 at both nodes
R1 A B 1
.ends under
.subckt one A B C
* under 1e-4 at A only, C has no other resistor
R1 A B 1
R2 A C 1meg
C1 A C 1f
.ends one
.subckt wide A B
R1 A B 100m
.ends wide
R1 top 0 3.10884e+07
