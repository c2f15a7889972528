CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 6,7``), at the commit where every simulation runs in the kit's
simulator mode (bbfdcb3). It took 3701 s (61.7 minutes), just over the 60
minutes. A second clean-clone run of the same commit ran at the same time
on the machine's other six cores (1975 s). Phase times are wall times, read
from the CI log and from the times of the files that each phase wrote. The
sign-off run's checks give their own seconds in
``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip check, build and extraction of the four cells, ring check and pytest (727 passed, 5 listed misses, 547 s by pytest's count)
     - 640
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 127 s, lvs 33 s, pex 132 s and spec 2220 s by their own counts)
     - 2257
   * - sign-off: faults
     - 797
   * - whole run
     - 3701

The previous version of this page held a run of 4606 s at 92b6b1f, with the
same benches. The HBM runs are faster in this one (85 s for one hbm_ps run
against 97 s, the mean of each bench's runs), and pytest no longer waits
for the tests' five HBM runs, which now start in the background once
collection has selected a test that needs them (547 s against 740 s).

Summed over the runs, each on one core, the spec check's benches take:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one core, s
   * - hbm_ps (10 rows' runs, 5 at 4 kV and 3 with the on-resistance doubled)
     - 18
     - 1528
   * - glitch (5 corners and 10 mismatch samples)
     - 15
     - 856
   * - hbm_pd
     - 10
     - 720
   * - hbm_rail
     - 10
     - 575
   * - powerup
     - 5
     - 313
   * - bw_top
     - 5
     - 172
   * - padcap_top
     - 5
     - 78
   * - padcap and bw on gp_ain
     - 10
     - 10
   * - total
     - 78
     - 4252

Half of that sum is 2126 s, against the spec check's 2220 s. bw_top was
first written as a whole sweep at 100 points a decade in ngspice's default
solver, about 10 minutes a run on the slot. With KLU and the sweep of one
point a decade followed by the -3 dB point's decade it takes 34 s a run,
with the same figure.

The faults check starts once the spec check has ended. Each fault builds its
own copy of the project and runs its nested check on one core.

.. list-table::
   :header-rows: 1

   * - fault
     - nested run, s
     - what it runs
   * - guard_ring_deleted
     - 15
     - the build and the ring check
   * - clamp_width_tenth
     - 127
     - the build, extraction and 10 hbm_ps runs
   * - timer_cap_open
     - 749
     - the build, extraction and 10 hbm_ps runs

The faults check's 797 s are set by timer_cap_open alone, whose 10 hbm_ps
runs go one after the other on one core while the other core is idle.

What is left
------------

The whole run is 1.7 minutes over the limit, and 63 of its runs are HBM
runs (38 in spec, 20 in the faults and 5 in the tests). The negative zaps
add 20 more HBM runs to spec and the crossings more still. One HBM run must
therefore come down to about 20 s of one core, as the plan asks, before the
next bench is added.
