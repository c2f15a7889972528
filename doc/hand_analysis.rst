Hand analysis of the clamp transistor
=====================================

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

During a zap VDD rises in a few ns, far faster than the timer's resistor can
act, so the clamp gate sits on a capacitive divider. Ctimer and the
gate-to-drain capacitance tie the gate to VDD and lift it, and the
gate-to-source capacitance holds it to VSS:

.. math::

   k = \frac{C_{timer} + C_{gd}}{C_{timer} + C_{gd} + C_{gs}}

The gate is counted in saturation, the state of the clamp while it carries
the zap. The drain side then holds only the overlap, and the source side holds
the overlap and two thirds of the channel under the oxide. The kit's model for
0.18 um by 7 um fingers gives 0.246 fF per um of overlap and fringe on each
side and shortens the channel by 9.9 nm at each end for its capacitance. The
oxide is 4.15 nm thick (8.32 fF per um2). For the drawn 6720 um this gives
1.655 pF to the drain and 7.628 pF to the source.

Ctimer is 10.8 pF, and the clamp is sized with Ctimer 10 % low, because the
locked corners pair slow transistors with high capacitors, where the coupling
is best. The coupling is then 0.599 and the gate sits at 1.496 V when the
drain is at 2.5 V. An AC run of the extracted gp_clamp_fet at that bias
(2.5 V on VDD, the gate held at 1.496 V through 1 GOhm, an ideal Ctimer as a
measurement aid, 10 MHz) gives:

.. list-table::
   :header-rows: 1

   * - Ctimer
     - hand
     - extracted, AC
   * - 10.8 pF
     - 0.620
     - 0.634
   * - 9.72 pF
     - 0.599
     - 0.613

The hand figure is 2 % under the extracted one. Note that the divider above
holds for a small step at the sizing bias. Over a whole ramp from 0 V the
gate picks up less charge below threshold, so it ends somewhat higher, and the
sizing does not count that.

Because every finger also loads the gate, a wider clamp couples less. The
width is therefore solved together with its own coupling.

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
The kit model at the sizing bias (1.496 V, 2.5 V) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - hand, mA/um
     - kit model, mA/um
     - hand over kit
   * - tt, 27 C
     - 0.332
     - 0.309
     - 1.072
   * - ss, 85 C
     - 0.277
     - 0.252
     - 1.102

The clamp is sized to carry 1.10 times the peak, 1.47 A, in the hand model.

Series resistance
-----------------

Every source strip's contacts and met1, and the cell's wiring to its VSS port,
lie between the sources and the rail that the gate voltage is counted from.
Their drop takes gate drive away, so the clamp current solves
I = W f(Vg - I Rs), with f the current per um above. Rs is the source strips'
contacts (20 licon and 19 mcon on each, 0.020 Ohm for the whole clamp), their
met1 (0.002 Ohm) and an allowance of 0.08 Ohm for the VSS rail, trunks and
source sheets with the port at the rail. The drain side has the same contacts
and an allowance of 0.03 Ohm for the met3 plate and drain buses, which only
lowers the drain voltage and must leave the device in saturation.

The clamp needs 6720 um, drawn as 10 rows of 96 fingers of 7 um by 0.18 um.
Without the resistance 4809 um would carry 1.33 A at the same gate voltage.
The hand model gives 1.470 A for the drawn clamp at the sizing bias. Near this
size two more fingers a row add only about 4 mA, because each also lowers the
coupling, so the gate drive and not the width limits the clamp. A larger
Ctimer moves it, and its choice comes with the timer.

Against the extracted cell
--------------------------

The rc netlist of gp_clamp_fet from ``signoff extract``, held at 2.5 V on VDD
and 1.496 V on GATE at ss and 85 C, carries 1.313 A, 1.5 % under the 1.33 A
peak. The same clamp as one schematic device with no wiring carries 1.691 A.
The hand figure is 1.119 times the extracted one. Of that, 1.102 is the
model's own error at this bias and the rest is wiring beyond the allowances,
so the 1.10 margin is short at this gate voltage. The test that holds the
extracted cell to the peak is a listed miss until the timer sets the gate
drive.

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

A drain strip's met1 (0.26 um wide) carries 2.8 mA at the peak. Metal is
rated at the common ESD rule of thumb of 20 um of a 0.845 um thick layer for a
2 kV zap, 79 mA per um2 of cross-section, which allows 7.4 mA on such a
strip. Each drain bus takes two half rows, 0.27 A, through 630 via1 cuts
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
contacted along its length. The bar's poly and li in parallel give 1.59 kOhm
from end to end, against 1.01 pF of gate oxide in the row. Met1 trunks feed
every bar from both ends, so the Elmore delay at the middle of a bar is
R C / 8, 0.1995 ns. An RC ladder of 40 sections in ngspice gives 0.2000 ns.
The limit is a tenth of the 2 ns HBM rise, so that the far fingers turn on
with the near ones, and the drawn rows sit at it.

What this does not cover
------------------------

The clamp's drain voltage during a zap is judged by the HBM rows once the pad
and the clamp are laid out whole. The met2 trunks and rail of this cell are
not rated for the whole zap current along their length. The cell that holds
the clamp must feed VSS along the rail and trunks from above and VDD onto the
met3 plate.
