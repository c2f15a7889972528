Design review
=============

This page lists the cases in which the first plan of gasketpad would fail or
would pass a failing design. Each row gives the case, its severity, the fix
carried into the plan and the test or run that covers it. The cases were found
by simulation with ngspice and the sky130A models and by reading the kit's
files, and each was checked against a second probe or the kit's files before
the plan changed. No fix eases a limit, and the HBM window rows make the
specification stricter.

The current change builds the clamp transistor array gp_clamp_fet and the
project skeleton. gp_clamp_fet passes drc, lvs and pex in
``signoff run signoff/gasketpad.toml``. Where a test does not exist yet, the
last column says so, and the row that it will close stands in
``signoff/pending`` with its reason.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With PAD at VDD/2 or VDD, leak_pad reads 1.6 to 17 uA at tt and ff
       although every junction current is under 0.1 nA. With Magic's areas in
       um2 the kit diode's internal series resistance is near 1e-11 Ohm, and
       ngspice's current sums then carry rounding error of tens of uA. Tighter
       tolerances do not remove it.
     - high
     - Every bench on a cell with diodes is a command bench. It includes the
       sign-off netlist and sets ``rs_int=0`` on each kit diode in its own
       copy. The same deck then reads 31 to 92 pA.
     - A test that holds leak.pad_ua against Js times area plus Jsw times
       perimeter at -40, 27 and 85 C within a factor of 2, and a test that
       shows the rounding error on a fixture without the rewrite. Open, with
       the pad cell gp_ain. No test yet.
   * - 2
     - hbm_ps_pad passes only because the diode model carries no series
       resistance. With the kit's ESD diode form (1.11 Ohm) on the primaries,
       PAD reaches 5.05 to 5.36 V at every corner. With 348 licons on a
       40 um2 anode (585 Ohm each, 1.68 Ohm in parallel) it reaches 5.85 V at
       tt and 6.03 V at ss and 85 C. A "c" extraction hides all of this.
     - high
     - sizing.py budgets the whole PAD to VSS path resistance (contact cuts,
       metal squares and well spreading) against 5.0 V at ss_hot, solved
       together with pad_cap at the high capacitance corner. The clamp doubles
       to about 4200 um (sizing.py now sets 5740 um), and the diodes grow with tap fingers between the strips.
       The HBM benches add the junction and well part of the on-resistance per
       um of edge. gp_ain_top is extracted with "rc", and if Magic fails there
       the HBM rows are listed in ``signoff/pending`` and never signed off on a
       "c" netlist.
     - For the resistance, the HBM rows on the rc netlist with the rewrite,
       and a test that compares the PAD to VDD resistance of sizing.py with
       the rc netlist's at one point. Open, with the HBM benches on
       gp_ain_top. For the capacitance, the pad_cap row. Open, with the pad
       cell. The drain current per um behind the clamp width is compared with
       an ngspice run of the kit model at tt within 20 % in
       ``tests/test_sizing.py::test_drain_current_matches_kit_model``.
   * - 3
     - At ff and -40 C the first timer constant (under 0.4 us) lets the clamp
       turn off near 1 us while 1.5 mA still flows. PAD then creeps from 3.63 V at 5 ns
       to 5.05 V at 1.2 us. A 400 ns window prints 3.76 V and passes a failing
       row. A second probe showed the same creep (4.02 V at 1.3 us, still
       rising) and its cure.
     - high
     - The timer constant is at least 1 us at the low-resistor corner
       (Rtimer near 105 kOhm). Every HBM deck runs until the zap current is
       under 1 mA and prints end_ratio, which a window row for each mode holds
       at 0.95.
     - The rows hbm_ps_window, hbm_pd_window, hbm_ns_window, hbm_nd_window and
       hbm_rail_window, and a long-form run of every HBM bench at the corner
       crossings, compared with the short form. Open, with the timer and the
       complete clamp gp_clamp.
   * - 4
     - The CI budget sums to 63 minutes on 2 cores, over the 60 minute limit.
       signoff shares a run only between rows with equal conditions (92 runs,
       47 of them HBM), loads the kit for every run (about 6 s) and gives each
       fault's nested run one core, so a spec fault takes its 10 hbm_ps points
       one after another. The first budget also counted two rebuilds where
       there are three.
     - medium
     - Each HBM run is held to 20 s on the extracted gp_ain_top, and three
       rebuilds are budgeted. The first whole sign-off run on 2 cores is timed
       and the budget is corrected from it.
     - The timed sign-off run. Its wall time goes in the closing note of each
       issue that adds benches, and the budget table is corrected from a
       2-core run once the benches exist. Open for the benches.
   * - 5
     - Dp's 88 um of perimeter counted every strip edge. With four p+ strips
       in one well and n+ only in the ring at its edge, 60 um of it faces
       other p+ strips. Only 28 um faces n+, and at 20 mA per um that carries
       0.56 A, 42 % of 1.33 A.
     - medium
     - A tap finger of the opposite type sits between every pair of strips,
       and sizing.py counts only edge that faces a tap. The 20 mA per um
       figure is a factor of 2.5 below the edge current that the p-diodes of
       Co-Design on Broadband CMOS RF Distributed Amplifier With On-Chip ESD
       Protection Circuit survived at 8 kV (sections III and IV).
     - A test of the diode primitive's tap-facing edge on a small fixed
       layout. Open, with the pad cell. No test yet.
   * - 6
     - The 184 MHz bandwidth of the first plan needs about 860 Ohm in all,
       but the res_high_po_5p73 that it names gives 250 to 380 Ohm and
       365 MHz. The CORE peak and the Riso current rested on an unstated
       Riso.
     - medium
     - sizing.py states Riso by its length (3.1 um) and its value at each
       corner, and computes the zap current through it from that value.
     - A test that compares 1/(2 pi (50 Ohm + Riso)(1 pF + C_core)) with the
       bw bench at one point. Open, with the pad cell. No test yet.
   * - 7
     - hbm_pd_rail printed ``max(VDD - VSS)``, which is negative (about
       -0.6 mV) because Dn lifts the floating VSS above VDD, with 0.36 to
       0.39 V of reverse stress. signoff refuses a figure that meets a lone
       max only by being negative.
     - medium
     - rail_peak_v is the largest magnitude of VDD minus VSS, in the same way
       as the negative zaps print PAD.
     - A figure test of the hbm_pd bench against a synthetic waveform. Open,
       with the HBM benches on gp_ain_top.
   * - 8
     - On a correct clamp glitch.clamp_peak_ma reads 0.006 to 0.016 mA, and
       leak.pad_ua reads about 1e-4 uA once finding 1 is fixed. signoff takes
       so small a ratio to a lone max as a misprinted unit and fails the row.
       About 7 uA of the glitch figure is the timer's own current,
       Vgate/Rtimer.
     - medium
     - as_printed lists the small-current figures, and each bench also prints
       the current in A under a second name for the hand checks.
     - Tests of the glitch floor against Vgate/Rtimer and of the leakage
       against Js times area. Open, with the timer and the complete clamp.
   * - 9
     - The batch runner trusted the exit status and the printed figures.
       ngspice -b exits 0 after "Timestep too small" and an aborted transient,
       and still prints a peak from the cut waveform. A measure window past
       the stop time prints 0, and a failed measure inside a loop keeps the
       previous point's value.
     - medium
     - Each point prints its last time point, and its measure vectors are
       cleared first. A point fails on a short transient, a window past the
       stop time, a non-zero exit, or "aborted", "Timestep too small", "Error"
       or "failed" in its log.
     - One garbled-log test for each case. Open, with the batch runner
       sweep.py.

Cases from a second reading
---------------------------

A second reading of the plan found three more cases. They take the same
columns as above, with their status added.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - An HBM run that aborts early can pass both its peak row and its window
       row. end_ratio reads the last sample whatever its time, and ngspice can
       exit 0 after an aborted transient. The last time point is checked in
       the batch runner but not in the sign-off benches.
     - high
     - Every transient sign-off bench prints its last time point. It exits
       non-zero with no figure unless the transient reached its stop time
       and, for HBM, the zap current fell under 1 mA.
     - The HBM peak and window rows, once their benches exist. No test yet.
     - Not built yet, because the HBM benches come with the whole layout
       gp_ain_top. The rule stands in the reason of the pending rows for the
       HBM window rows.
   * - C2
     - No HBM zap runs with slow transistors and a low Ctimer, where the
       clamp is weakest. The locked corners pair ss with high capacitors, so
       the slow clamp is always simulated with its strongest gate coupling.
       The case holds for the clamp transistor. In the kit model at ss and
       85 C the clamp's devices carry 1.96 A at 2.5 V with Ctimer 10 % high
       and 1.70 A with it 10 % low (``python3 -m gasketpad.probes``).
     - high
     - The clamp is sized at ss, 85 C and the low end of its coupling
       (Ctimer 10 % low, about 0.64 of the VDD rise on the gate), with 2.5 V
       of drain voltage allowed at 1.33 A and the drop across its drawn
       source resistance counted against the gate drive. hbm_ps and hbm_nd run at the
       corner crossings, not only each block's shortest bench.
     - ``tests/test_sizing.py::test_drain_current_matches_kit_model`` compares
       the drain current per um of the sizing model with an ngspice run of
       the kit model at tt within 20 %.
       ``tests/test_sizing.py::test_extracted_clamp_carries_the_hbm_peak``
       holds the extracted gp_clamp_fet to 1.33 A at 2.5 V at ss, 85 C and
       the low coupling. gp_clamp_fet passes drc, lvs and pex in the sign-off
       run. The crossing runs come with the HBM benches.
     - The sizing part is fixed in this change. The crossing runs are not
       built yet, as the reason of the pending row for the crossings states.
   * - C3
     - The pad capacitance is measured only on gp_ain, but the released cell
       gp_ain_top adds met4 and met5 rails that can pass under the met5 pad.
       At about 0.07 fF per um2, one 10 um rail under the 60 um pad adds
       about 40 fF against the 300 fF limit.
     - medium
     - padcap also runs on the extracted gp_ain_top against the same 300 fF,
       and the pad_cap row on gp_ain stays.
     - The pad_cap row on gp_ain and the padcap run on the extracted
       gp_ain_top.
     - Not built yet, as the reason of the pending row for pad_cap states.
