Hand analysis of the rail clamp
===============================

The rail clamp must sink the peak of a 2 kV human-body-model zap, 2 kV over
1.5 kOhm or 1.33 A, while the PAD voltage stays under 5.0 V. The path from PAD
to VSS holds a primary diode, the wiring and the clamp. Dp's drop and the
path take 2.95 V of the 5.0 V (the positive zap's budget, below), so the
clamp is given 2.05 V of drain voltage.
``gasketpad/clamp_sizing.py`` sets the clamp's fingers, and the primitives set the
layout geometry around them. Every number below is printed by
``python3 -m gasketpad.slot_budget``, ``python3 -m gasketpad.probes`` or
``python3 -m gasketpad.leak`` on the commit that carries this page, the second
after ``make extract``, or comes from the run named beside it.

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
oxide is 4.15 nm thick (8.32 fF per um2). For the drawn 5880 um this gives
1.448 pF to the drain and 6.675 pF to the source.

Because every finger also loads the gate, a wider clamp couples less, and
the width is solved together with its own coupling. With a small Ctimer this
runs into a flat part, where more fingers hardly add current. At the clamp's
2.05 V share, ``gasketpad.clamp_sizing`` finds no clamp that fits the slot under
about 24 pF. Ctimer is therefore 32 pF, where the clamp is 5880 um, and it
is drawn as cap_mim_m3_2 stacked on cap_mim_m3_1, so that it takes the area
of 16 pF. The locked corners pair slow transistors with high capacitors,
where the coupling is best, so the clamp is sized with Ctimer 12 % low, the
kit's low-capacitance corner for a 30 um plate (11.6 %). The coupling is then
0.816 and the gate sits at 1.673 V when the drain is at 2.05 V. An AC run of
the extracted gp_clamp_fet at that bias (2.05 V on VDD, the gate held at
1.673 V through 1 GOhm, an ideal Ctimer as a measurement aid, 10 MHz) gives:

.. list-table::
   :header-rows: 1

   * - Ctimer
     - hand
     - extracted, AC
   * - 32 pF
     - 0.834
     - 0.837
   * - 28.16 pF
     - 0.816
     - 0.820

The tests hold the hand coupling within 5 % of the AC run at both points.
That is close enough to catch the equations with the drain and source sides
of the gate load swapped (1.15 and 1.17 of the AC figures above) or with
Ctimer halved (0.86 and 0.85).

Note that the divider holds for a small step at the sizing bias. Over a
whole ramp from 0 V the gate takes less charge below threshold, so it ends
somewhat higher. A 2 ns ramp of VDD to 2.5 V on the extracted gp_clamp,
with its drawn Ctimer and Rtimer, at tt and 27 C puts 0.841 of the step on
the gate against 0.834 from the equations above.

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
The kit model at the sizing bias (1.673 V, 2.05 V) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - hand, mA/um
     - kit model, mA/um
     - hand over kit
   * - tt, 27 C
     - 0.419
     - 0.382
     - 1.097
   * - ss, 85 C
     - 0.350
     - 0.335
     - 1.047

The model has no channel-length modulation, so its error grows as the drain
voltage falls. The clamp is sized to carry 1.14 times the peak, 1.52 A, in
the hand model. The margin covers the model's own error, the step between
two of the kit's bins described below, and 2 % of wiring beyond the
allowances that follow.

The kit's simulator mode and its bins
-------------------------------------

Every simulation of this project runs in the kit's own ngspice mode. The
runner writes the kit's spinit settings (``set ngbehavior=hsa`` and
``set ng_nomodcheck``) into each run's folder, and each deck echoes
ngbehavior into its log, so a run that was not in that mode is refused.

The kit's nfet_01v8 is binned in channel length, and 0.18 um is the edge
between the bin for 0.15 to 0.18 um and the bin for 0.18 to 0.25 um. In the
kit's mode the drawn 0.18 um takes the longer bin, 0.3346 mA/um at the
sizing bias at ss and 85 C. Just under the edge, at 0.179 um, the shorter
bin gives 0.3155 mA/um, so the kit steps by 1.060 at the drawn length. The
probes before the runner took the kit's mode ran without hsa, and there the
drawn 0.18 um took the shorter bin (0.3136 mA/um, the table above as
printed at that commit).

The channel stays at 0.18 um, and the weaker bin is carried as a derating
of 1.065 in the model margin. The margin so holds the hand model's error
against the kit in its mode (1.047), the bin step and the wiring share:
1.047 x 1.065 x 1.02 = 1.137, under 1.14. The clamp therefore carries the
peak in either bin, and its layout and every figure of the slot stay as
drawn. A channel of 0.17 um would sit well inside the shorter bin, where the
two modes agree, and a drain-current probe (``probes.drain_deck`` at
0.17 um) in the kit's mode gives 0.3342 mA/um there, the same as the longer
bin at 0.18 um, with less off current (0.011 against 0.016 nA/um at ff,
85 C and 1.98 V). It would redraw the array, Ctimer above it and the slot,
so it is left for the clamp's next redraw. ``python3 -m gasketpad.probes``
prints the shorter bin's current, the step and the margin that the fit
asks for, and the tests hold the step under the derating and the fit under
the margin, each with a case just past it.

Series resistance
-----------------

Every source strip's contacts and met1, and the cell's wiring to its VSS port,
lie between the sources and the rail that the gate voltage is counted from.
Their drop takes gate drive away, so the clamp current solves
I = W f(Vg - I Rs), with f the current per um above. Rs is the source strips'
contacts (20 licon and 19 mcon on each, 0.023 Ohm for the whole clamp), their
met1 (0.003 Ohm) and an allowance for the VSS rail, trunks and source sheets
with the port at the rail, 0.12 Ohm for the drawn array. The drain side has
the same contacts and an allowance of 0.03 Ohm for the met3 plate and drain
buses, which only lowers the drain voltage and must leave the device in
saturation.

Both allowances follow the array's height. Each source sheet's met2 counts a
twelfth of its run between the trunks, weighted by the square of the sheet's
share of the current. Each stretch of the two met2 and met3 trunks counts its
squares weighted by the square of the share that it carries down to the
bottom sheet, which lies along the rail. These parts are 0.076 Ohm of the
0.12 Ohm at 10 rows and 0.162 Ohm at 20 rows, so the allowance at 20 rows is
0.206 Ohm, or 0.126 Ohm with trunks twice as wide. The zap budget moves the
drain allowance in the same way with the met3 plate, from its top edge down to
the drain buses (0.040 Ohm at 10 rows and 0.076 Ohm at 20).

The clamp needs 5880 um, drawn as 10 rows of 84 fingers of 7 um by 0.18 um.
Without the resistance 3805 um would carry 1.33 A at the same gate voltage.
The hand model gives 1.525 A for the drawn clamp at the sizing bias.

Against the extracted cell
--------------------------

The rc netlist of gp_clamp_fet from ``signoff extract``, held at 2.05 V on
VDD and 1.673 V on GATE at ss and 85 C, carries 1.552 A, above the 1.33 A
peak. The same clamp as one schematic device with no wiring carries 1.967 A.
The hand figure is 0.982 times the extracted one. The source allowance of
0.12 Ohm was set when the probes ran without the kit's mode, where the
extracted cell carried 1.467 A in the shorter bin, so in the kit's mode it
leaves the hand figure on the safe side.

The source allowance was set on an earlier candidate of 8 rows of 96
fingers, whose extracted cell carried 1.254 A at 2.05 V and 1.66 V against
1.496 A from the hand model with 0.08 Ohm. That ratio (1.19) was the model's
own error and the source wiring together, and 0.12 Ohm leaves only the
model's error in it.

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

A drain strip's met1 (0.26 um wide) carries 3.2 mA at the peak. Metal is
rated at the common ESD rule of thumb of 20 um of a 0.845 um thick layer for a
2 kV zap, 79 mA per um2 of cross-section, which allows 7.4 mA on such a
strip. Each drain bus takes two half rows, 0.27 A, through 540 via1 cuts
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
contacted along its length. The bar's poly and li in parallel give 1.39 kOhm
from end to end, against 0.88 pF of gate oxide in the row. Met1 trunks feed
every bar from both ends, so the Elmore delay at the middle of a bar is
R C / 8, 0.153 ns. An RC ladder of 40 sections in ngspice gives 0.154 ns.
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
square). Rtimer is res_xhigh_po_0p69 of 14.31 um in one segment, 45.1 kOhm
at the nominal sheet and 25 C, and 33.1 kOhm at the low sheet (1.7 kOhm per
square) and 85 C. With the gate's 8.12 pF the constant is 1.20 us there and
1.81 us nominal. Without the gate load it would be 0.93 us at the low corner.

On the extracted gp_clamp at tt and 27 C, a 2 ns step of VDD to 2.5 V that
is then held lets the gate fall to 1/e of its settled value in 1.99 us,
against 1.81 us from the equation above.

The drawn Ctimer is 32.06 pF at nominal (28.35 pF at the low corner), half
of it in cap_mim_m3_1 on the VDD met3 plate and half in cap_mim_m3_2 on the
met4 tops above, whose met5 plates are VDD again. The two are one gate net,
because the met4 tops that join the lower plates to the gate are the upper
plates' bottom plates. Over the clamp six strips between the via2 bands of
the drain buses hold 12.7 pF, a column beside the clamp 5.3 pF and a block
above it 14.0 pF. A met3 to met5 strip above the block, clear of the upper
plates by cap2m.11, ties their met5 to VDD. The cell leaves 2 um free at the
slot's right edge for CORE's wire, and it is 71.6 um by 162.4 um.

Glitch and power-up
-------------------

A 0.3 V glitch of 1 ns on VDD couples about 0.25 V onto the gate, under the
threshold. On the flat top Rtimer draws Vgate/Rtimer from the gate, and with
the clamp off nearly all of the gate's capacitance ties it to VDD, so the
supply carries nearly all of that current. At ss and -40 C on the schematic
of gp_clamp the flat-top supply current is 5.35 uA against 5.07 uA for
Vgate/Rtimer. On the extracted cell the supply current still carries the
displacement current of Ctimer's plates and the gate net for about 0.5 ns
after the edge (0.42 mA at 0.2 ns after it at tt), so the glitch bench reads
the last 0.4 ns of the flat top.

A 1 ms ramp of VDD lifts the gate by only about tau times the ramp rate,
a few mV in the power-up bench.

Pad cell
--------

The primary diodes Dp (p+ strips in an n-well, PAD to VDD) and Dn (n+ strips
in the substrate, VSS to PAD) are strips of 10 um with a tap finger of the
opposite type on both sides of every strip. Only edge that faces a tap
counts, at 20 mA per um, a factor of 2.5 under the edge current that
survived 8 kV in Co-Design on Broadband CMOS RF Distributed Amplifier With
On-Chip ESD Protection Circuit (sections III and IV). Each primary therefore
needs 66.7 um of tap-facing edge.

The fingers of a diode block run along y in the order tap, strip, tap and so
on, with a tap at each end, at the kit's least diffusion spacing
(difftap.3). Both long edges of every strip therefore face a tap. Every
finger holds one contact area under li, mcon and a met1 strip, and a finger
wide enough for several contact columns is contacted across its whole
width. The strips' met1 runs up to a bus across the top of the block and the
taps' met1 runs down to a bus across the bottom, so the two combs never
touch. In gp_ain the primaries' strip buses carry PAD, and each block's tap
bus joins the bottom side of its guard ring.

The edge is cheap, but the contacts on the PAD side are not. The zap current
crosses Dp's p+ anode contacts (585 Ohm a cut) and Dn's n+ cathode contacts
(185 Ohm a cut), and each contact costs PAD capacitance, while the tap
contacts cost none and are made wide (Dp's tap fingers 2.29 um, Dn's
1.61 um). The
first floorplan's strip counts and widths came from a search over strip
widths of one to five contact columns and strip counts, for the least of the
larger of the two PAD-side contact resistances with the worst PAD
capacitance, times 1.05, within 300 fF at ss and 85 C. That search took the
PAD wiring as one figure of 78 fF and CORE's as 18 fF, read from the
extracted cell, and the sizes it chose are kept as drawn
(``pad_sizing.FIRST_FLOORPLAN``). The PAD capacitance is now counted by part,
as the next subsection describes, and the second floorplan's sizes come from
the trade study.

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

PAD capacitance by part
~~~~~~~~~~~~~~~~~~~~~~~

The rows pad_cap (gp_ain) and pad_cap_top (gp_ain_top) measure PAD with
CORE open, as the padcap bench leaves it, and the parts below are counted the
same way. A load on CORE adds to the PAD capacitance through Riso.

``gasketpad/pad_cap.py`` counts the PAD capacitance part by part from the
drawing. The junctions come from the kit's diode cards at each PAD bias, as
before. Every metal part takes its unit capacitances from the extract
section of the kit's Magic tech file (``libs.tech/magic/sky130A.tech``, the
nominal variant), read by code, and its areas, edges and gaps from the
drawn cell:

- Each diode block's fingers couple to their tap fingers per um of
  tap-facing edge. A facing edge adds Magic's sidewall term on li and on
  met1, the table's figure over the gap plus the table's offset (the gaps
  are 0.43 um on li and 0.37 um on met1), and the fringe of both layers,
  which ends on the tap and on the well or substrate of the tap's net. That is 197 aF per um in
  both primaries.
- The rest of PAD's and CORE's metal is counted by what lies beneath each
  part of it: its own net's metal adds nothing, another net's metal adds the
  overlap term and the side overlap of that metal's edges, and nothing adds
  the area term to the well (VDD) or the substrate (VSS). Another net's
  metal just above counts by the overlap table too, and another net's metal
  beside it on the same layer within Magic's 8 um side halo by the sidewall
  term, in place of the facing edge's fringe. The parts so counted are the
  bond pad (its met5 and the met4 under its border), the landing and its
  drops, the strip buses, CORE's wiring in gp_ain and CORE's run in the slot.
- Riso's two contact heads count as poly over the substrate.

The parts are held to Magic's lumped capacitances of the netlists that
``signoff extract`` writes, pair of nets by pair of nets, within 15 %
(``tests/test_pad_cap.py``):

.. list-table::
   :header-rows: 1

   * - pair of nets
     - gp_ain, hand
     - gp_ain, extracted
     - gp_ain_top, hand
     - gp_ain_top, extracted
   * - PAD to VDD
     - 43.1 fF
     - 39.0 fF
     - 43.1 fF
     - 39.2 fF
   * - PAD to VSS
     - 91.5 fF
     - 80.6 fF
     - 91.5 fF
     - 80.6 fF
   * - CORE to the rails
     - 13.2 fF
     - 15.3 fF
     - 29.2 fF
     - 38.6 fF
   * - PAD to CORE
     - 0.16 fF
     - 0.21 fF
     - 0.16 fF
     - 0.21 fF

Dp's fingers alone are 31.5 fF of PAD to VDD, so Dp's edge doubled reads
91 % over the extraction and fails, and so does Dn's. CORE to the rails on the
slot is a listed miss (-24 %): CORE's run passes 0.75 um beside the clamp's
met3 to met5 plates, and the fringe of those plates' edges onto the run is
not in the parts. PAD to CORE is a listed miss too (-23 %), and the 0.05 fF
that the parts miss there were not traced to a shape. PAD's parts hold that
coupling and CORE's leave it out, so it is counted once. The plate over
metal beneath is held to a case of its own, because nothing lies under the
bond pad in either cell: gp_ain with a 6 um
met4 rail under the plate (``tests/cases/plate_over_rail.patch``), extracted
by ``signoff extract`` (``tests/cases/plate_over_rail.sh``), puts 33.37 fF
from PAD to the rail against 32.96 fF by part, about ten times what the same
area of plate gives to the substrate. With that part counted as plate over
the substrate the figure fails.

The whole PAD capacitance is held one-sided to the padcap bench at its worst
corner and bias, ss and 85 C with PAD at VDD: the extracted figure may lie at
most 5 % over the hand figure and at most 20 % under it.

.. list-table::
   :header-rows: 1

   * - PAD bias
     - gp_ain, hand
     - gp_ain, extracted
     - gp_ain_top, hand
     - gp_ain_top, extracted
   * - VSS
     - 286.5 fF
     - 277.2 fF
     - 302.3 fF
     - 300.3 fF
   * - VDD/2
     - 279.2 fF
     - 269.9 fF
     - 295.0 fF
     - 293.0 fF
   * - VDD
     - 299.6 fF
     - 290.5 fF
     - 315.4 fF
     - 313.6 fF

The extracted figures come from the padcap and padcap_top benches at ss_hot
in the sign-off run of the CI at f4a42d0;
the hand figures are printed by ``python3 -m gasketpad.slot_budget`` at the
commit of this page. On the slot the extracted figure is 0.6 % under the
hand figure, and on gp_ain 3.0 % under it. The first floorplan's old hand
figure, 284.8 fF with the wiring as one figure, is 10.1 % under the slot's
313.6 fF and fails the same check. The stretch row pad_cap_half (150 fF) is
missed at 290.5 fF. On the slot, CORE's wire down the slot (below) adds about
23 fF to CORE, which PAD sees nearly whole through Riso at 1 GHz, so the slot
reads 313.6 fF, over the 300 fF of pad_cap_top. The PAD-side contact
resistances above are the largest item of the positive zap's budget.

Riso is res_high_po_5p73 of 3.1 um, 221, 249 and 275 Ohm at the low, nominal
and high sheet. With the 50 Ohm source and 1 pF on CORE the bandwidth is
1/(2 pi (50 Ohm + Riso)(1 pF + C_core)), 478 MHz at high Riso with CORE's
parts of gp_ain. During a
positive zap CORE is held a diode drop above VDD, so at the zap's peak Riso
sees no more than the budget's 2.95 V for the diode and the path less 0.7 V,
a bound of 10.2 mA at low Riso. The section on PAD, VDD and CORE in the
positive zap (below) gives Riso's own current at the peak, 7.33 mA, and the
rating check takes the larger of the two. Both are under 11.5 mA, the rating
of 2 mA per um of width that this design sets for the poly. The zap's first
edge puts more across Riso than the bound, as that section shows.

The slot
--------

gp_ain_top holds gp_ain at the outer edge of the 75 um slot and gp_clamp
under it, toward the core. The slot's VDD rail is met4 and met5 across the
full width, from the clamp's top strip up over gp_ain's VSS and VDD met3
rails, with via3 onto gp_ain's VDD rail and onto a met3 band that joins the
top of the clamp's capacitor block. Dp's current therefore reaches the
clamp's VDD plate through the rail, the band, the block's met3 and the met3
beside the gate island. The slot's VSS rail is met4 and met5 across the full
width under the clamp's met3 rail, and met4 with via3 along both VSS trunks
feeds the clamp's sources from above. gp_ain's VSS rail reaches the clamp's
left trunk by a met1 and met2 channel 6 um wide at the slot's left edge, under
the VDD rail. CORE leaves at the inner edge on met2 along the right edge,
under the column of the capacitor. Both rails stay clear of the bond pad, its
landing and the PAD wiring. CORE's wire is 0.5 um of met2 in a 2 um channel
that gp_clamp leaves free at the right edge, and the met3 band stops 1 um
short of gp_ain's CORE metal. The slot is 20,911 um2 in the sign-off run,
against the 15,000 um2 of the stretch row slot_area.

Guard rings
-----------

Every nfet and every n+ diode must lie inside a closed p+ tap ring tied to
VSS, and every p+ diode inside a closed n+ tap ring in the n-well tied to
VDD. The ring check (``python3 -m gasketpad.ringcheck`` on one or more GDS
files, run by ``make ringcheck`` on the built cells) reads this from the GDS
that Magic writes, with the top cell flattened. A ring is a polygon of the
merged tap of its type with a hole that holds the whole device. Its licons
must leave no stretch of more than 2 um bare along some loop of the ring.
Its net is traced from the tap through licon, li and the metals and vias up
to met5, and it must carry the rail's label of the top cell. A GDS with a
layer that Magic does not write for these layouts, or with no device to
check, is refused.

The positive zap's budget
-------------------------

``zap_budget`` in ``gasketpad/slot_budget.py`` adds the PAD to VSS voltage of the
positive zap at its 1.33 A peak, item by item, on the drawn slot. Each via
and contact group is counted as drawn with all its cuts in parallel, at the
kit's Magic values per cut, and each metal run by its squares. Dp's junction
uses the kit's pd2nw_05v5 card at 85 C. The clamp carries the peak times the
1.14 model margin at ss and 85 C with Ctimer 12 % low. ``make build`` fails
when the sum is over 5.0 V.

.. list-table::
   :header-rows: 1

   * - item
     - Ohm
     - V at 1.33 A
   * - PAD to Dp's anodes (pad, via4, landing, met2, via1, met1, mcon)
     - 0.125
     - 0.17
   * - Dp's 928 anode licons
     - 0.630
     - 0.84
   * - Dp's junction
     -
     - 0.96
   * - Dp's on-resistance over 160 um of edge
     - 0.428
     - 0.57
   * - Dp's tap contacts, fingers, straps and vias to the slot's VDD rail
     - 0.202
     - 0.27
   * - VDD rail to the clamp's drains
     - 0.102
     - 0.14
   * - the clamp, VDD plate to VSS rail
     -
     - 2.05
   * - via3 from the trunks and rail to the slot's VSS rail
     - 0.001
     - 0.00
   * - total
     -
     - 4.99

The junction drop follows the kit card as ngspice applies its temperature
terms, Is(T) = Is exp((T/Tref - 1) Eg/(N Vt)) (T/Tref)^(XTI/N) for the area
part and the same with N = 1 for the edge part. A single kit diode of Dp's
area and perimeter forced to 1.33 A in ngspice gives 1.062 V at 30 C and
0.960 V at 85 C, against 1.062 V and 0.960 V from the equation. Dp's edge
part is most of its saturation current, so Dp's drop hardly depends on how
the area part is scaled, but Dn's and Dp2's do (the section on the negative
zaps).

Dp's on-resistance is the edge part of the series resistance in the kit's
three esd_rf diode cards of each type (100, 200 and 300). Fitted as
a + b/n to their resistances, with the number n in the card's name taken as
um of junction edge, it gives 68.5 Ohm um for p+ in n-well and 35.4 Ohm um
for n+ in p-well. The kit does not say what n measures, so this is an
estimate of this project.

The HBM benches
---------------

The HBM benches zap the unpowered slot from the 100 pF source at 2 kV
through 1.5 kOhm, with a series inductance that sets the rise of the
sign-off run's point (2 ns or 10 ns).
Each bench zaps one port against a return, which is node 0 of its deck, and
holds the floating rail at the return through 1 GOhm. CORE carries 1 pF to
VSS in every bench.

.. list-table::
   :header-rows: 1

   * - bench
     - zapped port
     - return
     - floating rail
     - figures
   * - hbm_ps
     - PAD
     - VSS
     - VDD
     - pad_peak_v, vdd_peak_v, core_peak_v, end_ratio
   * - hbm_pd
     - PAD
     - VDD
     - VSS
     - pad_peak_v, rail_peak_v, end_ratio
   * - hbm_rail
     - VDD
     - VSS
     - PAD
     - vdd_peak_v, end_ratio
   * - hbm_ns
     - PAD, negative
     - VSS
     - VDD
     - pad_peak_v, end_ratio
   * - hbm_nd
     - PAD, negative
     - VDD
     - VSS
     - pad_peak_v, rail_peak_v, end_ratio

The peaks of PAD, VDD and CORE are read against the return, and end_ratio
is the zapped port's last value over its peak. In the negative zaps the
source's step is -2 kV, and pad_peak_v and end_ratio read PAD's magnitude
below its return. The section on the other
positive zaps explains rail_peak_v. Each bench runs on its own copy of the
extracted gp_ain_top, in which the kit diodes are rewritten and the weakest
resistors are dropped, as described below. A run gives no figure unless its
transient reached the stop time, 1.2 us for a 2 kV zap, with the zap
current then under 1 mA.

Magic's rc extraction lumps each diode's well terminal at one point and
joins it to points across the net through the well's sheet resistance at low
injection (950 Ohm a square in the n-well, 4.4 kOhm in the p-well). On the
first layout of gp_ain_top that network put Dp's wells 4.2 Ohm from VDD, with
PAD at 9.75 V in a zap at ss and 85 C. Which points it joins also shifted
between two extractions of the same pad cell, when only the clamp beside it
had changed. An experiment on one extracted strip showed
that the lumped resistor holds the tap contacts too (a quarter of the tap
contacts raised it from 74 to 677 Ohm).

The HBM benches therefore rewrite each kit diode in their own copy of the
netlist. Each diode gets rs_int=0, every resistor at its well terminal is
dropped, and the terminal is joined to its net's port (VDD or VSS) through a
resistor of the diode's own edge. Per um of tap-facing edge that resistor
is, for p+ in n-well, the on-resistance and Dp's whole tap side of the
budget above (68.5 and 32.3 Ohm um), and for n+ in p-well the on-resistance,
Dn's tap contacts and Dn's wiring from its tap fingers to the slot's VSS
port (35.4, 87.9 and 469.3 Ohm um, from the negative zaps' budget below). The
sign-off netlist holds no node of a diode's tap metal that the join could
take instead: its reduction of Magic's network keeps the device terminals,
the ports and about a thousand internal nodes, and the nearest kept VSS node
to Dn's well terminals lies about 100 um away (read from the points of
Magic's rc extraction). So the wiring from each diode's taps to its port is
counted in the join and held to Magic's unreduced network, as below. The
PAD side of every diode stays as Magic extracted it. Dn is not forward in
the positive zaps, so the wiring moves their figures by little. Runs of
hbm_ps, hbm_pd and hbm_rail at ss and 85 C with the 2 ns rise
(``probes.zap_waves``) on the same extracted gp_ain_top, before and after Dn's
wiring joined the rewrite, moved PAD in hbm_ps from 4.5872 to 4.5873 V, PAD in
hbm_pd from 2.7732 to 2.7732 V and VDD in hbm_rail from 1.8165 to 1.8165 V,
under 0.01 % each.

Each part of the PAD to VDD path is held to a figure that does not contain
the rewrite. A DC run of the rewritten gp_ain_top at ss and 85 C, with 1.33 A
forced into PAD and VDD held at 0 V (``probes.pad_side_probe``), puts
0.772 Ohm between PAD and Dp's anode nodes against the budget's 0.756 Ohm for
the PAD side, and 0.959 V across Dp's junctions. Both are means over the
strips weighted by each strip's current, so the PAD side reads as the one
resistor that dissipates what the extracted network does. Dp's strips carry
99.6 % of the forced current.

The tap side is held to Magic's own rc network of the slot's VDD net, as
Magic wrote it before the sign-off reduced its nodes and without the rewrite
(``probes.tap_side_probe``, a DC run with 1.33 A shared equally among the
nine tap fingers and the VDD port at 0 V). Magic writes each finger's
contacts and met1 as one resistor, from a node in the n-well to the lower end
of the finger's met1, and it counts each tap licon twice, from the well to
the tap and from the tap to li. A finger's resistor is 2.488 Ohm, which is
2 x 185/174 Ohm of licons, 9.3/162 Ohm of mcons and 0.304 Ohm of met1 from
the finger's middle to its end, and the guard ring's contacts show the same
two 185 Ohm steps. The fingers read 0.259 Ohm in the run, against 0.265 Ohm
for the budget's finger items with the licon counted twice. From the
fingers' met1 to the VDD port the run reads 0.077 Ohm, against 0.0555 Ohm for
the budget's straps and vias, because Magic joins each strap to its top via1
square through 0.60 Ohm. That comparison is a listed miss. The tap licons and
mcons are also counted in the GDS (1566 and 1458 cuts, as the budget has
them), and a least-squares fit of a + b/n over all three kit cards gives
67.9 Ohm um for p+ in n-well and 33.3 Ohm um for n+ in p-well, against the
68.5 and 35.4 Ohm um that the budget takes through the 100 and 300 cards.

The on-resistance is an estimate, because the kit's diode model has none, so
the rows hbm_ps_pad_ron2x and hbm_nd_pad_ron2x repeat the zaps with it
doubled. The sign-off run gives each HBM bench the row's scale as
``SIGNOFF_DIODE_RON_SCALE`` (1 where a row sets none). The bench multiplies
the on-resistance part of each join by it, while the tap side stays as it
is, prints the scale as diode_ron_scale, and refuses a scale that is not a
positive number. At ss and 85 C with the 2 ns rise PAD reads 4.587 V with
the fitted on-resistance and 5.137 V with twice it. The rise of 0.550 V
compares with 0.571 V for the budget's 1.333 A times Dp's 0.428 Ohm of
on-resistance (the test session's zaps of ``tests/test_hbm.py``). Over the
row's three corners the sign-off run reads 5.137 to 5.251 V, worst at
ss_cold, so hbm_ps_pad_ron2x is open.

After the rewrite each bench reduces its copy to shorten the transient, in
two stated steps (``rewrite.reduced`` and ``rewrite.lumped``); the deck's
opening comments state what each took off.

- The conductance rule: every resistor whose conductance is under 1e-3 of
  the total resistor conductance at both of its nodes is dropped, with the
  totals taken on the whole netlist before any resistor is dropped. A
  dropped resistor that alone joins two parts of a net that the kept
  resistors leave apart is kept back, the strongest first, so no net is
  split. On the extracted slot the rule drops 27,367 of 42,845 resistors and
  keeps none back.
- The lumping of the clamp: Magic writes each of the clamp's 840 fingers as
  a kit nfet of its own, and each diffusion strip that two fingers share as
  one terminal of each, 5.5 Ohm apart. Fingers joined that way (a resistor
  under 10 Ohm between their terminals) lie in one row; the rows are found
  as chains, and a finger with three such neighbours, or a closed ring of
  them, is refused. Along each row every run of fingers with equal
  parameters becomes one instance with m set to its count, and the run's
  drains, gates, sources and bulks are each merged into one node, with the
  resistors between merged nodes dropped. Neighbouring fingers are mirrored,
  so the two sides are matched by their nets, and only nodes of one net are
  ever merged; the bulk stays apart from the source. On the slot the 840
  fingers become 30 instances (each row's two end fingers, whose outer
  strip is not shared, and the 82 between them).

The two steps cut one zap at ss_cold with the 2 ns rise from 65 s of one
core (7,882 circuit equations, 42,845 resistors, 874 kit devices, 671
iterations, 41.6 s of them matrix factoring) to 4.7 s (1,321 equations,
13,061 resistors, 64 kit devices, 683 iterations, 1.9 s of factoring),
measured with ngspice's rusage on this machine with three other runs beside
it, on the deck before the charge tolerance and the step's edge below. The
conductance rule alone gives 34 s, at 1e-2 it would give 30 s. The lumping
takes out the nfets' internal nodes and the fill that their terminals'
cliques cause.

Each step is checked at the corner and rise where the met zap rows have
their smallest margin (hbm_ps_pad at ss_cold, 2 ns) against the copy without
it (``python3 -m gasketpad.zap_reduction`` and ``tests/test_reduction.py``):
the conductance rule against the copy with every resistor, within 0.1 %, on
PAD's peak and end_ratio; the lumping against the rule's copy, within 0.5 %;
and the charge tolerance below against ngspice's default, within 0.1 %. In
the run of ``python3 -m gasketpad.zap_reduction`` at db3a011 the rule moves
PAD's peak by +0.001 % and end_ratio by -0.001 %, the lumping by -0.018 %
and +0.015 %, and the charge tolerance by -0.009 % and +0.009 %. The test
session runs a ten times stronger rule (1e-2) too, which the check must
catch; in a run of the earlier deck (a 10 ps step, the default chgtol) it
moved PAD by +0.14 %. VDD's peak, a figure with a wide margin (1.7 V against
5 V), moved by -1.0 % under the rule in that earlier run. On a row of eight fingers written as Magic writes
the clamp (tests/test_reduction.py), the lumped row draws the current of its
fingers within 0.001 % in a kit-model run, and the same row with each bulk
merged into its source draws 57 % more, so the bulk is never merged. The
same reduced and lumped copy serves every bench on the slot, padcap_top and
bw_top too. The DC runs above are made on the rewrite alone.

The zap benches' decks raise ngspice's charge tolerance of the time step,
chgtol, from 1e-14 C to 1e-12 C. The kit's n+ in p-well diode, as ngspice
evaluates its level 3 card, steps its charge where its forward bias crosses
half of its sidewall's junction potential (php 0.2 V, so 0.1 V): a single
diode ramped through 0.1 V carries a spike of about 0.4 mA where its
charging current is 2.2 uA (``tests/test_hbm.py``). In a negative zap Dn is
driven forward through that point with nothing but junction capacitance on
PAD, and at the default chgtol every run stopped near 11 ps with a time step
too small at a diode's node: at trtol of 1, 2 and 3, with trapezoidal
integration and with more Newton iterations. At the default trtol of 7 the
zaps at ss_hot ran and those at ss_cold and ff_cold stopped the same way,
and that trtol would have moved the positive zap by -0.8 % at ss_hot. With chgtol at 1e-12 C they run
through, and the positive zap at ss_cold moves by -0.006 % on PAD's peak.

In the sign-off run the positive zap puts PAD at 4.43 to 4.70 V over the
corners and both rises, highest at ss_cold with the 2 ns rise, 0.30 V under
the budget's 4.997 V. The budget is higher because it takes the clamp with
Ctimer 12 % low and with the model margin, where the locked corners pair ss
with high capacitors.

The other positive zaps
-----------------------

The same budget splits at the slot's VDD rail into the two other positive
zaps. When PAD is zapped against VDD (hbm_pd), only the part up to the VDD
rail carries the current: the PAD side, Dp's junction, its on-resistance and
its tap side. When VDD is zapped against VSS (hbm_rail), only the rest does:
the rail down to the clamp, the clamp and the VSS rail. The PAD to VSS budget
is their sum, and ``checked_zap`` holds each of the three against 5.0 V.

.. list-table::
   :header-rows: 1

   * - zap
     - budget, V
     - bench at ss_hot, 2 ns, V
     - sign-off run, V
   * - PAD to VDD, PAD over VDD
     - 2.806
     - 2.773
     - 2.67 to 2.99
   * - VDD to VSS, VDD
     - 2.190
     - 1.817
     - 1.65 to 1.82

The bench figures are ``probes.zap_bench`` runs of hbm_pd and hbm_rail on
the extracted gp_ain_top at ss and 85 C with the 2 ns rise, which
``tests/test_slot.py`` holds to the budgets one-sided: each budget must read
at or above its bench point and at most 25 % above it. The hbm_pd bench
joins Dp's wells to VDD through the budget's own on-resistance and tap side
(0.630 Ohm, 0.84 V at the peak), so that part is taken out of both figures
before they are compared. The sign-off run's
ranges cover the five corners and both rises. The VDD to VSS budget is
20.6 % over its bench point, because it takes the clamp with Ctimer 12 % low
and with the 1.14 model margin, which holds the bin derating that the kit's
mode does not take at 0.18 um. That is inside the one-sided check. With
Ctimer 12 % high and no margin, as at the bench's corner, the same equation
gives the clamp 1.841 V and VDD 1.984 V, 9 % over the bench, and the tests
hold that figure to the bench too, with the clamp's drop halved (0.59 of the
bench) as the neighbour that must fail.

In the zap from PAD to VDD the floating VSS is lifted above VDD, so VDD
minus VSS stays negative over the whole run in the sign-off run's waveforms,
down to -0.185 V at ff_cold with the 2 ns rise. The hbm_pd bench therefore
prints the largest magnitude of VDD minus VSS as rail_peak_v, which is 0.136
to 0.185 V.

In the zap from VDD to VSS at ff_cold, VDD falls to 1.27 V at 0.4 us and then
creeps back to 1.41 V at 1.2 us as Rtimer discharges the gate and the clamp
lets go, with the zap current already under 1 mA. The creep is bounded by
the charge left on the 100 pF source (about 1.9 V), and the window row reads
0.85 there against its 0.95.

PAD, VDD and CORE in the positive zap
-------------------------------------

In the zap from PAD to VSS (hbm_ps) VDD floats, and the zap current reaches
it through Dp before the clamp takes it to VSS. VDD's peak is therefore the
rail part of the budget at the same current, as in the zap from VDD to VSS,
and PAD's peak is the whole budget:

.. math::

   V_{VDD} = I (R_{rail} + R_{VSS}) + V_{clamp}(I),
   \qquad V_{PAD} = V_{VDD} + I R_{PAD,VDD} + V_{Dp}(I)

CORE follows PAD through Riso and is held above VDD by the secondary diode
Dp2, which carries Riso's current. Dp2's drop is its kit junction at that
current (the pd2nw_05v5 card at 4.0 um2 and 8.2 um of perimeter) and its own
series resistance. That resistance is its 35 anode licons, the 68.5 Ohm um
of on-resistance over its 5.0 um of tap-facing edge and its 14 tap licons,
43.6 Ohm in all:

.. math::

   V_{CORE} = V_{VDD} + V_{Dp2}(I_{iso}) + I_{iso} R_{Dp2},
   \qquad I_{iso} R_{iso} = V_{PAD} - V_{CORE}

``pad_zap`` in ``gasketpad/slot_budget.py`` solves the two together by bisection.
Note that VDD, and with it the clamp, drops out of Riso's current, which is
set by Dp and its path against Dp2 and its resistance. At the budget's corner
(ss and 85 C, Ctimer 12 % low, the clamp with the 1.14 model margin, Riso at
its low sheet) the equations give VDD 2.190 V, Dp2's junction 0.871 V, CORE
3.381 V and 7.33 mA in Riso. ``python3 -m gasketpad.slot_budget`` prints them as
zap_vdd_v, zap_dp2_junction_v, zap_core_v and riso_zap_ma, and the bound
above as riso_bound_ma.

For a bench point, ``bench_budget`` takes the budget at the bench's process
and temperature, with Ctimer at the corner's capacitors and the clamp without
the model margin. The same equations then follow the corner.

.. list-table::
   :header-rows: 1

   * - figure
     - hand, budget's corner
     - hand, bench's corner
     - hbm_ps
     - corner
   * - PAD, V
     - 4.997
     - 4.791
     - 4.587
     - ss_hot
   * - VDD, V
     - 2.190
     - 1.984
     - 1.815
     - ss_hot
   * - CORE, V
     - 3.381
     - 3.241
     - 3.070
     - ff_cold
   * - Riso's current at the zap's peak, mA
     - 7.33
     - 7.21
     - 7.21
     - ff_cold

The hbm_ps figures come from two ``probes.zap_waves`` runs of hbm_ps on the
extracted gp_ain_top with the 2 ns rise, at ss_hot and at ff_cold, which
``tests/test_zap_hand.py`` runs once. PAD and VDD are held to their hand
figures one-sided (the hand figure at or above the bench and at most 25 %
above it), CORE within 20 % either way. The PAD figure is held to the budget
itself (4.997 V against 4.587 V, +8.9 %), and the others to the hand figures
at the bench's corner. Dp's junction left out reads 12 % under the bench and
fails. VDD's worst corner in the sign-off run is
ss_hot and CORE's is ff_cold (3.070 V), so each is compared at its row's worst
corner. The bench's current in Riso is PAD less CORE at the time of the
largest zap current (1.590 V), over Riso at the low sheet. A DC run of one
res_high_po_5p73 of 3.1 um under the ff_cold model header gives 209 Ohm,
because the kit's head is 12.5 % low at the low corner and its body falls by
0.51e-3 per K, so the current in the resistor is about 6 % over the figure in
the table. The hand current takes the full 1.33 A, where the
bench peaks at 1.30 A after the source's own decay.

Each check has a neighbour that it must fail, and does. PAD taken as the
budget without its rail part reads 39 % low, and VDD with the clamp's drop
halved 41 % low. CORE with Dp2's junction left out reads 25 % low at ff_cold.
At ss_hot the same fault reads only 15 % low, because Dp2's drop is 0.26 V
smaller there, so CORE is compared at ff_cold. Riso doubled halves its
current (45 % low), and Riso's current with CORE less PAD in place of PAD less
CORE is negative and refused.

The HBM rewrite puts 100.8 Ohm um between each p+ diode's well and VDD, which
is Dp's on-resistance and tap side from the budget over Dp's edge. The PAD
figure and Riso's current therefore hold that part of Dp's path (0.63 Ohm,
0.84 V at 1.33 A) as both sides share it, and test the rest of the path. The
CORE figure takes Dp2's own series resistance, not the rewrite's 20.2 Ohm
over Dp2's edge. The two share only the on-resistance per um, 13.7 Ohm at
Dp2 or 0.10 V at 7.2 mA.

Riso's largest current is not at the zap's peak but on its first edge. For
the first 0.15 ns the clamp is still off, and the rising current charges VDD
to 1.65 V and PAD to 3.0 V while the bench's 1 pF on CORE holds CORE near
0.7 V behind Riso. The clamp then turns on and VDD falls back to 1.27 V. With
the source's step rising in 10 ps, PAD less CORE reached 2.29 V at ff_cold,
10.38 mA at Riso's low sheet and 10.96 mA in the kit's 209 Ohm, against
1.59 V at the peak: over the 10.20 mA bound, which the rating check takes,
but under the 11.46 mA rating. Since the step rises in 100 ps, which the
negative zaps need, the same run reads PAD at 3.16 V and VDD at 1.64 V on
that edge, and PAD less CORE at 2.21 V (0.17 ns), 10.02 mA at Riso low and
10.57 mA in 209 Ohm, against 1.59 V (7.21 mA) at the peak. The bound now
covers it with 1.8 % to spare, a margin that rests on how the source's step
is modelled, so ``test_rating_figure_covers_the_largest_simulated_current``
passes. No hand figure covers this edge yet, and the hand current held to
the largest simulated current stays a listed miss of
``tests/test_zap_hand.py``. Only ss_hot and ff_cold with the 2 ns rise were
read for this edge.

The negative zaps
-----------------

In the negative zaps PAD is pulled below its return, and Dn carries the
current from VSS through its tap fingers, its junction and its cathode
strips to PAD. In hbm_ns the return is VSS and VDD floats. In hbm_nd the
return is VDD and VSS floats, so the current first runs down the VDD rail
and through the clamp to VSS, as in the zap from VDD to VSS, and then through
Dn. Their figures are the largest magnitude of PAD below VSS and below VDD.
``negative_budget`` in ``gasketpad/slot_budget.py`` adds both item by item at
the 1.33 A peak on the drawn slot, with Dn's junction at 85 C and, for
hbm_nd, the rail part of the positive zap's budget (the clamp with Ctimer
12 % low and the model margin at ss and 85 C). ``python3 -m
gasketpad.slot_budget`` prints each item as negative_zap_ohms and the sums
as negative_zap_pad_under_vss_v and negative_zap_pad_under_vdd_v.

.. list-table::
   :header-rows: 1

   * - item
     - Ohm
     - V at 1.33 A
   * - Dn's wiring from the VSS port to its tap fingers' met1
     - 3.911
     - 5.21
   * - Dn's 812 tap licons and 756 tap mcons
     - 0.733
     - 0.98
   * - Dn's on-resistance over 120 um of edge
     - 0.295
     - 0.39
   * - Dn's junction
     -
     - 0.95
   * - Dn's PAD side, cathode contacts to PAD
     - 1.439
     - 1.92
   * - PAD below VSS (hbm_ns)
     -
     - 9.45
   * - the rail part, VDD port to VSS (positive budget)
     -
     - 2.19
   * - PAD below VDD (hbm_nd)
     -
     - 11.64

Both budgets are far over the 5.0 V of hbm_ns_pad and hbm_nd_pad, and Dn's
wiring to VSS is the largest item. The build does not stop on them, because
the negative zaps are open in the pending list, but the pad cell's redraw must
cut that wiring to a fraction of its 3.9 Ohm.

Dn's wiring
~~~~~~~~~~~

The tap fingers' met1 runs down into the tap bus, which joins the ring's
bottom side, and a met1 strap of 1 um at the ring's right corner runs 10 um
down across gp_ain's VDD rail to its VSS rail, where a via stack of the
strap's width takes it up to met3. gp_ain's VSS rail (met3, 6 um) runs
53 um to the 6 um met1 and met2 channel at the slot's left edge, which runs
76 um down to the clamp's left trunk (met2 and met3, with met4 of the slot
over it), and the trunk reaches the slot's VSS rail and its port. Each via
group is counted as drawn, all its cuts in parallel, and each metal by its
squares, with these rules:

* the fingers and the tap bus are fed evenly along their length, so each
  counts a third of its run (the bus from the farthest finger to the strap);
* the strap counts from the rail's top edge to the ring, and its met1 over
  the via stack a third of the stack's height;
* the rail counts from the strap's middle to the channel's edge, the channel
  from the rail to the trunk's top with met1 and met2 in parallel, and the
  trunk down to the slot's VSS rail with met2, met3 and met4 in parallel;
* the port is read at the middle of its met5, where Magic places its node,
  which is node 0 of hbm_ns.

.. list-table::
   :header-rows: 1

   * - part
     - budget, Ohm
     - rc network, Ohm
   * - tap bus to the strap
     - 0.329
     - 0.31
   * - strap and its via stack
     - 1.901
     - 2.11
   * - gp_ain's VSS rail to the channel
     - 0.414
     - 0.50
   * - channel with its vias
     - 0.849
     - 0.83
   * - trunk and the slot's VSS rail to the port
     - 0.377
     - 0.07
   * - tap fingers' met1 to the port
     - 3.870
     - 3.822

The last column comes from a DC run of the VSS net of Magic's rc network of
gp_ain_top, as Magic wrote it before the sign-off reduced its nodes and
without the HBM rewrite (``probes.tap_side_probe`` with diode dn), with 1.33
A shared equally among the seven tap fingers' nodes in the p-well and the
VSS port at 0 V. The parts are read from the node voltages of the same
network in a second run that wrote out every node, at the strap's ends, the
rail's ends and the channel's foot. The whole wiring agrees within 1.3 %,
but the parts do not. Magic joins the via3 blocks along the trunk's met4 to
each other through resistors of a few milliohm over up to 70 um, so the
trunk and the slot's VSS rail read under a fifth of what their sheets give,
while the strap's stack and the rail read more than the rules give. The
comparison therefore holds the sum, which the benches see. Each finger's
resistor in the network is its tap licons counted twice, from the well to
the tap and from the tap to li (the same as for Dp), its mcons and half its
met1, 10.62 Ohm. The fingers read 1.396 Ohm in the run against 1.495 Ohm for
the budget's tap licons taken twice, its tap mcons and the fingers' met1.

Magic writes the strap's run as three resistors from one node on it, to the
ring, into the tap bus and down into its via stack. With these doubled in a
copy of the network, as for a strap of half the width, the run reads 5.920
Ohm, and the budget's 3.870 Ohm is 35 % low. The tests hold the budget
within 10 % of the drawn network (3.870 against 3.822 Ohm, +1.3 %), and they
fail it against the narrowed strap, with the strap, the channel or the met3
rail to the channel doubled (the last +12.1 %, which moves hbm_ns from
9.147 to 9.668 V at ss_hot) and with the strap left out.

Dn's PAD side
~~~~~~~~~~~~~

Dn's PAD side holds the pad, the landing and its vias that Dp's PAD side
holds, the met2 and via1 of Dn's own strip bus, the strips' met1 and mcons
and the 348 cathode licons (0.532 Ohm), as Dp's. A DC run of the PAD net of
Magic's rc network (``probes.cathode_side_probe``, 1.33 A shared equally
among the six cathode nodes and PAD at 0 V) puts 1.484 Ohm between PAD and
Dn's cathodes, of which 1.396 Ohm are the strips' own resistors, 8.38 Ohm
each. Without the term below, Dn's items add up to 0.811 Ohm.

The missing term is the li under Dn's mcons. Dn's strips are 0.59 um wide,
so they hold two columns of licons and one column of mcons. Magic joins a
strip's licon area at one node in its middle, but it reads a single column
of mcons back from the GDS as separate squares, so the li (12.8 Ohm a
square, 0.51 um wide) carries the strip's current along the strip to them.
The budget counts this as a ladder from the middle: 9.0 Ohm of li between
neighbouring mcons and 9.3 Ohm in each mcon, which gives 4.11 Ohm a strip
against 0.34 Ohm for its 27 mcons in parallel. One Dn strip drawn alone and
extracted in Magic, once from its own layout and once after a round trip
through GDS, read 4.84 and 8.56 Ohm from its bus to its cathode, 3.71 Ohm
more after the round trip, against 3.77 Ohm for the ladder less the mcons.
The same strip at Dp's 1.27 um, with three mcon columns, read the same both
ways. The term is therefore one of the extracted network, which the benches
simulate. In silicon the licons lie along the whole strip and the li carries
the current only across it.

With the ladder the budget gives Dn's PAD side 1.439 Ohm, 3.1 % under the
run. The tests hold it within 20 %, and fail it with the ladder left out or
doubled and with Dp's PAD side in its place.

Dn's junction
~~~~~~~~~~~~~

Dn's junction is the kit's pw2nd_05v5 card at its area and perimeter. Its
saturation current is larger than Dp's, and its area part is as large as
its edge part, so the card's temperature terms matter in full. ngspice
takes the emission coefficient in the area part's terms and not in the edge
part's, and ``pad_sizing.junction_v`` now does the same. Single kit diodes
of Dn's size forced to 1.33 A give 1.0377, 1.0022 and 0.9470 V at -40, 30
and 85 C against 1.0375, 1.0020 and 0.9468 V from the equation, and the
same check holds for Dp. The equation with the emission coefficient in
neither term, which fits Dp because its edge part dominates, puts Dn 23 mV
low at 85 C and Dp2 10 mV high at -40 C and 7.2 mA, so the hand CORE of the
positive zap at ff_cold moves from 3.252 to 3.241 V with it. At -40 C Dn's junction is 0.09 V higher, and so is the hbm_ns
budget, because Magic's resistors do not change with temperature.

Against the benches
~~~~~~~~~~~~~~~~~~~

``tests/test_negative_budget.py`` holds both budgets to hbm_ns and hbm_nd
runs at ss and 85 C with the 2 ns rise, one-sided: each budget, with the
rewrite's part (below) taken out of both figures, must read at or above its
bench point and at most 25 % above it. PAD below VSS reads 2.865 against
2.562 V (+11.8 %) and PAD below VDD 4.850 against 4.368 V (+11.0 %), and
VDD over VSS under the zap against VDD 1.984 against 1.813 V. A doubled
junction, the PAD side left out, Dn's cathode licons left out, the clamp
left out and the clamp halved (0.90 of the bench) each fail. The rewrite
joins Dn's wells to VSS through the
budget's own on-resistance, tap contacts and wiring (4.94 Ohm, 6.59 V at
1.33 A), so that part must be taken out of both figures before they are
compared, as for hbm_pd. The rest is Dn's junction and PAD side (2.87 V),
which the rewrite leaves as Magic extracted it. The wiring itself is held
by the rc network run above, which holds no rewrite. A DC run of the
rewritten gp_ain_top at ss and 85 C with 1.33 A pulled out of PAD, VSS at
0 V and VDD on 1 GOhm (a scratch deck, not a bench of this project) puts PAD
9.382 V below VSS against the budget's 9.451 V, and 2.797 V against 2.865 V
(+2.4 %) with the rewrite's part taken out of both. A transient deck of the
same copy with VDD at 0 V, VSS on 1 GOhm and 1.33 A pulled out of PAD after
a ramp of 2 ns, read at 50 ns, puts PAD 11.251 V below VDD and VSS 1.868 V
below it, against 11.435 and 1.984 V for the budget at the deck's corner
(Ctimer 12 % high and no model margin), and 4.665 against 4.849 V (+3.9 %)
with the rewrite's part taken out. That deck ran with ngspice's default
integration. With the HBM benches' gear integration and trtol of 1, the
same deck and one with the HBM source at -2 kV stopped near 10 ps with a
timestep too small at one of Dp's well nodes.

Static leakage
--------------

Powered and idle, the slot leaks through the reverse-biased primaries and
secondaries and through the clamp, whose gate Rtimer holds at VSS. The leak
bench (``python3 -m gasketpad.benches leak``) holds VDD at the corner's
supply and PAD, in turn, at VSS, VDD/2 and VDD by a voltage source. CORE
carries its 1 pF and nothing else, so at DC it follows PAD through Riso and
the secondaries see PAD's bias. Each bias is one operating point. The bench
prints the current into PAD and into VDD at each bias, signed, as
pad_a_vss, pad_a_half, pad_a_vdd and the same for vdd_a, and the largest
magnitude of each node as pad_ua and vdd_ua for the rows and as pad_a and
vdd_a in A. PAD's current is negative where it leaves the slot, at the VSS
bias through Dp. The rows leak_pad and leak_vdd hold at every corner at
-40, 27 and 85 C, 15 runs.

The bench runs on the copy of the extracted slot that the other benches on
the slot take, with rs_int=0 on each kit diode (finding 1 of the design
review), its weakest resistors dropped and its clamp fingers lumped by row.
``python3 -m gasketpad.zap_reduction`` runs it at ff and 85 C, where both
rows are largest, on that copy and on the whole rewritten netlist, and every
current agrees within 0.0002 % (limit 0.1 %). abstol is 1e-15 A, because the
currents at -40 C are a few pA and the default abstol is 1 pA.

A run gives no figure unless its log shows that each bias found its own
operating point. Each op must leave a new plot (op1, op2 and op3, in the
biases' order), the log must hold no singular matrix, failed gmin or source
stepping, iteration limit or transient fallback, PAD must sit within 1 uV of
its bias, and each current must be printed once as a finite number. The
transient fallback matters, because ngspice then prints figures as if the
operating point had been found. A cell with a node that has no DC path
(``tests/cases/leak_no_dc.spice``) gives such a log, and the bench refuses it.

Hand figure
~~~~~~~~~~~

``python3 -m gasketpad.leak`` prints the hand figure. Every diode strip
of the drawn pad cell takes its kit card's saturation current at its area and
perimeter, Js A and Jsw P with the temperature terms of the section on the
positive zap's budget, times 1 - exp(-V/(N Vt)) for its reverse bias V. The
card's js, jsw, n, eg, xti and tref are read from the kit's
``libs.tech/combined/continuous/models_diodes.spice``, which every corner of
the model library includes, and they equal the figures in
``gasketpad/pad_sizing.py``. ngspice places its gmin of 1e-12 S across every
junction, and neither the kit nor the bench changes it, so each diode also
carries 1e-12 S times its reverse bias. The clamp's current is its 840
fingers times the drain current of one nfet_01v8 finger of 7 um by 0.18 um in
the kit's model at the corner, with its gate, source and bulk at 0 V and its
drain at VDD. The finger carries its share of a shared drain strip as Magic
extracts it (1.015 um2 and 7.29 um), so its drain junction and that
junction's gmin are in the figure.

The table gives the largest magnitude of each row at each process and
temperature, the bench from the sign-off run of the two-core CI at c96c10d
and the hand figure from ``python3 -m gasketpad.leak`` on the same commit.
The cold and hot corners of a process share their supply, and the rows set
the temperature, so each line stands for both.

.. list-table::
   :header-rows: 1

   * - process, supply
     - temperature, C
     - PAD, bench, pA
     - PAD, hand, pA
     - VDD, bench, nA
     - VDD, hand, nA
   * - tt, 1.80 V
     - -40, 27, 85
     - 16.20, 16.30, 189.5
     - 16.20, 16.30, 189.5
     - 1.536, 3.338, 49.80
     - 1.534, 3.336, 49.80
   * - ss, 1.62 V
     - -40, 27, 85
     - 14.58, 14.68, 187.9
     - 14.58, 14.68, 187.9
     - 1.380, 2.394, 32.11
     - 1.378, 2.392, 32.11
   * - ff, 1.98 V
     - -40, 27, 85
     - 17.82, 17.92, 191.1
     - 17.82, 17.92, 191.1
     - 1.699, 5.773, 95.48
     - 1.697, 5.771, 95.47

Both rows are met with a wide margin, at 191 pA and 95.5 nA (ff and 85 C)
against 1 uA. At 85 C Dp's edge part carries most of PAD's current (173 pA
of junction current at the VSS bias, 17.8 pA of gmin), and Dn with Dn2
gives 84.9 pA at the VDD bias (70.9 pA of junction current, 13.9 pA of
gmin). VDD's current is the clamp's
subthreshold current, 95.3 nA at ff. At 27 C and -40 C the junctions give
0.13 pA and 7 aA, and both benches and hand read ngspice's gmin: 1.98 pA for
each of the nine p+ diodes at ff, and 1.66 nA across the 840 clamp drains.
The figures there are an upper bound that the simulator sets, not the
junctions' leakage. In a scratch copy of the bench's deck at ff and -40 C with
gmin set to 1e-20 S (not a bench of this project), PAD read 0.52 aA at the
VSS bias, against 0.34 aA of junction current and 0.18 aA of that gmin, and
VDD read 17.8 pA, the clamp's own subthreshold current.

``tests/test_leak.py`` holds each of the six signed currents of the bench at
ff and 85 C within 10 % of the hand figure. They agree within 0.13 %. The
check fails with Dn left out of the hand figure (PAD's current at the VDD
bias then reads 12 times too low), with Dn's area doubled (-14.9 % at the
VDD bias, +16.7 % at VDD/2), with Dp's edge doubled (-61 % at VDD/2), with
the VSS and VDD biases swapped and with one clamp finger in place of 840.
Dp's area part is 0.2 % of its reverse current, so doubling Dp's area moves
PAD by 0.4 % at most, and that case is a listed miss. At -40 C the test
compares the bias where each node leaks most, PAD at VSS (17.82 pA on both)
and VDD with PAD at VSS (1.699 against 1.697 nA). There the hand figure's
junction part is under a millionth of its gmin part, so the comparison holds
the count of junctions and their bias, not the junctions themselves. What
limits it beyond gmin is rounding in the metal network. The currents of a few
pA are differences of node voltages of about 2 V across resistors of a few
milliohm, and the bench reads PAD at the VDD bias 0.2 pA (1.4 %) above the
hand figure at ff and -40 C on the reduced copy and on the whole netlist.

The kit's simulator mode matters for the clamp. The same deck at ff and
85 C run without ``ngbehavior=hsa`` (a scratch run with that line taken out
of the run's ``.spiceinit``) gave VDD 78.1 nA against 95.5 nA in the kit's
mode, 18 % less, and PAD's currents unchanged to the printed digits.

The slot's two n-wells, Dp's (555 um2) and Dp2's (36 um2), also form
junctions with the substrate at VDD. Magic extracts no device for them and
the kit holds no card for an n-well in p-substrate, so neither the bench nor
the hand figure holds them.

Planted faults of the clamp
---------------------------

Two faults guard the clamp in the sign-off run's faults check. Each is a
patch in ``tests/faults/`` that the check applies to a copy of the project,
which then builds, extracts gp_ain_top and runs the hbm_ps_pad row alone.

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch draws
     - PAD in hbm_ps, V
   * - clamp_width_tenth
     - the n+ diffusion of one of the ten rows only, so 84 of the 840 fingers form transistors
     - 8.18 to 9.62 (ff_hot, 2 ns)
   * - timer_cap_open
     - no capm or cap2m plate and no capacitor contact, so no part of Ctimer couples the gate to VDD
     - 6.99 to 8.71 (ff_cold, 2 ns)

Both patches leave the zap budget as it is, because the budget is drawn from
the sized clamp and the wiring, which they do not touch. A tenth of the
fingers cannot be drawn as one row (the array pairs its rows about the drain
buses), and a smaller array makes the capacitor block above it taller, which
puts the budget over 5.0 V and stops the build.

Opening Ctimer at the gate islands' via3 was tried first. Rtimer reaches the
gate only through the met4 of Ctimer's plates and straps, so that patch
leaves the clamp's gate with no DC path. ngspice then reports failed gmin and
source stepping before it finds the operating point by a transient, and the
bench refuses every run on those lines, so the fault is not caught. Read from
the waveforms that those runs left, PAD reached 7.7 to 8.3 V. The planted
fault removes the plates instead, which leaves the gate on Rtimer.

The HBM metal rule on the zap paths
-----------------------------------

Every conductor of every zap path must carry the zap's 1.33 A peak within the
metal rule of the section on the array and metal above, 1.33 A in 20 um of
0.845 um metal, or 78.9 mA per um2 of cross-section. A conductor on layer L
of width w therefore carries at most 78.9 mA/um2 times the thickness of L
times w. The thicknesses are those of the kit's process stack (li 0.10 um,
met1 and met2 0.36 um, met3 and met4 0.845 um, met5 1.26 um), so 1 um of met1
carries 28.4 mA and 1 um of met3 66.7 mA.

``gasketpad/metal_rule.py`` walks the path of each zap mode on the drawn
gp_ain_top and gives every conductor and every contact or via array on it
the current it carries at the peak. The modes are those of the specification:

.. list-table::
   :header-rows: 1

   * - zap
     - path
   * - PAD to VSS
     - PAD, Dp, VDD, the clamp, VSS
   * - PAD to VDD
     - PAD, Dp, VDD
   * - VDD to VSS
     - VDD, the clamp, VSS
   * - PAD below VSS
     - VSS, the left trunk, the VSS channel, gp_ain's VSS rail, Dn's strap, Dn, PAD
   * - PAD below VDD
     - VDD, the clamp, VSS, then the same path as PAD below VSS

The rule that sets each current is written beside the conductor in the code
and printed with it. The common cases are these:

.. list-table::
   :header-rows: 1

   * - conductor
     - current at the peak
   * - a diode's strip finger, fed from its bus at one end
     - its strip's share of the diode's current, at that end
   * - a tap finger
     - one strip's share between two strips, half of it at the end of the block
   * - straps side by side
     - the share of each strap's width
   * - a rail, channel or trunk fed at one end
     - the whole current that it passes on
   * - a bus fed along its length and drained along the same length
     - the whole current, across the bus's length
   * - the clamp's source sheets and trunks
     - half at each trunk, or all of it toward the left trunk when PAD is below VDD
   * - the clamp's drain and source strips
     - two fingers' current, the clamp's current over its drain strips

Dp and Dn are each taken to carry the whole zap current, Riso's 7 mA
included. Every width is read off the drawn layout along a line across the
conductor where its current is largest, summing each layer drawn there, and
a class of equal conductors (the fingers of a diode, the strips of the
clamp) is judged by its worst member. Note that where a current has a
second way round (the ring's other sides beside Dn's tap bus, the right trunk
and the source sheets beside the left trunk) the rule takes the whole
current on the first way, which errs on the safe side.

A search of the kit's own files on this machine (its Magic, KLayout and
ngspice set-ups and its primitive library) finds no current per cut and no
current density, so the cut rule is this project's own, derived from the
metal rule. A cut's current leaves it through the metal
around it, a ring as long as the cut's perimeter and as thick as the metal.
The rule is applied to that ring in the thinner of the two layers that the
cut joins (li for licon and mcon, whose lower side is silicided diffusion or
li). It has not been compared with a measurement.

.. list-table::
   :header-rows: 1

   * - cut
     - size, um
     - thinner metal
     - current per cut, mA
   * - licon
     - 0.17
     - li
     - 5.36
   * - mcon
     - 0.17
     - li
     - 5.36
   * - via1
     - 0.15
     - met1
     - 17.0
   * - via2
     - 0.20
     - met2
     - 22.7
   * - via3
     - 0.20
     - met3
     - 53.3
   * - via4
     - 0.80
     - met4
     - 213

Each array's cuts are counted on the drawing as Magic places them, and the
array carries at most its cuts times the current per cut.

The conductors and arrays over the rule today stand in
``signoff/metal_over_rule.txt``, each with its ratio of current to capacity
rounded up to the hundredth, and each has a row ``unbuilt:metal:NAME`` in
``signoff/pending`` with the same ratio. ``python3 -m gasketpad.metal_rule
--write`` writes both. ``make build`` and ``make metalcheck`` fail unless
the list holds exactly the drawn conductors and arrays over the rule, name by
name and ratio by ratio, so a ratio that grew, one that fell, a conductor
that now meets the rule and a listed name that is not drawn all fail until
the generator writes the list anew (``make layouts`` builds without the check, as the planted faults of the
ring check and of the via2 do before their own command). The
ratios below are printed by ``python3 -m gasketpad.metal_rule`` on the commit
that carries this page.

.. list-table::
   :header-rows: 1

   * - entry
     - ratio
     - drawn
     - width that meets the rule
   * - dn_vss_strap
     - 46.94
     - 1 um of met1
     - 46.9 um of met1, or 23.5 um of met1 and met2
   * - dn_tap_bus
     - 21.24
     - 2.21 um of met1 at the strap
     - 46.9 um of met1
   * - dn_cathode_fingers
     - 13.73
     - 0.57 um of met1
     - 7.8 um
   * - dn_tap_fingers
     - 5.47
     - 1.43 um of met1
     - 7.8 um
   * - dp_anode_fingers
     - 4.69
     - 1.25 um of met1
     - 5.9 um
   * - vss_channel
     - 3.91
     - 6 um of met1 and met2
     - 23.5 um
   * - dn_strap_via2
     - 3.67
     - 16 cuts
     - 59 cuts
   * - ain_vss_rail
     - 3.33
     - 6 um of met3
     - 20 um
   * - dn_strap_via1
     - 3.26
     - 24 cuts
     - 79 cuts
   * - dp_tap_fingers
     - 2.78
     - 2.11 um of met1
     - 5.9 um
   * - dp_vdd_straps
     - 2.61
     - nine of 2 um of met1
     - 47 um in all
   * - dn_pad_met2, dn_strip_bus
     - 2.60
     - 18.05 um of met2, of met1
     - 47 um
   * - dn_cathode_mcon
     - 1.53
     - 27 cuts on each finger
     - 42 cuts
   * - clamp_left_trunk
     - 1.36
     - 6 um of met2, met3 and met4
     - 8.2 um
   * - dp_pad_met2, dp_strip_bus, dp_tap_bus
     - 1.34
     - 35.09 um of met2, of met1
     - 47 um

The VSS- and VDD-side entries cost no PAD capacitance to widen: Dn's VSS strap
and its via stack, the VSS channel, gp_ain's VSS rail, the tap fingers, the
tap buses, Dp's straps and the clamp's left trunk. The strap and the channel
cross the slot's met3 (gp_ain's VDD rail, and the band beside the channel),
so they can grow on met1 and met2 only. The PAD-side entries (the strip
fingers, strip buses, the met2 from the landing and Dn's cathode mcon) add
PAD capacitance as they grow.

The cut check holds an array as a whole. With the via2 between the VSS
channel and gp_ain's VSS rail drawn as one block of four cuts in place of 16
blocks (the planted fault ``tests/faults/vss_channel_via_one_block.patch``)
that array is at 14.67 times the rule, and the build stops on it. With 21
consecutive via1 blocks removed from one of the clamp's source buses (640 of
gp_clamp_fet's 661 blocks left), the 81 cuts left on that bus are at 0.19 of
the rule, so the check passes it. The current that the missing blocks would
have carried then runs along the bus to the cuts that remain, and the rule
does not follow that.

The second floorplan's trade study
----------------------------------

``gasketpad/plan.py`` holds the hand model of a planned point of the second
floorplan, which is not drawn: Dp and Dn side by side in their rings wholly
under the bond pad, a via stack from the plate on every strip along its
length (one column of via1 to via3 on 0.32 um of met2 and met3, one of via4
on 1.18 um of met4), two mcon columns on every finger, the tap fingers on
stacked met1 to met3 straps straight out to the slot's rails, and the clamp
in one of three orders (in an abutted slot of its own, toward the die edge
with rails beside the pad, or between the pad and the core edge as today).
It gives each zap item by item at ss and 85 C with 1.33 A, the on-resistance
scale at which every zap reaches 5.0 V, and the metal and cut rule on every
conductor and cut array of the planned paths. The clamp comes from
``slot_budget.planned_clamp``, laid out at the planned rows and trunks with
Ctimer following the rows, so its coupling stays at today's, and its source
allowance scaled with the drawn array. ``pad_cap.planned_parts`` gives the
planned PAD capacitance by part: the fingers' coupling with the stacks'
sidewall terms beside the straps on met2 and met3, the plate over the straps
and over the substrate, CORE's run per um at the narrowest met2 for Riso's
rating (82.6 aF per um), and today's secondaries and CORE wiring.

``python3 -m gasketpad.pad_study`` searches that model over the strip counts,
lengths and contact columns of both primaries, their tap fingers' contact
columns, the clamp's rows and trunks and the three orders, and writes
``doc/pad_study.rst`` with the commit it ran at. A point is accepted when
every zap stays at or below 4.8 V, the PAD capacitance at or below 285 fF,
every conductor and cut array within the rule, and both blocks fit under the
plate. No point is accepted. Of the points that meet every zap at 4.8 V, the
rule and the fit, the least PAD capacitance is 386.8 fF (Dp 8 strips of
10 um at four columns, Dn 6 of 10 um at four, 20 rows with 12 um trunks, the
clamp between the pad and the core edge), and those that also reach twice
the on-resistance start at 431.2 fF. With PAD at VSS, where that point is
worst, the junctions take 195 fF of it (Dn's alone 129 fF), the fingers with
their stacks 84 fF, the plate over the straps and the substrate 52 fF, and
CORE's run past the taller clamp 30 fF. The
abutted slot keeps CORE's run at 16.6 um but puts 0.3 to 0.4 V more on the
rail, and the rails beside the pad in the die-edge order are 1.67 times the
metal rule. The study page lists the nearest points and each row that the
nearest one meets and misses in its hand figures.

What this does not cover
------------------------

The negative zaps' budgets are over their limit on the first floorplan.
Riso's current on
the positive zap's first edge, while the clamp is still off, has no hand
figure. The HBM rows hold the locked corners, where slow transistors meet
high capacitors, and the corner crossings are open (the clamp's budget above
assumes the crossing's low Ctimer). The leak figures at 27 C and -40 C are
ngspice's gmin rather than the junctions' leakage, and the n-wells' junctions
with the substrate are in neither the bench nor the hand figure.
