CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 6,7``), at the commit that added the benches on the slot
(padcap_top and bw_top), the rows with the on-resistance doubled and the
tests that compare the positive zap's hand figures with hbm_ps runs
(92b6b1f). It took 4606 s (76.8 minutes), over the 60 minutes. Phase times
are wall times, read from the CI log and from the times of the files that
each phase wrote. The sign-off run's checks give their own seconds in
``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip check, build and extraction of the four cells
     - 77
   * - tests: ring check and pytest (676 passed, 4 listed misses, 740 s by pytest's count)
     - 758
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 92 s, lvs 29 s, pex 64 s and spec 2605 s by their own counts)
     - 2605
   * - sign-off: faults
     - 1166
   * - whole run
     - 4606

One HBM run took 86 to 96 s of one core in this run (the mean of each HBM
bench), against 52 s (777 s for 15 hbm_ps runs) in the run that the previous
version of this page held, 2262 s for the whole CI at the commit that added
hbm_pd and hbm_rail. The bench was the same
but for the printed scale, and an hbm_ps run alone on an idle core of the
same machine took 113 s while this CI ran on two other cores, so the
machine itself ran at about half the speed of that earlier run. Every
figure below is from the run above.

Summed over the runs, each on one core, the spec check's benches take:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one core, s
   * - hbm_ps (10 rows' runs, 5 at 4 kV and 3 with the on-resistance doubled)
     - 18
     - 1743
   * - glitch (5 corners and 10 mismatch samples)
     - 15
     - 957
   * - hbm_pd
     - 10
     - 890
   * - hbm_rail
     - 10
     - 865
   * - powerup
     - 5
     - 291
   * - bw_top
     - 5
     - 196
   * - padcap_top
     - 5
     - 89
   * - padcap and bw on gp_ain
     - 10
     - 13
   * - total
     - 78
     - 5044

Half of that sum is 2522 s, against the spec check's 2605 s. bw_top was
first written as a whole sweep at 100 points a decade in ngspice's default
solver, about 10 minutes a run on the slot. With KLU and the sweep of one
point a decade followed by the -3 dB point's decade it takes 39 s a run,
with the same figure.

The faults check starts once the spec check has ended. Each fault builds its
own copy of the project and runs its nested check on one core.

.. list-table::
   :header-rows: 1

   * - fault
     - nested run, s
     - what it runs
   * - guard_ring_deleted
     - 17
     - the build and the ring check
   * - clamp_width_tenth
     - 147
     - the build, extraction and 10 hbm_ps runs
   * - timer_cap_open
     - 1107
     - the build, extraction and 10 hbm_ps runs

The faults check's 1166 s are set by timer_cap_open alone, whose 10 hbm_ps
runs go one after the other on one core while the other core is idle.

After that run the tests' five HBM runs were moved to the background, where
they start once collection has selected a test that needs them and leave
one core to the other tests. That commit was not timed on two cores.

What is left
------------

At this machine's speed the whole run is 17 minutes over the limit, and 63
of its runs are HBM runs (38 in spec, 20 in the faults and 5 in the
tests). The negative zaps add 20 more HBM runs to spec and the crossings
more still. One HBM run must therefore come down to about 20 s of one core,
as the plan asks, before the next bench is added.
