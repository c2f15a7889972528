CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1``), at the commit that added the hbm_pd and hbm_rail
benches and the clamp's two planted faults. It took 2262 s (37.7 minutes).
Phase times are wall times, read from the CI log and from the times of the
files that each phase wrote. The sign-off run's checks give their own
seconds in ``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip install, build, extraction of the four cells, ring check and pytest (533 passed, 2 listed misses, 420 s by pytest's count)
     - 472
   * - sign-off: build
     - 6
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 35 s, lvs 35 s, pex 53 s and spec 1213 s by their own counts)
     - 1213
   * - sign-off: faults
     - 569
   * - whole run
     - 2262

The spec check shares the two cores among its runs. Summed over the runs,
each on one core, the benches take:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one core, s
     - longest run, s
   * - hbm_ps (10 rows' runs and 5 at 4 kV)
     - 15
     - 777
     - 68
   * - hbm_rail
     - 10
     - 498
     - 72
   * - glitch (5 corners and 10 mismatch samples)
     - 15
     - 475
     - 49
   * - hbm_pd
     - 10
     - 385
     - 42
   * - powerup
     - 5
     - 125
     - 26
   * - padcap and bw
     - 10
     - under 10
     - 1
   * - total
     - 65
     - about 2270
     -

Half of that sum is about 1135 s, against the spec check's 1213 s.

The faults check starts once the spec check has ended. Each fault builds
its own copy of the project and runs its nested check on one core, so the
two spec faults' 10 hbm_ps runs each go one after the other.

.. list-table::
   :header-rows: 1

   * - fault
     - build, s
     - nested run, s
     - what it runs
   * - guard_ring_deleted
     - 5
     - about 10
     - the ring check
   * - clamp_width_tenth
     - 5
     - 66
     - extraction and 10 hbm_ps runs
   * - timer_cap_open
     - 3
     - 543
     - extraction and 10 hbm_ps runs

The faults check's 569 s are set by timer_cap_open alone. Its nested run
holds one core for about 8 minutes after the other two faults have ended, so
the other core is idle then. The nested run of clamp_width_tenth takes 66 s
for its extraction and all 10 runs, against about 50 s for one hbm_ps run of
the design.

What is left
------------

The run leaves 22 minutes of the 60. The negative zaps (hbm_ns and hbm_nd,
6 runs each) at about 50 s of one core a run would add about 5 minutes on
two cores. If the corner crossings add 16 runs of hbm_ps and hbm_nd, they
would add about 7 minutes more. That estimate brings CI to about 50 minutes,
so the next change that adds benches must time the whole run again.
