CI budget
=========

CI must end within 60 minutes on a 2-core machine, and the project holds it
to 50 minutes with every locked row that has a bench. The table below is one
whole ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 6,7``), at the commit of the trade study's page (4758ac5). It
took 1872 s (31.2 minutes) and ended ``SIGNOFF OPEN``, with every sign-off
figure equal to that of the previous run of this page. Phase times are wall
times, read from the CI log and from the times of the files that each phase
wrote. The sign-off run's checks give their own seconds in
``build/signoff/gasketpad/report.json``.

.. list-table::
   :header-rows: 1

   * - phase
     - wall time, s
   * - tests: pip check, build with the metal rule, extraction of the four cells, ring check and pytest (1164 passed, 7 listed misses, 702 s by pytest's count)
     - 780
   * - sign-off: lock, drc, lvs, pex and spec, to the end of spec (drc 36 s, lvs 44 s, pex 64 s and spec 973 s by their own counts)
     - 973
   * - sign-off: faults (120 s by its own count)
     - 119
   * - whole run
     - 1872

The tests grew by 219 s of pytest's count against the run at c96c10d. One
new part is the clamp at 20 rows, which the tests lay out and extract with
``signoff extract`` in a copy (34 s on one core) and probe (32 s). In a run
on eight cores the tests of the PAD capacitance by part took 23 s and those
of the planned point and the study 3 s. The rest of the rise was not
measured test by test.

The bench table below is from the run at c96c10d (1695 s), because no bench
changed since.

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
