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
c8f9dbf (a fresh clone with an empty HOME, alone on eight cores). Their checks were these:

.. list-table::
   :header-rows: 1

   * - Check
     - Nominal wires
     - Doubled wires
   * - lock (the locked limits are the project's copy)
     - pass, 2 of 2
     - pass, 2 of 2
   * - spec
     - pass, 25 of 25
     - pass, 25 of 25
   * - faults
     - fail, 4 of 5 (the controller fault gave no figure)
     - pass, 2 of 2 (the detector and pump faults)
   * - logic, reference, arcs, liberty, rebuilt, goals
     - not applicable
     - not applicable
   * - verdict
     - ``SIGNOFF FAIL``
     - ``SIGNOFF PASS``

With the controller fault planted, lock never came, and the logic case that writes BAND while locked raised
on its missing writes instead of failing, so the logic bench gave no figure. The commit after that run mends
the case: the logic bench with the fault planted then reads 63 failures in 71 cases, and 0 without it
(signoff sim of the logic bench at tt). The whole CI run was not repeated on that commit. Every spec row is
met in both variants. PUDIX is not released: ``signoff/pending`` still holds the ring-feed work, because the
stretch row ``jitter_all_corners`` (1.5 ps at every corner) is missed at every corner (2.48 ps at tt,
2.50 ps at ss and 3.27 ps at ff, model estimate), so ``make test`` does not pass ``--release``. The whole CI
run took about 76 minutes, and Bench times gives its CPU minutes with the signoff minutes of each bench.

CPU minutes
-----------

The CPU minutes below belong to the same two sign-off runs as the status above.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

.. include:: datasheet_figures.rst
   :start-after: .. begin times
   :end-before: .. end times
