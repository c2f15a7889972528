Hand analysis of the clamp transistor
=====================================

The rail clamp must sink the peak of a 2 kV human-body-model zap, 2 kV over
1.5 kOhm or 1.33 A, while the PAD voltage stays under 5.0 V. The path from PAD
to VSS holds a primary diode, the wiring and the clamp, so the clamp is given
2.5 V of drain voltage and the diode and the wiring share the rest. All numbers
below are printed by ``python3 -m gasketpad.sizing`` and
``python3 -m gasketpad.probes`` on the commit that carries this page, and
``gasketpad/sizing.py`` is the only place where they are set.

Gate drive
----------

Ctimer lifts the clamp gate by a fraction of the VDD rise. At the nominal
10.8 pF this fraction is two thirds, which puts about 5.4 pF of gate load
against Ctimer. The locked corners pair slow transistors with high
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
nfet_01v8 (15 mV, 2 % and 10 %).

At ss, 85 C and 1.607 V the model gives 0.323 mA per um, so 4132 um carry
1.33 A. The comparison with the kit model in ngspice at the same bias is:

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

The hand model is 9 % optimistic at the sizing corner. With the kit model the
drawn clamp carries 1.23 A at 2.5 V there and 1.34 A at 2.6 V (the gate again
at 0.643 of the drain), so the clamp takes about 0.1 V more than its share,
which the rest of the 5.0 V budget must hold. The HBM rows on the extracted
whole layout decide it.

Array
-----

The width is drawn as fingers of 7 um by 0.18 um, 470 nm apart. Rows are
added in pairs until a row fits the 75 um slot with 10 um to spare on each
side and the gate bar of one row meets its delay limit (below). That gives
8 rows of 74 fingers, 592 fingers and 4144 um.

Each source and drain strip is contacted along its length by 20 licon and 19
mcon cuts. The drain side's contacts add 0.033 Ohm in all and the source
side's 0.032 Ohm. The cut counts are those of Magic's contact arrays and are
held against the built GDS by a test. A drain strip's met1 (0.26 um wide) carries 4.5 mA at the
peak. Metal is rated at the common ESD rule of thumb of 20 um of a 0.845 um
thick layer for a 2 kV zap, 79 mA per um2 of cross-section, which allows
7.4 mA on such a strip. Each drain bus takes two half rows, 0.33 A, through
872 via1 cuts into its met2. The buses are meant to be fed from above
along their length by the cell that holds the clamp. The met2 trunks at the
cell's sides join the buses of each net but are not rated for the whole zap
current.

Gate distribution
-----------------

The gates of a row hang from a poly bar with an li strap contacted along its
length. The bar's poly and li in parallel give 1.86 kOhm from end to end,
against 0.78 pF of gate oxide in the row. Met1 trunks feed every bar from
both ends, so the Elmore delay at the middle of a bar is R C / 8, 0.180 ns.
An RC ladder of 40 sections in ngspice gives 0.181 ns. The limit is a tenth of
the 2 ns HBM rise, so that the far fingers turn on with the near ones.

What this does not cover
------------------------

The overlap and junction capacitances are left out of the gate load here and
belong to the coupling analysis that comes with the timer. The clamp's drain
voltage at the peak is not simulated on its own; it is judged by the HBM rows
once the pad and the clamp are laid out whole.
