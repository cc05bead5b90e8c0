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
without ``--release`` while an item is open. In the CI run at commit 16140a8 (a fresh clone with an empty
HOME, alone on eight cores) both ended ``SIGNOFF OPEN``: every check passed except the one open row, which
stands on ``signoff/pending``. Their checks were these:

.. list-table::
   :header-rows: 1

   * - Check
     - Nominal wires
     - Doubled wires
   * - lock (the locked limits are the project's copy)
     - pass, 2 of 2
     - pass, 2 of 2
   * - spec
     - open, 24 of 25 (``misalignment`` 4.08 ps)
     - open, 24 of 25 (``misalignment`` 4.26 ps)
   * - faults
     - pass, 5 of 5
     - pass, 2 of 2 (the detector and pump faults)
   * - logic, reference, arcs, liberty, rebuilt, goals
     - not applicable
     - not applicable

``misalignment`` is the only row not met. It is open, with four attempts recorded in the design notes, and is
not marked out of reach, so PUDIX is not signed off: a release run (``--release``) ends ``SIGNOFF FAIL``, as
it did at commit 194dcd2. The stretch row ``jitter_all_corners`` (1.5 ps at every corner) is printed and
missed at every corner, and gates nothing. The whole CI run took 60.7 minutes, and Bench times gives
its CPU minutes with the signoff minutes of each bench.

CPU minutes
-----------

The CPU minutes below belong to the same two sign-off runs as the status above.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

.. include:: datasheet_figures.rst
   :start-after: .. begin times
   :end-before: .. end times
