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
echo "simulator mode ngbehavior $ngbehavior"
* One point a decade finds the decade where the gain falls through -3 dB,
* and that decade is swept again at 100 points a decade. Decades are exact
* in the substituted text, so the figure is that of one whole sweep at 100
* points a decade, at a quarter of its points.
ac dec 1 1meg 10g
let gain_db = vdb(core)
meas ac reference find gain_db at=1meg
let corner_db = reference - 3
let stop_hz = real(frequency[length(frequency) - 1])
let k = 0
while (k < length(gain_db) - 1) and (gain_db[k + 1] > corner_db)
  let k = k + 1
end
let low_hz = real(frequency[k])
let high_hz = real(frequency[k + 1])
set corner = "$&corner_db"
set low = "$&low_hz"
set high = "$&high_hz"
print stop_hz
ac dec 100 $low $high
let fine_db = vdb(core)
meas ac corner_hz when fine_db=$corner fall=1
let bw_mhz = corner_hz / 1e6
print bw_mhz
.endc
.end
