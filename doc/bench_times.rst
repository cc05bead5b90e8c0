Bench times
===========

CPU minutes of each bench, read from the bench's own ``cpu_minutes`` figure (process time of the script and its
ngspice and Icarus runs) in the run of ``signoff run signoff/pudix.toml`` that ``.ci/run`` made in a fresh clone
at commit 79c891f, with nominal wire loads, on 8 cores with up to eight simulations at once. The ring bench of
that commit did not print its time yet, so its figure is the nine-point run of the same circuits through
``signoff sim`` (41 CPU minutes). The plan's budget is a bench table a point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - CPU minutes a point
     - Plan budget
   * - ring
     - 9 (three corners at -40, 25 and 125 C)
     - about 4.6 (41 for the nine)
     - 2
   * - pfd
     - 9
     - 1.5 to 2.1
     - 1.2
   * - mismatch
     - 1 (tt, 40 seeds)
     - 9.8
     - 10
   * - model
     - 3
     - 6.2 to 6.9
     - 8 to 10
   * - loop
     - 3
     - 18.8 (ss), 19.8 (tt), 21.3 (ff)
     - 20
   * - step
     - 3
     - 37.3 (ss), 39.8 (tt), 41.6 (ff)
     - 15
   * - logic
     - 1
     - 2.0
     - 3
   * - planted controller fault (logic bench on the patched copy, twice)
     - 1
     - about 5 (174 s of wall time)
     -

The whole ``.ci/run`` took 57 minutes of wall time (pip, 443 pytest tests in 44 s, the sign-off's spec check in
51 minutes and its faults check in 3 minutes), and about 280 CPU minutes in all.

The step bench is far over its budget. Its 60 reference cycles after the step run 252 ns at a 2.2 ps step, and
at 4.4 ps the lock error moved by 0.85 ps against the 2.2 ps run, over the 0.3 ps that the convergence rule
allows, so the coarser step may not be used. The block benches and the controller's calibration, which every
transistor bench repeats, take 3.3 to 3.8 minutes of each loop and step run. On a machine with 2 cores the
nominal variant alone would take about 140 minutes, over the 120 minutes that CI has.
