Hand analysis of the clamp transistor
=====================================

The rail clamp must sink the peak of a 2 kV human-body-model zap, 2 kV over
1.5 kOhm or 1.33 A, while the PAD voltage stays under 5.0 V. The path from PAD
to VSS holds a primary diode, the wiring and the clamp, so the clamp is given
2.5 V of drain voltage and the diode and the wiring share the rest.
``gasketpad/sizing.py`` is the only place where the sizes are set. Every
number below is printed by ``python3 -m gasketpad.sizing`` or
``python3 -m gasketpad.probes`` on the commit that carries this page, the
second after ``make extract``.

Gate drive
----------

Ctimer lifts the clamp gate by a fraction of the VDD rise. At the nominal
10.8 pF this fraction is two thirds, which puts about 5.4 pF of gate load
against Ctimer, and the timer keeps that ratio by scaling Ctimer with the
clamp's gate load. The locked corners pair slow transistors with high
capacitors, where the coupling is best, so the clamp is sized with Ctimer
10 % low instead. The coupling is then 0.643 and the gate sits at 1.607 V
when the drain is at 2.5 V.

Drain current per um
--------------------

The hand model is the velocity-saturated square law

.. math::

   \frac{I_D}{W} = \frac{v_{sat} C_{ox} (V_{GS} - V_{th})^2}{V_{GS} - V_{th} + E_c L},
   \qquad E_c = \frac{2 v_{sat}}{\mu}

with a 4.15 nm oxide, a threshold of 0.45 V at 27 C falling by 0.7 mV per K,
an effective mobility of 250 cm2/Vs scaling as T to the power -1.5, and a
saturation velocity of 8e4 m/s. The slow and fast corners take the threshold,
mobility and saturation-velocity shifts of the kit's own corner files for
nfet_01v8 (15 mV, 2 % and 10 %). The kit model at the same bias gives:

.. list-table::
   :header-rows: 1

   * - corner
     - hand, mA/um
     - kit model, mA/um
     - hand over kit
   * - tt, 27 C
     - 0.386
     - 0.362
     - 1.067
   * - ss, 85 C
     - 0.323
     - 0.296
     - 1.091

The hand model is up to 9 % optimistic, so the clamp is sized to carry
1.10 times the peak, 1.47 A, in the hand model.

Series resistance
-----------------

Every source strip's contacts and met1, and the cell's wiring to its VSS port,
lie between the sources and the rail that the gate voltage is counted from.
Their drop takes gate drive away, so the clamp current solves
I = W f(Vg - I Rs), with f the current per um above. Rs is the source strips'
contacts (20 licon and 19 mcon on each, 0.023 Ohm for the whole clamp), their
met1 (0.003 Ohm) and an allowance of 0.08 Ohm for the VSS rail, trunks and
source sheets with the port at the rail. The drain side has the same contacts
and an allowance of 0.03 Ohm for the met3 plate and drain buses, which only
lowers the drain voltage and must leave the device in saturation.

Without this resistance 4132 um would carry 1.33 A. With it the clamp needs
5740 um, drawn as 10 rows of 82 fingers of 7 um by 0.18 um. The hand model
gives 1.485 A for it at the sizing bias.

Against the extracted cell
--------------------------

The rc netlist of gp_clamp_fet from ``signoff extract``, held at 2.5 V on VDD
and 1.607 V on GATE at ss and 85 C, carries 1.357 A, above the 1.33 A peak.
The same clamp as one schematic device with no wiring carries 1.698 A. The
hand figure is 1.094 times the extracted one, the same as the model's own
error at that corner, so the resistance allowances hold.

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

A drain strip's met1 (0.26 um wide) carries 3.3 mA at the peak. Metal is
rated at the common ESD rule of thumb of 20 um of a 0.845 um thick layer for a
2 kV zap, 79 mA per um2 of cross-section, which allows 7.4 mA on such a
strip. Each drain bus takes two half rows, 0.27 A, through 522 via1 cuts
into its met2, and through via2 blocks along its whole length from the met3
VDD plate above, so no drain current runs along a bus. Each source bus feeds
a met2 sheet that covers the two rows beside it, and the sheets reach met2
and met3 trunks on both sides of the guard ring, joined by a rail under the
array.

Gate distribution
-----------------

The gates of a row hang from a poly bar 0.4 um wide with an li strap
contacted along its length. The bar's poly and li in parallel give 1.36 kOhm
from end to end, against 0.86 pF of gate oxide in the row. Met1 trunks feed
every bar from both ends, so the Elmore delay at the middle of a bar is
R C / 8, 0.146 ns. An RC ladder of 40 sections in ngspice gives 0.147 ns.
The limit is a tenth of the 2 ns HBM rise, so that the far fingers turn on
with the near ones.

What this does not cover
------------------------

The overlap and junction capacitances are left out of the gate load here and
belong to the coupling analysis that comes with the timer. The clamp's drain
voltage during a zap is judged by the HBM rows once the pad and the clamp are
laid out whole. The met2 trunks and rail of this cell are not rated for the
whole zap current along their length. The cell that holds the clamp must feed
VSS along the rail and trunks from above and VDD onto the met3 plate.
