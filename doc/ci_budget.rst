CI budget
=========

CI must end within 60 minutes on a 2-core machine, and the project holds it
to 50 minutes with every locked row that has a bench. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 6,7``), at the commit where the leak bench runs (c96c10d). It
took 1695 s (28.3 minutes) and ended ``SIGNOFF OPEN``. A second clean-clone
run of the same commit ran at the same time on the machine's other six cores
(1030 s). Phase times are wall times, read from the CI log and from the
times of the files that each phase wrote. The sign-off run's checks give
their own seconds in ``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip check, build with the metal rule, extraction of the four cells, ring check and pytest (977 passed, 6 listed misses, 483 s by pytest's count)
     - 554
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 46 s, lvs 63 s, pex 76 s and spec 1035 s by their own counts)
     - 1034
   * - sign-off: faults (106 s by its own count)
     - 107
   * - whole run
     - 1695

Summed over the runs, each on one core, the spec check's benches take the
times below, read from the first and last file that each run's folder holds:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one core, s
   * - glitch (5 corners and 10 mismatch samples)
     - 15
     - 1069
   * - powerup
     - 5
     - 384
   * - hbm_ps (10 rows' runs, 5 at 4 kV and 3 with the on-resistance doubled)
     - 18
     - 120
   * - hbm_pd
     - 10
     - 69
   * - hbm_nd (10 rows' runs and 3 with the on-resistance doubled)
     - 13
     - 66
   * - leak (5 corners at -40, 27 and 85 C)
     - 15
     - 58
   * - hbm_ns
     - 10
     - 50
   * - hbm_rail
     - 10
     - 49
   * - bw_top
     - 5
     - 17
   * - padcap_top
     - 5
     - 14
   * - padcap and bw on gp_ain
     - 10
     - 7
   * - total
     - 116
     - 1903

Half of that sum is 952 s, against the spec check's 1035 s. The leak bench
adds 58 s of one core, about 4 s a run. The rest of the rise over the
previous run of this page (1405 s at 2c858a3, spec 801 s) is in the
sign-off's own deck benches on gp_clamp, glitch and powerup, which took
1453 s against 1043 s, although neither their decks nor gp_clamp changed
between the two commits. Both runs shared the machine with a six-core run
of the same commit. What slowed these runs was not measured.

The faults check starts once the spec check has ended. Each fault builds its
own copy of the project and runs its nested check on one core.

What is left
------------

Every locked row now has a bench. The crossings are not in this budget.
