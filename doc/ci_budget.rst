CI budget
=========

CI must end within 60 minutes on a 2-core machine, and the project holds it
to 50 minutes with every locked row that has a bench. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 6,7``), at the commit where the negative zaps run, the zap
benches' copies are reduced and lumped and the build holds the metal rule
(2c858a3). It took 1405 s (23.4 minutes) and ended ``SIGNOFF OPEN``. A
second clean-clone run of the same commit ran at the same time on the
machine's other six cores (790 s). Phase times are wall times, read from the
CI log and from the times of the files that each phase wrote. The sign-off
run's checks give their own seconds in
``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip check, build with the metal rule, extraction of the four cells, ring check and pytest (911 passed, 5 listed misses, 385 s by pytest's count)
     - 447
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 55 s, lvs 56 s, pex 76 s and spec 801 s by their own counts)
     - 814
   * - sign-off: faults (143 s by its own count)
     - 144
   * - whole run
     - 1405

The previous version of this page held a run of 3701 s at bbfdcb3, with 38
HBM runs in spec at 85 s each. Now spec holds 61 HBM runs, and one takes
5.7 s of wall time in this run (4.8 s of one core in ngspice's own count on
an idle core, 1,321 equations), because the bench's copy drops the
resistors under 1e-3 of the conductance at both nodes and lumps each run of
the clamp's fingers along a row into one instance (``doc/hand_analysis.rst``,
the HBM benches). padcap_top and bw_top take the same copy and fall from 16
and 34 s a run to 3 and 4 s.

Summed over the runs, each on one core, the spec check's benches take:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one core, s
   * - glitch (5 corners and 10 mismatch samples)
     - 15
     - 805
   * - powerup
     - 5
     - 238
   * - hbm_ps (10 rows' runs, 5 at 4 kV and 3 with the on-resistance doubled)
     - 18
     - 104
   * - hbm_nd (10 rows' runs and 3 with the on-resistance doubled)
     - 13
     - 73
   * - hbm_pd
     - 10
     - 58
   * - hbm_rail
     - 10
     - 56
   * - hbm_ns
     - 10
     - 56
   * - bw_top
     - 5
     - 18
   * - padcap_top
     - 5
     - 16
   * - padcap and bw on gp_ain
     - 10
     - 8
   * - total
     - 101
     - 1432

Half of that sum is 716 s, against the spec check's 801 s. The sign-off's
own deck benches on gp_clamp, glitch and powerup, now take 1043 s of the
1432 s; the 61 HBM runs take 347 s.

The faults check starts once the spec check has ended. Each fault builds its
own copy of the project and runs its nested check on one core. In this run
clamp_width_tenth's nested run (the build, extraction and 10 hbm_ps runs)
took 72 s and timer_cap_open's 107 s, with guard_ring_deleted's and
vss_channel_via_one_block's layouts and checks between them.

An earlier two-core run, at 73b4338, took 1634 s; its faults check failed two
faults whose builds had begun to run the metal rule, which eb866cb mended.

What is left
------------

The only locked rows without a bench are leak_pad and leak_vdd, DC runs at
three temperatures on the slot's reduced copy, a few seconds each; with them
the run stays near 24 minutes, within the 50 minutes. The crossings are not
in this budget.
