* bw: {{ cell }} from a 50 Ohm source at PAD, biased at VDD/2, to CORE loaded by 1 pF
* {{ generated }}
* The netlist below is this bench's own copy of the sign-off netlist, with
* rs_int=0 set on each kit diode instance, which removes the model's internal
* node whose near-zero resistance leaves rounding error in the current sums.
.include {{ header }}
.include {{ netlist }}
Xdut pad core vdd 0 {{ cell }}
Vdd vdd 0 {{ vdd }}
Vsource source 0 dc {{ bias }} ac 1
Rsource source pad 50
Cload core 0 1p
* KLU, because the slot's netlist takes several times longer to factor in
* ngspice's default solver at each frequency
.option klu
.control
set num_threads=1
ac dec 100 1meg 10g
let gain_db = vdb(core)
meas ac reference find gain_db at=1meg
let corner_db = reference - 3
meas ac corner_hz when gain_db=$&corner_db fall=1
let bw_mhz = corner_hz / 1e6
let stop_hz = real(frequency[length(frequency) - 1])
print bw_mhz
print stop_hz
.endc
.end
