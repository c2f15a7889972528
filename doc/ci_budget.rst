CI budget
=========

CI must end within 60 minutes on a 2-core machine, and the project holds it
to 50 minutes with every locked row that has a bench. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 6,7``), at the commit where the negative zaps run and the zap
benches' copies are reduced and lumped (73b4338). It took 1634 s
(27.2 minutes). Its faults check failed two of its four faults, because
their builds ran the new metal rule (the ring check's fault) or its command
printed the fault's name without the fault (the via fault); commit eb866cb
gives both the layouts alone as their build, and a clean-clone run of that
commit on six cores passed all four. Phase times are wall times, read from
the CI log and from the times of the files that each phase wrote. The
sign-off run's checks give their own seconds in
``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip check, build and extraction of the four cells, ring check and pytest (911 passed, 5 listed misses, 490 s by pytest's count)
     - 571
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 68 s, lvs 84 s, pex 93 s and spec 927 s by their own counts)
     - 939
   * - sign-off: faults (123 s by its own count, two of its faults stopping at their builds)
     - 124
   * - whole run
     - 1634

The previous version of this page held a run of 3701 s at bbfdcb3, with 38
HBM runs in spec at 85 s each. Now spec holds 61 HBM runs, and one takes
6.7 s of wall time on the loaded machine (4.7 s of one core in ngspice's own
count, 1,321 equations), because the bench's copy drops the resistors under
1e-3 of the conductance at both nodes and lumps each run of the clamp's
fingers along a row into one instance (``doc/hand_analysis.rst``, the HBM
benches). padcap_top and bw_top take the same copy and fall from 16 and
34 s a run to 4 and 5 s.

Summed over the runs, each on one core, the spec check's benches take:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one core, s
   * - glitch (5 corners and 10 mismatch samples)
     - 15
     - 903
   * - powerup
     - 5
     - 291
   * - hbm_ps (10 rows' runs, 5 at 4 kV and 3 with the on-resistance doubled)
     - 18
     - 121
   * - hbm_nd (10 rows' runs and 3 with the on-resistance doubled)
     - 13
     - 83
   * - hbm_ns
     - 10
     - 71
   * - hbm_pd
     - 10
     - 69
   * - hbm_rail
     - 10
     - 53
   * - bw_top
     - 5
     - 25
   * - padcap_top
     - 5
     - 21
   * - padcap and bw on gp_ain
     - 10
     - 11
   * - total
     - 101
     - 1648

Half of that sum is 824 s, against the spec check's 927 s. The sign-off's
own deck benches on gp_clamp, glitch and powerup, now take 1194 s of the
1648 s; the HBM runs take 397 s.

The faults check starts once the spec check has ended. Each fault builds its
own copy of the project and runs its nested check on one core. In this run
clamp_width_tenth's and timer_cap_open's nested runs, the build, extraction
and 10 hbm_ps runs each, took 64 s side by side.

What is left
------------

The only locked rows without a bench are leak_pad and leak_vdd, DC runs at
three temperatures on the slot's reduced copy, a few seconds each; with them
the run stays near 28 minutes, within the 50 minutes. The crossings are not
in this budget.
