PUDIX verification
==================

PUDIX is verified by two sign-off runs of the same design, one with the estimated wire loads of the
schematic and one with the detector and pump wire loads doubled. Each run simulates the blocks and the
closed loop on transistors, runs the loop model with the controller's RTL, plants faults that the rows must
catch, and builds the controller with OpenROAD. The datasheet gives the figures of these runs, and this
document gives the verdict of each run and the CPU time that it took.

Sign-off status
---------------

CI runs both sign-off runs (``make test``, ``-D wires=nominal`` and ``-D wires=double``) on every landing,
without ``--release`` while an item is open. The figures of the datasheet come from the CI run at commit
da0ba87 (``.ci/run`` in a fresh clone with an empty HOME, on eight cores). Its checks were these:

.. list-table::
   :header-rows: 1

   * - Check
     - Nominal wires
     - Doubled wires
   * - lock (the locked limits are the project's copy)
     - pass, 2 of 2
     - pass, 2 of 2
   * - spec
     - pass, 33 of 33
     - pass, 33 of 33
   * - faults
     - pass, 4 of 4 (the detector, pump, ring and input squaring faults)
     - pass, 5 of 5 (the detector, pump, input squaring, controller and flow faults)
   * - logic, reference, arcs, liberty, rebuilt, goals
     - not applicable
     - not applicable
   * - verdict
     - ``SIGNOFF PASS``
     - ``SIGNOFF PASS``

``misalignment`` is judged at each pump trim code that the controller picks at the corner (3 at tt, 5 and 6
at ss, 1 at ff), and reads 3.49 ps at worst (ss, trim 5, doubled wires). Every spec row is met in both
variants, and every planted fault is caught. PUDIX is not released: ``signoff/pending`` holds the reset
pulse's design window, the ring's supply pushing and the room of a calibrated loop at the measured pushing,
the stretch row ``jitter_next`` (1.0 ps at every corner, missed at 1.22 to 1.26 ps, model estimate), R1's
jitter budget at ff, the V2I and ring power budget, the step limit at ff, the benches' CPU budgets, the CI
run's CPU against its aim, the ring reference's mismatch and the fine range at ss. So ``make test`` does not
pass ``--release``. The whole CI run took 60 minutes, and Bench times gives its CPU minutes and time points
with the signoff minutes of each bench.

CPU minutes
-----------

The CPU minutes below belong to the same two sign-off runs as the status above.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

.. include:: datasheet_figures.rst
   :start-after: .. begin times
   :end-before: .. end times
