Design review
=============

The plan was reviewed before design started by three reviewers who had no part in it. They read the
specification, the plan, the locked limits and the tool notes, worked concrete cases by hand, and ran no
simulation. Each finding below changed the plan, and no limit was eased. The last column says what covers the
finding today. Where that work is not built, it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Icp 100 uA with a 10 MHz crossover puts the closed-loop -3 dB point at 16 to 17 MHz once the sampling
       delay and the V2I pole are counted, above 13 MHz at every corner.
     - fatal
     - Bandwidth is the closed-loop -3 dB frequency with the sampling delay. The filter is sized for a 6.5 MHz
       crossover (Icp 50 uA, R1 9 kohm, C1 15 pF, C2 0.5 pF).
     - Not yet built: the bandwidth measurement, its unit test on a textbook type-II loop and the model bench.
       The filter values are in the loop filter.
   * - R2
     - CML levels cannot switch the pump's PMOS UP pair at 0.665 V, so UP and DN switch with unequal drive.
     - fatal
     - One identical pump driver on UP and on DN restores near rail-to-rail levels. Skew is timed on the pump
       currents.
     - The pfd bench at nine points with vctrl at 0.15 V, VDD/2 and VDD - 0.15 V, timing the UP and DN
       currents of two pump copies.
   * - R3
     - The binary band search can keep a band that cannot reach the target (about one target in five).
     - serious
     - One more count on the next slower band, keeping the band whose count is nearer 128.
     - Not yet built: the controller, its cocotb case and the model sweep of REF.
   * - R4
     - Forcing vctrl leaves C1 charging through R1 when the count starts, so the gain reads 17 to 30% low.
     - serious
     - The switch forces the C1 node from a vref buffered in the bias block, at most 250 ohm, leaking at most
       20 nA at 125 C.
     - The filter bench (bias and filter, force levels stepped) at tt, ss and ff. The model check of the gain
       measurement is not yet built.
   * - R5
     - A 2:1 band span and a VDD/R ring current leave about 4% for every device and temperature effect, and the
       ring bench had no bias generator.
     - serious
     - The ring bench includes the bias generator, and the coarse span is sized from the measured nine-point
       spread.
     - The ring bench at nine points with the bias generator driving ioff.
   * - R6
     - A binary bank with ideal capacitors steps about 8% at ss, leaving 1.9% of overlap.
     - serious
     - Bank elements sized for near-equal steps, step at most 7% and fine range at least 12.5%.
     - The ring bench at ss, -40 and 125 C (overlap_pct).
   * - R7
     - Calibration can drive the ring to 5 GHz and more, past the divider and the counter's budget.
     - serious
     - The divider must divide at the ring's highest frequency at every corner (row divider_count), the SDC
       times FB4 at 2 GHz, and the model's divider stops counting above its benched limit.
     - The ring bench (divider_slips at band 0 and the highest vctrl, nine points). The SDC and the model's
       divider are not yet built.
   * - R8
     - A stopped clock hangs the sequencer or freezes lock.
     - serious
     - A REF-domain timeout on every count, an FB4-domain watchdog, and asynchronous reset in the FB4 domain.
     - Not yet built: the controller and its cocotb cases.
   * - R9
     - A one-count tolerance lets a loop that slips by 0.5% read as locked.
     - serious
     - A free-running FB4 counter and a running sum of count errors, lock within +-1 and lost at +-2.
     - Not yet built: the controller and its cocotb cases.
   * - R10
     - The spur was to be read at a 4.8 ps step, three times the 1.4 ps of modulation that -35 dBc means.
     - serious
     - The last 20 reference cycles of the transistor loop run at 1.1 ps or less.
     - The loop bench checks its step over those cycles and fails above 1.1 ps. The spur measurement's
       known-answer test (beta 35.6 mrad reads -35.0 +- 0.5 dBc) is in the unit tests.
   * - R11
     - The CI time missed its aim on the plan's own numbers.
     - serious
     - A 240 CPU-minute budget for both variants, two control voltages a band, short mismatch runs, and faults
       aimed at short rows.
     - The CPU minutes of every bench, recorded in the bench notes. The doubled-wire variant and the faults are
       not yet built.
