Controller
==========

``rtl/pudix_ctrl.sv`` calibrates and watches the loop. It is clocked by REF, which is also the APB clock, and it
counts FB4 (the divider tap at VCO/4) in a domain of its own. The FB4 domain holds a free-running 12-bit
counter with a registered Gray copy, a watchdog on a synchronised REF/2 toggle and the ``lock`` output flop.
The REF domain samples the Gray copy through two flops at every window boundary, so no FB4 edge is lost
between windows. In lock a window of W reference cycles holds 4W FB4 periods.

After reset the controller runs a cold start by itself, so a bench needs to drive only reset, REF and FB4.

Cold start
----------

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Time at 250 MHz
   * - bias settling, ``pon`` low
     - 25
     - 0.10 us
   * - band search, 4 x (11 + 32)
     - 172
     - 0.69 us
   * - gain counts at vlo and vhi, 2 x (11 + 128)
     - 278
     - 1.11 us
   * - C1 node back to vmid
     - 9
     - 0.04 us
   * - settling and four lock windows
     - about 225
     - about 0.9 us

Each calibration count waits the settling time (8 cycles) plus three cycles for the output register and the
Gray synchroniser, so the window seen at FB4 starts exactly 8 cycles after the outputs change. The band search
is binary, most significant bit first, with the pump disabled and the C1 node forced to vmid. A trial whose
32-cycle count is at least 128 keeps its bit, since a higher code is slower. The last rejected trial is always
the next slower band than the result, so its count is already in hand and the controller keeps whichever of
the two counts is nearer 128. A separate count is taken only on band 0, when no trial reached the target.

The gain counts over 128 cycles at vlo (VDD/4) and vhi (3VDD/4) give a difference D, and the trim code is the
one whose Icp(k) D is nearest ``TRIM_TARGET`` Icp(0), with Icp(k) = Icp(0) 1.21^k. The force levels are
fractions of VDD and Icp R1 follows VDD, so the product Icp Kvco that the code sets does not depend on the
supply. ``TRIM_TARGET`` is 130: 1.21^3.13 times the 71.7 counts that 1.68 GHz/V gives at tt at 262.5 MHz, the
point at which the linear loop with the re-centred filter gives 10 MHz. Calibration fails (``cal_fail``) when
the two gain counts do not bracket the target.

Lock detector
-------------

The detector keeps a running sum of (window count - 128) over 32-cycle windows. Before lock the sum and the
window tally start again whenever the sum leaves -1 to 1, because the pull-in leaves a lasting offset of a
few FB4 periods. Lock is asserted when the sum has held within -1 to 1 for four windows, and the sum then
starts again from zero. From then on the phase is checked at every REF cycle: the sum plus the count so far
in the window, less four FB4 periods for each cycle of it, reaching +-2 sets ``lost``, as does a REF stall.
A silent FB4 reaches it within a few cycles. A check at the window's end alone missed a reference-cycle slip
that the loop won back within about ten cycles, unless the slip happened to fall just before a window end.
With auto-recover the controller calibrates again, and without it the loop stays closed and the detector goes
back to its pre-lock rule. A first acquisition that has not locked within 24 windows (3.07 us at 250 MHz)
ends in ``cal_fail``, so a reference outside the range ends in lock or in ``cal_fail``.

A count whose FB4 echo has not returned 8 cycles after its window is taken as 0 and sets ``timeout``. The FB4
watchdog clears ``lock`` when REF stops, and ``lock`` also falls whenever the REF-domain flag falls.

Registers
---------

APB3 with 16-bit data. An access to addresses 7 to 15 answers PSLVERR, reads 0 and changes nothing. While the
synchronised reset is still asserted the block answers with wait states.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Contents
   * - 0
     - CTRL
     - 0, 1, 2
     - RW
     - 0x0003
     - enable, auto-recover, manual (band and trim from BAND and TRIM, no calibration)
   * - 1
     - BAND
     - 3:0
     - RW
     - 8
     - read: band driven now; write: manual band
   * - 2
     - TRIM
     - 2:0
     - RW
     - 4
     - read: trim driven now; write: manual trim
   * - 3
     - STATUS
     - 0, 1, 2, 3
     - RO, W1C, RO, W1C
     - 0
     - lock, lost (sticky), cal_fail, timeout (sticky)
   * - 3
     - STATUS
     - 7:4, 11:8, 14:12
     - RO
     - 0
     - sequencer state, running sum (two's complement), windows held since the last restart
   * - 4
     - COUNT
     - 11:0
     - RO
     - 0
     - last window count of FB4 rising edges
   * - 5
     - GAIN
     - 11:0
     - RO
     - 0
     - count difference vhi - vlo of the last gain measurement
   * - 6
     - WINDOW
     - 3:0, 7:4, 11:8, 15:12
     - RW
     - 0x8575
     - log2 of the search, gain and lock windows (4 to 8), settling wait in cycles

The sequencer states in STATUS are 0 OFF, 1 BIAS, 2 SEARCH, 3 GAIN_LOW, 4 GAIN_HIGH, 5 RELEASE, 6 TRACK,
7 LOCKED and 8 FAIL. The plan put COUNT at addresses 4 and 5, but a 12-bit count fits one register, so 5 holds
the gain difference that chose the trim.
