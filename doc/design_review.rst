Design review
=============

The plan was reviewed before design started by three reviewers who had no part in it. They read the
specification, the plan, the locked limits and the tool notes, worked concrete cases by hand, and ran no
simulation. A second reading of the plan added R12 and R13, the review of the first transistor loop added R14
to R17, a review of the updated plan added R18 to R21, the review of the first complete design and of the
plan for its next release added R22 to R40, and the review of the release design and of the plan for the
inputs, the ring feed and the modes added R41 to R50, the review of the design with the tripled ring
and its feed, and of the plan that followed, added R51 to R63, and the review of the plan for CI, the
start-up and the transistor cold start added R64 to R72. Each finding changed the plan, and no limit
was eased.
The last column says what covers the finding today. Where that work is not built, it says so.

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
     - The bandwidth measurement's unit test on a textbook type-II loop (zeta 0.707, -3 dB at 2.06 wn,
       crossover at 1.55 wn), and the model bench's bandwidth and phase-margin rows at every corner at 250,
       262.5 and 275 MHz.
   * - R2
     - CML levels cannot switch the pump's PMOS UP pair at 0.665 V, so UP and DN switch with unequal drive.
     - fatal
     - One identical pump driver on UP and on DN restores near rail-to-rail levels. Skew is timed on the pump
       currents.
     - The pfd bench at nine points with vctrl at 0.15 V, VDD/2 and VDD - 0.15 V, timing the UP and DN
       currents of two pump copies, with nominal and with doubled wire loads, and the planted fault that
       weakens one output inverter of the pump driver.
   * - R3
     - The binary band search can keep a band that cannot reach the target (about one target in five).
     - serious
     - One more count on the next slower band, keeping the band whose count is nearer 128. The controller takes
       that count from the search itself, whose last rejected trial is always the next slower band.
     - The logic bench's two-band case at 262.5 MHz (bands at 4.45 and 4.178 GHz), its cold starts at 250,
       262.5 and 275 MHz at every corner and its sweep of 12 references from 255 to 270 MHz, and ``make
       reference-sweep``: every MHz from 250 to 275 at tt, ss and ff, then 5 MHz steps beyond until a corner
       fails (every corner locks from 230 to 285 MHz, model with the RTL, recorded in the datasheet).
   * - R4
     - Forcing vctrl leaves C1 charging through R1 when the count starts, so the gain reads 17 to 30% low.
     - serious
     - The switch forces the C1 node from a vref buffered in the bias block, at most 250 ohm, leaking at most
       20 nA at 125 C.
     - The filter bench (bias and filter, force levels stepped) at tt, ss and ff, run by ``make filter``. The
       model forces both filter nodes ideally, so the model check of the gain measurement is not built.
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
     - The ring bench at ss, -40 and 125 C (overlap_pct), and the planted fault that gives the b1 bank
       capacitor the b2 value, which the same row catches at ss. At ss the fine range is 9.9 to 11.7%,
       under the 12.5% aim, and the overlap is 5.95% at worst.
   * - R7
     - Calibration can drive the ring to 5 GHz and more, past the divider and the counter's budget.
     - serious
     - The divider must divide at the ring's highest frequency at every corner (row divider_count), the SDC
       times FB4 at 2 GHz, and the model's divider stops counting above its benched limit.
     - The ring bench (divider_slips at band 0 and the highest vctrl, nine points), the logic bench's case
       whose model divider fails above 4.6 GHz (cal_fail, no false lock), and the flow bench, whose SDC times
       FB4 at 500 ps and whose OpenSTA sessions hold the routed counter to it at the slow and fast Liberty.
   * - R8
     - A stopped clock hangs the sequencer or freezes lock.
     - serious
     - A REF-domain timeout on every count, an FB4-domain watchdog, and asynchronous reset in the FB4 domain.
     - The logic bench's cases with FB4 held low from reset, FB4 stopped in lock and REF stopped for 1 us, and
       the Icarus reset test with FB4 static.
   * - R9
     - A one-count tolerance lets a loop that slips by 0.5% read as locked.
     - serious
     - A free-running FB4 counter and a running sum of count errors, lock within +-1 and lost at +-2.
     - The logic bench's cases with the model 0.3% off frequency and with counts alternating 127 and 129.
   * - R10
     - The spur was to be read at a 4.8 ps step, three times the 1.4 ps of modulation that -35 dBc means.
     - serious
     - The last 20 reference cycles of the transistor loop run at 1.1 ps or less, or at a coarser step that a
       recorded convergence study justifies (R17).
     - The loop bench runs at 2.2 ps, which moved the static phase error by 0.10 ps and the spur by 0.05 dB
       against 1.1 ps at tt, and checks its step. The spur measurement's known-answer test (beta 35.6 mrad
       reads -35.0 +- 0.5 dBc) is in the unit tests.
   * - R11
     - The CI time missed its aim on the plan's own numbers.
     - serious
     - A 240 CPU-minute budget for both variants, two control voltages a band, short mismatch runs, and faults
       aimed at short rows.
     - Every bench prints its CPU minutes, and ``doc/bench_times.rst`` gives them for both wire variants and
       for the planted faults from the CI run. Both variants run side by side in ``make test`` on one pool of
       cores. The faults are aimed at the ring, pfd and model benches, the logic bench and the flow bench, and
       the doubled run plants only the detector and pump faults (R29).
   * - R12
     - About 85% of the ring current is mirrored from ioff with no filter, so the bias chain adds several ps of
       jitter that the planned estimate left out.
     - fatal
     - The V2I mirror gate sits behind a filter near 27 kHz (100 kohm and 60 pF, at first 160 kohm and 10 pF),
       bypassed while pon is low, and the jitter estimate takes every source that feeds the ring from
       ``.noise``.
     - The model bench's jitter row at ss with its table of sources (bias generator, ioff diode, mirror,
       filter resistor, V2I halves, ring, R1, pump) and ``doc/plots/phase_noise_ss.png``.
   * - R13
     - A running sum that never restarts keeps the pull-in of a few FB4 periods, so lock is never asserted.
     - serious
     - Before lock the sum and the window tally restart whenever the sum leaves +-1, ``lost`` is armed only
       after lock, and the sum starts from zero again when lock is asserted.
     - The logic bench's cold starts with eight DIV phases at release, its slip case after lock, and the
       planted fault that removes the restart.
   * - R14
     - The highest trim code gives about 6.1 MHz at ss, under 7 MHz, and tt sat at 7.9 MHz.
     - fatal
     - A 3-bit trim in steps of 1.21 over 3.8:1 and a filter re-centred for 10 MHz at tt.
     - The model bench's bandwidth and phase-margin rows at every corner and reference, after the
       controller's own trim, and the planted fault that doubles the pump's reference diode, which the
       bandwidth row catches because the trim counts the oscillator gain and not the pump current.
   * - R15
     - At ss the held run read the ring while the bias was still settling, and its preset fell outside the
       control range.
     - serious
     - The transistor benches start from the operating point of the bias, V2I, ring, pump and filter, solved
       alone, and fail a held run that drifts by more than 0.05%.
     - The loop and step benches at every corner, with ``held_drift_pct`` printed.
   * - R16
     - The static phase error was read on the settling tail of a 100 ps step.
     - serious
     - The steady-state rows come from a run that starts in lock and fails on more than 1 ps of drift.
     - The loop bench at every corner, with ``drift_ps`` printed beside the static phase error.
   * - R17
     - The loop bench took 56 CPU minutes a corner.
     - serious
     - Split benches, each with its own budget, and a coarser step only where a convergence study allows it.
     - The step constants' convergence studies in the bench code and ``doc/bench_times.rst``. The step bench
       is still the largest bench, because no coarser step that the studies pass saves much (design notes,
       CI cost), and the two benches cannot share one transient while the locked rows name their figures
       by bench.
   * - R18
     - Bands drifted 3.7 to 4.8% over temperature at ss, so a loop calibrated at one end lost lock at the
       other.
     - serious
     - The ring reference holds every band that the search can choose within 0.35 to 1.41% over -40 to 125 C.
     - The logic bench's cases that move the model's ring from one temperature end to the other while locked,
       at tt, ss and ff in both directions at 250 and 275 MHz.
   * - R19
     - At ss the gain count, the trim step, the reference and the V2I curvature stack to about -40% of loop
       gain.
     - serious
     - 128-cycle gain windows at vlo and vhi (about 40 counts at ss), and a wider trim.
     - ``make count-sweep`` forces the vhi count one high and one low over the 1 MHz sweep at tt, ss and ff,
       and the trim takes the gain at the predicted lock voltage. On the model with the block figures of
       commit c4027df every forced point stays within 8.92 to 11.80 MHz.
   * - R20
     - A run started from a 440 ppm preset at zero phase was not in lock.
     - serious
     - Held runs iterated to 30 ppm, the run in lock started at the model's static phase offset, with a
       lead-in.
     - The loop bench prints ``preset_error_ppm`` and ``drift_ps`` and fails above 30 ppm or 1 ps.
   * - R21
     - One loop bench with its block benches, held runs, steady-state run and step run needs at least 43
       CPU minutes a corner.
     - serious
     - The loop and step benches run side by side, each with the block benches and the calibration.
     - Both benches at every corner in ``signoff run``, with ``cpu_minutes`` in the bench notes.
   * - R22
     - The pump currents carried a systematic falling offset that the detector does not have: at tt and VDD/2
       the DN current crossed half of Icp 1.87 ps after UP, because the NMOS DN pair hands over after a gap at
       turn-off behind drivers that fall fast and rise slowly. misalignment read 4.08 ps, 4.25 ps with doubled
       wires.
     - fatal
     - The reset reaches qn of the slave latches before qp: a stronger pull-down of rstn, a 135 nm inverter
       that delays rstp, and a 6-fin SLVT qn reset device. DN's turn-off follows qn, so the falling edges
       meet, and those devices are off while the outputs rise. The route through qp leading, which the finding
       proposed, made the offset worse and is recorded in the design notes.
     - The detector bench's rising and falling offsets at nine points in both variants (falling at tt, VDD/2
       within 0.5 ps), and the mismatch bench's misalignment row in both variants.
   * - R23
     - The rising-edge spread of 1.11 to 1.22 ps came from the 1- and 2-fin devices that UP or DN owns alone.
     - serious
     - A one-at-a-time study of every detector, pump and replica device at its 1 sigma (make contributions)
       ranked them, and the converters, latches, reset devices and the drivers' pre-amplifier, loads, first
       inverters and cross-coupled pair now have twice their fins at the same density and swing.
     - The contribution table in the design notes, whose root sum of squares is within 20% of the 40-seed
       sigma, and the mismatch bench in both variants.
   * - R24
     - The mismatch bench drew two pumps where the IP has one, each with its own reference diode and replica
       amplifier.
     - serious
     - One draw of offsets for the pump and its replica, applied to both copies, while the detector and its
       drivers keep their own draw. The figure before and after the change is in the design notes.
     - The unit test that both copies receive equal offsets on every pump and replica device and that the
       detector's offsets do not repeat them.
   * - R25
     - At ff the mirror-gate filter resistor Rflt is the largest jitter source, and the notes named the loop
       filter's R1 instead. About 70% of the variance comes from the ring's current feed.
     - serious
     - The datasheet and the comment beside Rflt name it, with the figures by source. The feed redesign is
       later work.
     - The datasheet's jitter table by source at tt, ss and ff, from the model bench of the CI run, with the
       totals of both wire variants (model estimate). The V2I halves at a mirror of 4.125, the ring and its
       feed at three times the current and a mirror gate filter of 100 kohm and 60 pF bring the estimate
       under the 1.5 ps of the stretch row ``jitter_all_corners`` (design notes, Oscillator).
   * - R26
     - The jitter estimator has no independent check: nothing compares it with a simulation that carries noise
       in the time domain.
     - serious
     - A transient-noise run of the ring with its V2I and bias at tt, with seeded sources sized from the same
       .noise densities, held against the estimator's free-running figure within 2 dB.
     - ``make noise-check``: the free-running ring with its V2I and bias at the model bench's tt lock state,
       with the feed's noise and the ring's white noise as seeded sources, reads -86.99 and -108.76 dBc/Hz at
       1 and 10 MHz against -87.17 and -108.85 from the estimate for the same sources, within 0.2 dB
       (schematic, commit 78dbb86, design notes, Jitter estimate). The ring's flicker noise, 18 dB below the
       feed at 1 MHz, is left out of the check.
   * - R27
     - The bandwidth sits high in its 7 to 13 MHz window (10.3 to 12.46 MHz at tt), so a gain count one off at
       a trim-code boundary would break the row, and at ff from 250 to 260 MHz the trim already sits on code
       0.
     - serious
     - After trim, 8 to 12 MHz at every point of a 1 MHz reference sweep at every corner, no corner on an end
       code, and 7 to 13 MHz with the gain count forced one count high and one count low.
     - The trim table corrects the count difference to the gain at the lock voltage that the two counts
       predict. Over the 1 MHz sweep on the model (block figures of commit c4027df) the bandwidth reads 9.69
       to 10.98, 8.98 to 11.80 and 10.22 to 11.30 MHz at tt, ss and ff, on codes 3, 5 and 6, and 1, and with
       the count forced it stays within 8.92 to 11.80 MHz. The least room is 1.7% at ss, 270 MHz.
   * - R28
     - Benches limited runs by wall-clock time, and a CI run on a loaded machine failed on one.
     - serious
     - Every transient is bounded by its count of time points, detailed routing by its passes, and signoff's
       minutes are at least twice each bench's CPU.
     - The unit tests of the point bound (a deck that reaches it fails), a scan of the bench code for a
       time-out on any process call, and the minutes check of ``doc/bench_times.rst``.
   * - R29
     - CI did not fit its aim, and a 2-core machine could not run it.
     - serious
     - The controller, ring and flow faults are each planted in one run (the ring fault in the nominal run, the
       controller and flow faults in the doubled run), so that every fault gets two of signoff's jobs on eight
       cores, and both variants share the cores. Runs of a bench point that share no input run side by side.
       The transistor benches keep 2.2 ps, because the coarser steps studied either failed or saved about 7%.
     - ``doc/bench_times.rst`` from the CI run, with its wall time and the 2-core estimate, and the tests that
       both runs plant the faults that the wire loads reach and that every other fault is planted once.
   * - R30
     - The datasheet gives no reference requirements, pin loads, power-up sequence or programming sequences,
       says nothing of OUT during calibration, and has no behavioural view. The README has no quick start, and
       a mistyped CORNER empties the previous run's folder.
     - serious
     - Integration sections in the datasheet, a behavioural SystemVerilog view of the analog macro checked
       against the model, two README commands, and the Makefile's arguments checked before signoff runs.
     - Partly. The datasheet's integration sections (reference input, supply, pins, power-up and reset, OUT
       before lock, programming, interrupt, plots with their runs, views), the behavioural view and its
       Icarus cold starts against the model at nine points in pytest, the two README commands and the
       argument check (tests/test_make_args.py with ``nokit``). The main job takes 31 CPU minutes, not a few.
       The detector fails with REF edges of 75 ps or more, so the datasheet limits REF edges to 50 ps.
   * - R31
     - With manual mode set, a write of BAND or TRIM while locked moves the loop at once and STATUS still
       shows lock.
     - serious
     - A manual band or trim change while locked clears lock and restarts the lock detector, or is refused
       until the loop is stopped.
     - A change of the driven band or trim on a closed loop sends the sequencer back to its release state:
       the C1 node is forced again, lock falls and the detector restarts. The logic bench's case writes the
       held band (lock kept), the next band and a new trim while locked, and expects lock to fall and return
       each time. Icarus unit tests cover the RTL and the synthesised netlist.
   * - R32
     - Spurs of -85 to -94 dBc are printed below the simulation's own floor.
     - moderate
     - The loop bench prints ``spur_floor_dbc``, the same fit at 1.5 times REF, and the datasheet gives a spur
       under its floor as below the floor.
     - The unit tests of the floor (a tone at REF is not seen at 1.5 times REF, and the reverse) and the
       datasheet's spur table.
   * - R33
     - The logic bench reads block figures that nothing ties to today's netlists.
     - moderate
     - Each block-figure file records the SHA-256 of the netlists that made it, comments left out.
     - A test that fails when ``ip/`` gives another digest, and its run on a copy with one fin changed.
   * - R34
     - The force buffer idles at 200 uA in lock while the ring core, the main noise source, gets about 0.26 mW
       of 1.42 mW, and the controller's power is vectorless.
     - moderate
     - The force buffer's output stage follows force, its power goes to the ring, and the controller's power
       is taken with the activity of a locked run.
     - Partly: the whole force buffer is off while ``force`` is low (R42), which returns 0.17 mW at tt. The
       ring and its feed now draw 1.48 to 1.62 mW at tt (ring bench), three times their old current, within
       the 3 mW of analog power at tt. The flow bench now takes the controller's power with the activity of
       a gate-level run of the routed netlist in lock, 333 µW at tt against 717 µW vectorless (design
       notes, Controller flow).
   * - R35
     - A lower mirror-gate pole can leave the ring current settling after calibration, and the resized feed
       sets the band drift over temperature that a calibrated loop must hold; no row would show either.
     - serious
     - The ring current's settling after pon is measured at every corner (under 0.1% at the start of the band
       search), the cold start is recounted if the wait grows, and the controller's band choice is replayed
       over the 1 MHz sweep at both temperature ends.
     - Partly: the block figures carry the digest of the netlists that made them (R33), and the start-up
       bench (``make startup``, no locked row) gives the ring current within 0.1% of its settled value over
       the band search's first count window at tt, ss and ff and three temperatures, with the 88-cycle wait
       (design notes, Oscillator). The logic bench's temperature cases calibrate at either end, move the
       blocks to the other end and drift the supply by 20 mV either way at the 1 MHz/mV pushing target, and
       print the least room of the band the controller chose at each process; ``make temperature-sweep``
       runs them over the 1 MHz sweep (least room 1.36% at ss, model). The measured DC pushing exceeds that
       bound, so the room at the measured pushing stays open with R43.
   * - R36
     - The rising edge set detector_skew at ff, 125 C (3.50 ps, 3.72 ps doubled), and a falling-edge remedy
       would leave it.
     - serious
     - A 4-fin cross-coupled pair in the pump drivers narrows the nine-point rising spread instead of shifting
       it, and the reset amplifier grew with the reset devices so that the pulse stays within 36 to 80 ps.
     - The detector bench, which prints the rising and falling offsets apart at every level, at nine points in
       both variants.
   * - R37
     - The weak-pull-down fault of the pump driver moved only the falling edges, so it would escape once they
       were centred.
     - serious
     - The detector fault is now a 4-fin pull-up on the driver's op output inverter in place of 16, chosen
       from a detector run of the patched copy at all nine points, where it reads at least 0.5 ps over the
       limit at ss. Its figures are in the design notes.
     - The faults check of both sign-off runs.
   * - R38
     - The listed CPU cuts leave about 530 CPU minutes.
     - serious
     - Faults planted where they can act, both variants on one pool of cores, minutes at twice the CPU, and a
       re-total from the CI run.
     - ``doc/bench_times.rst``. KLU, a coarser step and one shared transient were each tried or weighed and
       not taken, for the reasons in the design notes (CI cost).
   * - R39
     - One trim code is about 1.2 in bandwidth, so one code either way cannot be held within 7 to 13 MHz with
       1.21 steps, and the worst points (12.46 MHz at tt, 12.33 MHz at ss) lie at 270 MHz, outside a test at
       250, 262.5 and 275 MHz.
     - serious
     - Robustness to the gain count rather than to a whole code, over the 1 MHz sweep, with the slope at the
       predicted lock voltage or a finer trim where centring alone cannot give 8 to 12 MHz.
     - The slope at the predicted lock voltage, taken from the two counts that the cold start already makes,
       with R27's test. The figures are those of R27.
   * - R40
     - After a long UP pulse the UP current, set through vbp by the replica amplifier, overshot and rang for
       about ten cycles (0.21 to 1.51 of its benched charge at ss), while DN held, and the model's ring table
       read 8.7% high in gain at ff at the lock voltage. model_agreement read 19.7% at ff.
     - serious
     - The replica amplifier compares dump, whose capacitor now equals C1 + C2, with a copy of the filter's C1
       node, so that a pulse moves the two alike and the amplifier does not see it. The blocks bench lets the
       shape band settle 2 ns after each vctrl step, where the V2I's second half turns on.
     - The pulse-train bench (make pump-train, train memory at most 5% at tt, ss and ff), the step bench's
       model_agreement row and its charge_ratio_worst_pct figure, and the unit test of the block table against
       a ring with a V2I-like settling tail. The charge ratio still misses its 5% aim (the design notes,
       Charge pump), while model_agreement is within its 10% target at every corner.
   * - R41
     - A REF edge of 75 ps or more (0 to 100%) double-clocks the detector: UP rises again on REF's falling
       edge, because the converter's pair sees REF and one inverter's complement, both latches of a flip-flop
       conduct, and the tied-high D races through.
     - serious
     - Each converter squares its own input with two inverters ahead of its pair, the same cell on REF, DIV
       and pon, so that the pair sees the stage's edge whatever the source's.
     - The detector bench's 400 ps REF run at nine points, which prints the UP pulses that do not pair with a
       REF rising edge, and the reference-input table at tt, ss and ff with 20 to 400 ps edges at 40 to 60%
       duty. ``misalignment`` and ``detector_skew`` in both variants.
   * - R42
     - The force buffer oscillates in lock at 4 to 5.5 GHz with the force switch open, its tone reaches the
       pump references through the shared tail bias, and the locked loop swings by 0.65 ps at ff.
     - fatal
     - The buffer is enabled by ``force``: its tail, second stage and output stage are off while ``force`` is
       low, the feedback divider is opened, and ``vref`` is held at VDD/2 from the ladder, so the open switch
       keeps its small drain-source voltage. A resistor in series with the Miller capacitor gives the margin
       into the C1 load when it is on.
     - The generator bench (power-up with ``force`` high and low, every internal node), the buffer's loop
       margin in the design notes, and the loop bench's ``phase_pp_ps`` and bias ripple figures at every
       corner in both variants. The pump's own kick on ``iref`` is taken up by a 500 fF bypass on its
       reference line, and the run in lock starts at the model's offset and frequency, so every bias output
       holds within 20 uV and ``phase_pp_ps`` within 0.2 ps at every corner in both variants (CI run at
       156d932).
   * - R43
     - The supply pushes the ring by 4 to 10 MHz/mV at DC, mostly through the bias generator.
     - serious
     - The fixed ring current referred to a voltage that does not follow vdd, and the V2I and ring term brought
       under 1 MHz/mV.
     - Not met. Four attempts at a reference that does not follow vdd are recorded with their figures in the
       design notes (Bias generator). Without the supply the reference loses the corner term that 3VDD/8
       gave, and every Vgs difference that stands in for it carries a temperature slope in this kit, so the
       bands drift further over temperature. The fourth, on a V2I and ring that were not taken, met the ring
       rows and gave more room after a 20 mV drift than the built design, but found no operating point at
       -40 C in two benches. The ring bench prints the DC pushing at every point (-7.31, -3.03 and -9.72
       MHz/mV at tt, ss and ff near 4.2 GHz), the supply_push bench splits it by block, and the item stands on
       the open-items list.
   * - R44
     - The static phase error follows DIV's edge shape from the divider's last stage against REF's source edge.
     - moderate
     - The squaring stages of R41 give both converters' pairs the same edge.
     - The loop bench's static phase error at every corner in both variants, and its rerun at ss with 200 ps
       REF edges (``make ref-edge-runs``).
   * - R45
     - The datasheet cited a document outside the repository, and the status documents reported a run of a
       commit that a later one had mended.
     - moderate
     - The datasheet states its own output-clock targets, and the README and the verification document give
       the whole CI run of the commit that they describe.
     - A datasheet test that the generated text cites no outside document.
   * - R46
     - At a slow REF edge the first squaring inverter's trip-point offset becomes a static offset: 4 and 6 fins
       would give about 2.8 ps sigma at a 400 ps edge.
     - serious
     - The first inverter is 36 and 48 SLVT fins, sized from the slope, with its trip point within 10 mV of
       VDD/2 at every corner.
     - The mismatch bench at tt and the loop bench's static phase error at ss with 200 ps REF edges
       (``make ref-edge-runs``), with the figures in the design notes. The trip point is covered, but the
       stage's delay grows with REF's edge, so misalignment with 200 ps edges reads about 10 ps and stays an
       open item. Three changes to the converter were tried, and the best (4.39 ps at 0.42 mW more supply)
       was not adopted.
   * - R47
     - The ×32 mode reads 13 to 14 MHz with the ×16 trim target.
     - serious
     - The ×32 mode gets its own trim target.
     - Not built. It belongs to the modes.
   * - R48
     - The ×32 cold start keeps its waits in REF cycles.
     - serious
     - Every settling wait scales with the ratio.
     - Not built. It belongs to the modes.
   * - R49
     - The fixed ring current follows vdd by design.
     - serious
     - The fixed current referred to a voltage that does not follow vdd.
     - Not met: the same four recorded attempts as R43, and the item stands on the open-items list.
   * - R50
     - The modes' CPU budget did not cover their runs.
     - serious
     - The ×32 figures come from the ×16 benches of the same corner, and one ×32 transient at tt.
     - Not built. It belongs to the modes.
   * - R51
     - CI took 107 to 119 of its 120 minutes on its own host, which runs up to 2.7 times slower than the
       fastest host seen. The loop and step benches' whole-IP time points set most of the work.
     - serious
     - Fewer whole-IP time points: a step limit by corner from a recorded convergence study, a lead-in by
       corner, held runs read from OUT's runs of 16 periods, and a first move of vctrl from a spline
       through the ring table. A fixed reference deck, run alone before the sign-off runs, times the host.
     - ``make step-study`` and its tables in the design notes (CI cost), and ``doc/bench_times.rst`` from the
       CI run at a1fae66, with the time points of every loop and step point and the reference deck's CPU:
       899,379 whole-IP time points against about 1.32 million, and 37 minutes against 76 at b9ba946. Not
       met: 270 CPU minutes on a host whose reference deck takes 12.0 s, against the 200 aimed at, which
       stands on the open-items list.
   * - R52
     - The cold start leaves 36 ns of the 3 us row at ff and 250 MHz.
     - serious
     - One lock window of room, taken from the fixed sequence.
     - Lock after three lock windows instead of four, which keeps the restart of the tally before lock. The
       reference sweep's table gives each cold start's room to the row: at least 234 ns at tt, ss and ff
       over 250 to 275 MHz in 1 MHz steps in both variants (``make reference-sweep`` at commit 25778cc,
       model with the RTL). A 64-cycle bias wait was tried and breaks the start-up bench's 0.1% at ss.
   * - R53
     - The ring feed adds 0.92 ps at ff against its 0.8 ps budget and R1 0.48 ps against 0.4 ps, while the
       detector's and divider's timing noise is not yet counted.
     - moderate
     - The ff feed and R1 within their budgets, and the detector and divider terms bounded.
     - Not met: both misses stand on the open-items list with their figures and run, beside the detector and
       divider term.
   * - R54
     - Eight bench decks load ``ioff`` and ``iref`` with stand-ins from before the tripling.
     - serious
     - The decks instantiate the IP's own cells as loads.
     - The generator, filter, block, pump-train, pump-noise and start-up decks place ``v2i``, ``cp`` and
       ``cp_amp`` on the generator's outputs, and ``tests/test_loads.py`` checks every output's cell. The
       generator tables are rerun in the design notes (Bias generator), and the block figures that the model
       reads did not move.
   * - R55
     - The pin table and the controller's output loads predate the tripling.
     - serious
     - Per-pin loads from the netlists in the pin table and the SDC.
     - ``make pin-table`` generates the datasheet's pin table and ``flow/pin_loads.sdc`` from the netlists and
       the kit's gate capacitance per fin (``make gate-capacitance``), and the flow bench prints its slew and
       capacitance violations at the slow and fast Liberty, 0 and 0 at 17.5 to 30.6 fF a pin (design notes,
       Controller flow). No locked row reads those two counts yet.
   * - R56
     - The ring bench's table runs 0.07 to 0.22% fast against the whole IP, so the loop and step benches
       need extra held runs.
     - moderate
     - The ring bench given the load that the IP puts on the ring.
     - It was not a load: the ring decks' 1 Gohm shunts ran the ring about 1850 ppm fast at tt, and the held
       runs started with the bypass closed. One ring deck now serves the ring bench and the table at the
       whole IP's 10 Gohm, and the start is solved with ``pon`` high. The first held run reads +558, +204 and
       -100 ppm at tt, ss and ff in the loop bench and -118 ppm in the step bench at tt, and the second
       lands within 15 ppm everywhere (design notes, Oscillator). At tt the table's 4 ps step against the
       loop bench's 2.2 ps keeps the first run outside 300 ppm.
   * - R57
     - The open-items list quoted a design not in use and missed budget misses.
     - moderate
     - The supply-pushing row gives the built design's +1.43 MHz/mV, and the ff jitter budget by source and
       the V2I and ring power budget have rows of their own.
     - A reading of ``signoff/pending`` against the datasheet's figures of the CI run at b9ba946.
   * - R58
     - The plan asked for misalignment at slow REF edges, where the offset is a static one.
     - plan error
     - The REF-pin offset against REF's edge, with its spread and supply sensitivity, in the datasheet.
     - ``make ref-edge-table`` and the datasheet's REF-edge table at tt, ss and ff, with the loop at ss with
       200 ps edges started at the converter's offset (design notes, Detector). A planted fault that
       bypasses the squaring stage is caught by ``slow_ref_pairing`` in both runs.
   * - R59
     - The model's inputs would move while the cold start has 36 ns of room.
     - serious
     - The bench loads and the ring load come in the same work as the start-up room.
     - The start-up room of R52 is read on the block figures of the mended decks. The block case files now
       hash the decks that the block benches complete with the netlists, so a deck change makes them stale
       (``tests/test_cases_netlist.py``).
   * - R60
     - A lead-in cut that the drift check allows breaks ``phase_swing``.
     - serious
     - The lead-in is cut only as far as ``phase_swing`` keeps half its margin at every corner in both
       variants.
     - The step study's loop runs at lead-ins of 5, 10, 15 and 20 cycles in both variants, and the lead-ins
       of 5, 15 and 5 cycles at tt, ss and ff that it allows.
   * - R61
     - A pool of slots would make bench points wait inside signoff's minutes.
     - serious
     - No point waits for a slot. What starts is set by signoff's jobs and by each bench's fixed runs side by
       side, and the cost of crowding is measured.
     - ``make crowding``: the reference deck alone and with as many copies as cores and twice that, with
       the figures in the design notes (CI cost).
   * - R62
     - The CPU target rested on a ratio that crowding does not give.
     - serious
     - The target is counted in whole-IP time points, and CPU minutes compare across hosts in reference-deck
       units.
     - ``doc/bench_times.rst``, which gives both, from one CI run.
   * - R63
     - The transistor cold start would read its phase error on a settling tail, from ideal drivers.
     - serious
     - The run goes on until the error settles, with each controller output driven through a kit cell.
     - ``make cold-start``: the whole IP on transistors at tt and 262.5 MHz from power-up, with the RTL in
       ``d_cosim`` and each output through the routed controller's BUFx2, run until 20 cycles after lock
       held within 20 ps and 1 ps of drift. It matched the model's band, trim and lock time (2.580 against
       2.579 us) and its counts within one edge, and its last 20 cycles the loop bench's run in lock at the
       same reference (design notes, Controller; datasheet, Power-up and reset).
   * - R64
     - The controller's slew and capacitance counts gated nothing, so an RTL or SDC change that let a weak
       cell drive b3's 288 fins would pass with the same slack.
     - moderate
     - Four locked rows, ``max_slew_slow``, ``max_slew_fast``, ``max_cap_slow`` and ``max_cap_fast``, each at
       most 0, on the flow bench's figures.
     - The flow bench in both variants.
   * - R65
     - Through the V2I and ring supply alone the ring was pushed by +0.52, +2.30 and -0.90 MHz/mV within
       nanoseconds of a supply step at tt, ss and ff, unfiltered, so at ss about 12 nV/rtHz of flat supply
       noise added 10% to the jitter.
     - serious
     - The pushing at 1 and 10 MHz tones at most 1 MHz/mV at every corner, with the tolerated density given at
       each frequency and the filtering that an integrator must provide.
     - Not met. The ring bench composes the pushing at 1 and 10 MHz at each point: 0.45 and 0.40 MHz/mV at tt,
       but 2.69 at ss, from the V2I and ring supply. A remedy that met it at every corner (SLVT ring stages
       and a 1440-fin mirror, +0.65 MHz/mV at ss) spent the ring's temperature room and failed the logic
       bench's temperature cases, so it is recorded and not taken (design notes, Oscillator), and the item
       stands on the open-items list.
   * - R66
     - The calibration on transistors had been seen only at tt.
     - serious
     - The transistor cold start at ss at the slowest reference of the sweep and at ff at 250 MHz.
     - Not built. It follows the bandwidth work (R70).
   * - R67
     - The datasheet's programming figures predate the controller that ships.
     - serious
     - Every timing figure of the power-up, programming and recovery sections regenerated from the shipped
       RTL, with the meaning of ``lock`` and a recovery sequence that also polls for ``cal_fail``.
     - Not built.
   * - R68
     - The first tolerated supply densities cut the supply noise off at the loop's bandwidth.
     - serious
     - Every tolerated density is taken through the model's 1 - H at each corner.
     - The supply table's tolerated density is computed through the model's 1 - H from the composed K(f) at
       each corner, with a test of a frequency-dependent K against a hand integral (44.6, 11.7 and 35.6
       nV/rtHz at tt, ss and ff, supply_push bench of ``make integration-figures`` at 30b679e, schematic and
       model), in the datasheet's supply section.
   * - R69
     - The transistor cold start at ss could pass a lock beyond 3 us against a comparison with the model
       within 10%.
     - serious
     - Each transistor cold start is judged against the 3 us row and the model within one lock window.
     - Not built (R66).
   * - R70
     - The transistor cold starts would run before the work that changes the calibration.
     - moderate
     - The bandwidth work comes first.
     - The order of work.
   * - R71
     - The ss cold start cannot resolve the bias settling that it is chosen for.
     - moderate
     - The run reports the mirror gate's distance from its settled value at pon's rise and at the first
       count window.
     - Not built (R66).
   * - R72
     - Supply tones in the ring bench would cost 115 to 130 CPU minutes in a CI run.
     - moderate
     - The bench composes K(f) = K_fast + K_slow/(1 + jf/fp) from a step run, the DC runs and the gate's pole,
       and a make target checks the composition against a 2 us tone.
     - The ring bench's pushing figures at every point, from a step up and a step down, the DC runs and an
       ``.ac`` run of the gate's pole, and ``make supply-tone``: at tt the 2 us tone reads 0.451 and 0.409
       MHz/mV at 1 and 10 MHz against 0.446 and 0.404 composed, at ss 2.693 and 2.694 against 2.694 and 2.694,
       and at ff 0.470 and 0.250 against 0.467 and 0.254 (design notes, Benches).
