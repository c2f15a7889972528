Hand analysis of the rail clamp
===============================

The rail clamp must sink the peak of a 2 kV human-body-model zap, 2 kV over
1.5 kOhm or 1.33 A, while the PAD voltage stays under 5.0 V. The path from PAD
to VSS holds a primary diode, the wiring and the clamp, so the clamp is given
2.5 V of drain voltage and the diode and the wiring share the rest.
``gasketpad/sizing.py`` sets the clamp's fingers, and the primitives set the
layout geometry around them. Every number below is printed by
``python3 -m gasketpad.sizing`` or ``python3 -m gasketpad.probes`` on the
commit that carries this page, the second after ``make extract``.

Gate drive
----------

During a zap VDD rises in a few ns, far faster than Rtimer can act, so the
clamp gate sits on a capacitive divider. Ctimer and the gate-to-drain
capacitance tie the gate to VDD and lift it, and the gate-to-source
capacitance holds it to VSS:

.. math::

   k = \frac{C_{timer} + C_{gd}}{C_{timer} + C_{gd} + C_{gs}}

The gate is counted in saturation, the state of the clamp while it carries
the zap. The drain side then holds only the overlap, and the source side holds
the overlap and two thirds of the channel under the oxide. The kit's model for
0.18 um by 7 um fingers gives 0.246 fF per um of overlap and fringe on each
side and shortens the channel by 9.9 nm at each end for its capacitance. The
oxide is 4.15 nm thick (8.32 fF per um2). For the drawn 5040 um this gives
1.241 pF to the drain and 5.721 pF to the source.

Because every finger also loads the gate, a wider clamp couples less, and
the width is solved together with its own coupling. With a small Ctimer this
runs into a flat part, where more fingers hardly add current. Run with Ctimer
at 10.8 pF, ``gasketpad.sizing`` finds no clamp that fits the slot and
reaches its target, and at 11.5 pF it asks for 6300 um. Ctimer is therefore
12.7 pF, where the clamp is 5040 um. The locked corners pair slow transistors with
high capacitors, where the coupling is best, so the clamp is sized with
Ctimer 12 % low, the kit's low-capacitance corner for a 30 um plate
(11.6 %). The coupling is then 0.685 and the gate sits at 1.711 V when the
drain is at 2.5 V. An AC run of the extracted gp_clamp_fet at that bias
(2.5 V on VDD, the gate held at 1.711 V through 1 GOhm, an ideal Ctimer as a
measurement aid, 10 MHz) gives:

.. list-table::
   :header-rows: 1

   * - Ctimer
     - hand
     - extracted, AC
   * - 12.7 pF
     - 0.709
     - 0.713
   * - 11.18 pF
     - 0.685
     - 0.689

Note that the divider holds for a small step at the sizing bias. Over a
whole ramp from 0 V the gate takes less charge below threshold, so it ends
somewhat higher. A 2 ns ramp of VDD to 2.5 V on the extracted gp_clamp,
with its drawn Ctimer and Rtimer, at tt and 27 C puts 0.729 of the step on
the gate against 0.709 from the equations above.

Drain current per um
--------------------

The hand model is the velocity-saturated square law

.. math::

   \frac{I_D}{W} = \frac{v_{sat} C_{ox} (V_{GS} - V_{th})^2}{V_{GS} - V_{th} + E_c L},
   \qquad E_c = \frac{2 v_{sat}}{\mu}

with a threshold of 0.45 V at 27 C falling by 0.7 mV per K, an effective
mobility of 250 cm2/Vs scaling as T to the power -1.5, and a saturation
velocity of 8e4 m/s. The slow and fast corners take the threshold, mobility
and saturation-velocity shifts of the kit's own corner files for nfet_01v8
(15 mV, 2 % and 10 %). The clamp is sized at the weaker of the
specification's slow corners, ss at 85 C and ss at -40 C, which is ss at 85 C.
The kit model at the sizing bias (1.711 V, 2.5 V) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - hand, mA/um
     - kit model, mA/um
     - hand over kit
   * - tt, 27 C
     - 0.439
     - 0.412
     - 1.066
   * - ss, 85 C
     - 0.367
     - 0.338
     - 1.086

The clamp is sized to carry 1.12 times the peak, 1.49 A, in the hand model.
The margin covers the model's own error and 2 % of wiring beyond the
allowances below.

Series resistance
-----------------

Every source strip's contacts and met1, and the cell's wiring to its VSS port,
lie between the sources and the rail that the gate voltage is counted from.
Their drop takes gate drive away, so the clamp current solves
I = W f(Vg - I Rs), with f the current per um above. Rs is the source strips'
contacts (20 licon and 19 mcon on each, 0.027 Ohm for the whole clamp), their
met1 (0.003 Ohm) and an allowance of 0.08 Ohm for the VSS rail, trunks and
source sheets with the port at the rail. The drain side has the same contacts
and an allowance of 0.03 Ohm for the met3 plate and drain buses, which only
lowers the drain voltage and must leave the device in saturation.

The clamp needs 5040 um, drawn as 8 rows of 90 fingers of 7 um by 0.18 um.
Without the resistance 3634 um would carry 1.33 A at the same gate voltage.
The hand model gives 1.501 A for the drawn clamp at the sizing bias.

Against the extracted cell
--------------------------

The rc netlist of gp_clamp_fet from ``signoff extract``, held at 2.5 V on VDD
and 1.711 V on GATE at ss and 85 C, carries 1.368 A, above the 1.33 A peak.
The same clamp as one schematic device with no wiring carries 1.703 A. The
hand figure is 1.097 times the extracted one, inside the 1.12 margin.

Magic's resistance extraction joins each drawn contact area at one node. A
via array drawn as one long area therefore pushes all of its current along
the metal to that node, which the real array does not. Via1 and via2 arrays
are drawn as blocks of 1 um with 0.3 um between them, which keeps the
extracted network close to the real array.

Array and metal
---------------

Rows are added in pairs until a row fits the 75 um slot with 10 um to spare
on each side and the gate bar of one row meets its delay limit (below). For
each row count the fingers grow in pairs until the clamp carries its target.

A drain strip's met1 (0.26 um wide) carries 3.7 mA at the peak. Metal is
rated at the common ESD rule of thumb of 20 um of a 0.845 um thick layer for a
2 kV zap, 79 mA per um2 of cross-section, which allows 7.4 mA on such a
strip. Each drain bus takes two half rows, 0.33 A, through 576 via1 cuts
into its met2, and through via2 blocks along its whole length from the met3
VDD plate above, so no drain current runs along a bus. Each source bus feeds
a met2 sheet that covers the two rows beside it, and the sheets reach met2
and met3 trunks on both sides of the guard ring, joined by a rail under the
array.

The farthest n+ diffusion from a p+ tap is the drain edge of a row, 7.775 um
from the tap strip on the row's gate side. The drain zone between two rows
holds no diffusion, and the tap across it is farther. The array refuses a
finger that puts this distance past the kit's 15 um.

Gate distribution
-----------------

The gates of a row hang from a poly bar 0.4 um wide with an li strap
contacted along its length. The bar's poly and li in parallel give 1.49 kOhm
from end to end, against 0.94 pF of gate oxide in the row. Met1 trunks feed
every bar from both ends, so the Elmore delay at the middle of a bar is
R C / 8, 0.176 ns. An RC ladder of 40 sections in ngspice gives 0.176 ns.
The limit is a tenth of the 2 ns HBM rise, so that the far fingers turn on
with the near ones.

Timer
-----

Rtimer holds the gate at VSS except during fast edges. After a zap lifts the
gate, it decays through Rtimer with the whole gate node's capacitance, because
VDD and VSS are both held by then:

.. math::

   \tau = R_{timer} (C_{timer} + C_{gd} + C_{gs})

The clamp must stay on until the zap current is under 1 mA, about 1.1 us for
the 150 ns decay of a 1.33 A peak, so tau must be at least 1 us at the
low-resistor corners, with a margin of 1.2 for the hand figure. Those corners
pair low capacitors (Ctimer 12 % low), and the resistor is lowest at the hot
one, because res_xhigh_po falls by 2.5e-3 per K (the kit's tc1 at 2 kOhm per
square). Rtimer is res_xhigh_po_0p69 of 28.62 um in two segments of 14.31 um
in series, 90.3 kOhm at the nominal sheet and 25 C, and 66.2 kOhm at the low
sheet (1.7 kOhm per square) and 85 C. With the gate's 6.96 pF the constant is
1.20 us there and 1.78 us nominal. Without the gate load it would be 0.74 us
at the low corner.

On the extracted gp_clamp at tt and 27 C, a 2 ns step of VDD to 2.5 V that
is then held lets the gate fall to 1/e of its settled value in 1.92 us,
against 1.78 us from the equation above.

The drawn Ctimer is 12.73 pF at nominal (11.26 pF at the low corner). Its
plates are 5.47 pF in five strips over the clamp, between the via2 bands of
the drain buses, 1.95 pF in a column beside the clamp and 5.32 pF in a block
above it, all on the VDD met3 plate with their met4 tops joined to the gate.
gp_clamp is 73.6 um by 125.4 um.

Glitch and power-up
-------------------

A 0.3 V glitch of 1 ns on VDD couples about 0.24 V onto the gate, under the
threshold. On the flat top Rtimer draws Vgate/Rtimer from the gate, and with
the clamp off nearly all of the gate's capacitance ties it to VDD, so the
supply carries nearly all of that current. At ss and -40 C on the schematic
of gp_clamp the flat-top supply current is 2.16 uA against 2.27 uA for
Vgate/Rtimer. On the extracted cell the supply current still carries the
displacement current of Ctimer's plates and the gate net for about 0.5 ns
after the edge (0.42 mA at 0.2 ns after it at tt), so the glitch bench reads
the last 0.4 ns of the flat top.

A 1 ms ramp of VDD lifts the gate by only about tau times the ramp rate,
2.4 mV at tt in the power-up bench.

Pad cell
--------

The primary diodes Dp (p+ strips in an n-well, PAD to VDD) and Dn (n+ strips
in the substrate, VSS to PAD) are strips of 10 um with a tap finger of the
opposite type on both sides of every strip. Only edge that faces a tap
counts, at 20 mA per um, a factor of 2.5 under the edge current that
survived 8 kV in Co-Design on Broadband CMOS RF Distributed Amplifier With
On-Chip ESD Protection Circuit (sections III and IV). Each primary therefore
needs 66.7 um of tap-facing edge.

The edge is cheap, but the contacts on the PAD side are not. The zap current
crosses Dp's p+ anode contacts (585 Ohm a cut) and Dn's n+ cathode contacts
(185 Ohm a cut), and each contact costs PAD capacitance, while the tap
contacts cost none and are made wide (1.61 um fingers, five columns). The
sizing searches strip widths of one to five contact columns and strip counts
for the least of the larger of the two PAD-side contact resistances, with
the worst PAD capacitance, times 1.05, within 300 fF at ss and 85 C (the
kit's diodes are largest there). The capacitance counts the junctions at
their bias, the pad's met5 (37.2 fF), 78 fF of PAD wiring and 18 fF of CORE
wiring measured on the extracted cell, and the secondaries through Riso.

.. list-table::
   :header-rows: 1

   * - diode
     - strips
     - strip width
     - tap-facing edge
     - PAD-side contacts
     - their resistance
   * - Dp
     - 8
     - 1.27 um
     - 160 um
     - 928
     - 0.630 Ohm
   * - Dn
     - 6
     - 0.59 um
     - 120 um
     - 348
     - 0.532 Ohm

.. list-table::
   :header-rows: 1

   * - PAD bias
     - hand, fF
     - extracted gp_ain, fF
   * - VSS
     - 271.7
     - 274.4
   * - VDD/2
     - 264.4
     - 267.1
   * - VDD
     - 284.8
     - 287.7

The extracted figures come from the padcap bench at ss_hot in the sign-off
run. The stretch row pad_cap_half (150 fF) is missed at 287.7 fF. The PAD-side
contact resistances above are the room that the HBM budget has to work with.

Riso is res_high_po_5p73 of 3.1 um, 221, 249 and 275 Ohm at the low, nominal
and high sheet. With the 50 Ohm source and 1 pF on CORE the bandwidth is
1/(2 pi (50 Ohm + Riso)(1 pF + C_core)), 476 MHz at high Riso. During a
positive zap CORE is held a diode drop above VDD, so Riso sees at most the
budget's 2.5 V for the diode and the path less 0.7 V, 8.2 mA at low Riso.
That is under 11.5 mA, the rating of 2 mA per um of width that this design
sets for the poly.

What this does not cover
------------------------

The clamp's drain voltage during a zap is judged by the HBM rows once the pad
and the clamp are laid out whole, with the coupling and timer of the
extracted gp_clamp. The met2 trunks and rail of this cell are
not rated for the whole zap current along their length. The cell that holds
the clamp must feed VSS along the rail and trunks from above and VDD onto the
met3 plate.
