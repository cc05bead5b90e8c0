Controller
==========

``rtl/pudix_ctrl.sv`` calibrates and watches the loop. It is clocked by REF, which is also the APB clock, and it
counts FB4 (the divider tap at VCO/4) in a domain of its own. The FB4 domain holds a free-running 12-bit
counter with a registered Gray copy, a watchdog on a synchronised REF/2 toggle and the ``lock`` output flop.
The REF domain samples the Gray copy through two flops at every window boundary, so no FB4 edge is lost
between windows. In lock a window of W reference cycles holds 4W FB4 periods.

After reset the controller runs a cold start by itself, so a bench needs to drive only reset, REF and FB4.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Function
   * - ``ref_clk``
     - in
     - ref
     - reference, also the APB clock
   * - ``rst_n``
     - in
     -
     - asynchronous reset, active low, released on each domain's own clock
   * - ``fb4``
     - in
     - fb4
     - divider tap at VCO/4
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[15:0]``
     - in
     - ref
     - APB3 request
   * - ``prdata[15:0]``, ``pready``, ``pslverr``
     - out
     - ref
     - APB3 response
   * - ``band[3:0]``, ``trim[2:0]``
     - out
     - ref
     - ring band and pump trim codes
   * - ``cp_en``, ``force_en``, ``vsel[1:0]``, ``pon``
     - out
     - ref
     - pump enable, filter force, force level (vmid, vlo, vhi) and bias power-on
   * - ``lock``
     - out
     - fb4
     - lock indication, cleared at once when the REF-domain lock flag falls
   * - ``irq``
     - out
     - ref
     - level interrupt on ``lost`` or ``cal_fail`` while ``irq_enable`` is set

Cold start
----------

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Time at 250 MHz
   * - bias settling, ``pon`` low
     - 88
     - 0.35 us
   * - band search, 4 x (11 + 32)
     - 172
     - 0.69 us
   * - gain counts at vlo and vhi, 2 x (11 + 128)
     - 278
     - 1.11 us
   * - C1 node back to vmid
     - 9
     - 0.04 us
   * - three lock windows, once the sum holds within -1 to 1
     - 96
     - 0.38 us

The fixed part is 643 cycles, 2.57 us at 250 MHz. Each window in which the pull-in still moves the sum out of
-1 to 1 adds 32 cycles (128 ns), and the slowest cold starts of the model take two such windows.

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
few FB4 periods. Lock is asserted when the sum has held within -1 to 1 for three windows, and the sum then
starts again from zero. From then on the phase is checked at every REF cycle: the sum plus the count so far
in the window, less four FB4 periods for each cycle of it, reaching +-2 sets ``lost``, as does a REF stall.
A silent FB4 reaches it within a few cycles. A check at the window's end alone missed a reference-cycle slip
that the loop won back within about ten cycles, unless the slip happened to fall just before a window end.
With auto-recover the controller calibrates again, and without it the loop stays closed and the detector goes
back to its pre-lock rule. A first acquisition that has not locked within 24 windows (3.07 us at 250 MHz)
ends in ``cal_fail``, so a reference outside the range ends in lock or in ``cal_fail``.

A count whose FB4 echo has not returned 8 cycles after its window is taken as 0 and sets ``timeout``. The FB4
watchdog clears ``lock`` when REF stops, and ``lock`` also falls whenever the REF-domain flag falls.

Manual mode
-----------

With manual set the controller skips the band search and the gain counts. It drives the codes written to BAND
and TRIM and closes the loop after the bias and settling waits, and the lock detector then runs as after a
calibration. A first acquisition in manual mode has no limit of 24 windows, and a loss of lock with
auto-recover forces the filter again and closes the loop on the same codes.

BAND and TRIM reach the outputs on the REF edge after the write. A write that changes the band or trim while
the loop is closed (TRACK or LOCKED) sends the sequencer back to RELEASE. The filter is forced to vmid for the
settling wait, the lock detector starts again from zero, and ``lock`` falls two REF edges after the write. This
fall is not a loss of lock, so ``lost`` is not set and no interrupt follows. Lock then returns after the
settling wait and three lock windows. The same restart follows when manual is set or cleared on a closed loop
and the codes change with it (clearing manual puts back the calibrated codes, or the reset codes 8 and 4 if
the controller has not calibrated since reset). A write of the value already held changes no output, so lock
is kept. A change that lands during the settling wait takes effect under the force and does not restart the
wait, so BAND and TRIM written one after the other cost a single restart.

.. list-table::
   :header-rows: 1

   * - Manual write at tt, 262.5 MHz, locked on band 6, trim 3
     - Lock low after the write
     - Lock again after the write
   * - BAND 6 (the value held)
     - never
     -
   * - BAND 7
     - 5.7 ns
     - 0.52 us
   * - TRIM 4
     - 5.7 ns
     - 0.52 us

The table comes from the RTL against the model's tt block figures, in the logic bench case "manual band and
trim written while locked" (``signoff sim`` of the logic bench at tt in build/logic, 71 cases with no failure).
Times count from the end of the APB write. Band 7 holds the target at 0.399 V on vctrl against 0.338 V on
band 6, inside the 0.15 V headroom.

Interrupt
---------

``irq`` is a level output from a REF-domain flop. It is high while ``irq_enable`` (CTRL bit 3) is set and
either the sticky ``lost`` flag or ``cal_fail`` is set, and ``timeout`` does not raise it. It rises on the REF
edge after the flag first reads set in STATUS. It falls on the REF edge of the write that clears its last
cause: a write of 1 to STATUS bit 1 when ``cal_fail`` is low, or a CTRL write with bit 3 clear. The sequencer
leaves FAIL only through OFF, so ``cal_fail`` goes once enable is cleared, and the interrupt falls two REF
edges after that CTRL write. Setting enable again starts a new cold start.

A handler reads STATUS first. For ``lost`` it writes 0x0002 to STATUS, and with auto-recover set the
controller has already begun a new calibration. For ``cal_fail`` it writes CTRL with enable clear and
``irq_enable`` kept (0x000A with auto-recover), then sets enable again (0x000B) to retry.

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
     - 0, 1, 2, 3
     - RW
     - 0x0003
     - enable, auto-recover, manual (band and trim from BAND and TRIM, no calibration), irq_enable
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
7 LOCKED and 8 FAIL. The 12-bit count fits one register, so address 5 holds the gain difference that chose
the trim.
