Bench times
===========

CPU minutes of one run of each bench on this machine, read from the bench's own ``cpu_minutes`` figure or from
the process time of ngspice. The plan's budget is 240 CPU minutes for both wire variants, faults included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - CPU minutes a point
     - Plan estimate
   * - ring
     - 9 (three corners at -40, 25 and 125 C)
     - 3 to 5 (4.8 at tt, 25 C, run alone)
     - 1
   * - pfd
     - 9
     - 1.1 to 1.35
     - 0.5
   * - filter
     - 3
     - 1.5
     - (not in the plan)
   * - loop
     - 3 (tt, ss, ff)
     - 56 at tt and 57 at ff (both from the same run); ss stopped after its first held run
     - 20

The loop bench holds about 400 BSIM-CMG devices and runs at a 1.1 ps step from start to end, since the ring's
simulated frequency moves by about 0.1% between a 4.8 ps and a 1.1 ps step. Its held runs take about 3.5 CPU
minutes for 20 ns. A first version with 20 settling cycles took 45.9 CPU minutes at tt, which is already over the
30 minutes a corner after which the plan's two-run fallback (a settling run with the behavioural oscillator and
divider, then 20 reference cycles on transistors alone) is to serve. That fallback is not built yet.
