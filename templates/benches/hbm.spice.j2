* {{ bench }}: {{ "positive" if mode.sign > 0 else "negative" }} HBM zap of {{ volts }} V {% if netlist %}from {{ mode.about }} on {{ cell }}, unpowered{% else %}into a short{% endif %}
* {{ generated }}
{%- if netlist %}
* The netlist below is this bench's own copy of the sign-off netlist. Each of
* its {{ notes.diodes }} kit diodes has rs_int=0. The resistors that Magic put at the
* diode's well terminal (the n-well's or p-well's sheet at low injection,
* lumped with the tap contacts) are dropped, and the terminal is joined to its
* port by a resistor of the diode's tap-facing edge (the two long sides of its
* rectangle), gasketpad.slot_budget.diode_series_ohm_um(): {{ notes.ohm_um.p }} Ohm um for p+ in
* n-well (Dp's on-resistance, tap contacts and metal to the slot's VDD rail)
* and {{ notes.ohm_um.n }} Ohm um for n+ in p-well (Dn's on-resistance, tap contacts and
* metal to the slot's VSS port), with the on-resistance part of each times
* {{ notes.ron_scale }}. {{ notes.dropped }} of its {{ notes.resistors }} resistors are
* then dropped, each under {{ notes.ratio }} of the resistor conductance at both of its nodes,
* except where one alone joins two parts of a net.
{%- if notes.instances %} The {{ notes.fingers }} {{ notes.model }}
* fingers are lumped along each row into {{ notes.instances }} instances, each run of equal fingers one
* instance with m set to its count, its drains, gates, sources and bulks each merged
* into one node.
{%- endif %}
.include {{ header }}
.include {{ netlist }}
* the cell's ports in order PAD CORE VDD VSS, node 0 the zap's return
Xdut {{ mode.nodes }} {{ cell }}
R{{ mode.floating }} {{ mode.floating }} 0 1g
Ccore core {{ mode.ground }} 1p
{%- else %}
Vshort {{ mode.zapped }} 0 0
{%- endif %}
* The 100 pF starts uncharged behind a step of the full voltage, which
* drives the same current as a charged capacitor and needs no initial
* condition. The inductor sets the 10 to 90 % rise into a short.
Vhbm step 0 pwl(0 0 {{ edge }} {{ volts }})
Chbm step charged {{ farads }}
Rhbm charged coil {{ ohms }}
Lhbm coil {{ mode.zapped }} {{ henries }}
* Gear integration, as in the other benches. At ngspice's default trtol and
* reltol the source's peak current into a short comes out near 2 % high, so
* both are tightened. The kit's n+ in p-well diode, as ngspice evaluates it,
* steps its charge where its forward bias crosses half its sidewall's
* junction potential (0.1 V). A zap that drives that diode forward stopped
* there with a time step too small at the default chgtol of 1e-14 C, and at
* {{ chgtol }} C too where the crossing fell just after the end of a 10 ps
* edge of the step, so chgtol is {{ chgtol }} C and the step's edge {{ edge }} s.
.option method=gear trtol=1 reltol=2e-4 chgtol={{ chgtol }}
.option klu
* no listing of the initial solution, thousands of nodes long
.option noinit
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ data }}{% if netlist %} {{ mode.saved | join(' ') }}{% endif %} i(lhbm)
let points = length(time)
print points
.endc
.end
