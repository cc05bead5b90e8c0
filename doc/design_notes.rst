Design notes
============

Each note is a design failure met while building the blocks, the loop and the controller, with its cause and
its fix. The figures are from the schematic, or from the model where a note says so, in the scratch and bench
runs named.

Loop bring-up
-------------

We closed the loop first on behavioural blocks (``benches/behavioural``: an XSPICE oscillator and divider, a
flip-flop detector with a delayed AND, and a current-source pump) around the real loop filter, at tt with a
250 MHz reference. It settled from a 100 ps error to -3 ps in 60 reference cycles. The transistor blocks were
then put in one at a time, oscillator first (bias, V2I and ring), then the divider, the pump and the detector.

The whole IP has no operating point.
   ngspice found no operating point for the full deck (gmin and source stepping both failed), although each
   block bench converges on its own. The first loop bench therefore started from zero (``uic``), and at ss
   its held run read the ring while the bias generator was still settling (up to 36 ns at ss), 5.7% above
   the ring bench, so its corrected preset fell outside the control range. The transistor benches now solve
   the bias generator, V2I, ring, pump, replica amplifier and filter alone, with the divider nodes held, and
   hand that solution to the whole deck as ``.ic`` on every node, so that only the detector is solved there.

``uic`` left the devices' internal nodes at zero.
   With ``uic`` and the operating point as ``.ic``, OUT still ramped by 2% over the first 3.5 ns, because
   ngspice takes no ``.ic`` on the BSIM-CMG internal nodes and they start at 0 V, which kicked the V2I mirror
   gate to 1.01 V. The whole deck now solves its own operating point with every start node held by ``.ic``
   (no ``uic``), with ``noopiter`` so that it goes straight to gmin stepping. A node held exactly at a rail
   (the pump inputs) makes that solve singular, so the pump inputs are left to the detector.

The time step moved the ring's frequency.
   With the oscillator on transistors, the first bench ran the settling part at a 4.8 ps step limit and the
   last 20 reference cycles at 1.1 ps. The phase error, which had settled to -3 ps, fell to -20 ps as soon as
   the step changed, and vctrl dropped by 1.9 mV. The simulated ring runs about 0.1% faster at the finer
   step, which the loop sees as a frequency step. The bench now runs the whole transient at one 1.1 ps limit.

A breakpoint train did not hold the step.
   ngspice cannot change its step limit during a run. A dummy PWL source with a breakpoint every 1.1 ps made
   ngspice cut the step tenfold after every breakpoint (median 0.18 ps). This is moot since the whole run
   now uses one limit.

The full transistor deck stopped with "timestep too small".
   The first full run stopped at 62 ns, with ngspice naming the branch of the vsel1 source. The bias
   generator's select logic is also fragile in the filter bench at a 20 ps step. The loop bench now feeds
   every control input through 200 ohm, as it does REF, and runs at a 1.1 ps step.

Bias generator
--------------

Standby current with pon low.
   19.7 uA flowed with pon low because the pull-up on the reference gate leaked through the amplifier's pair
   into its mirror diode. A two-stage reference amplifier removed that path (27 nA at tt).

Force level vlo 17 mV high.
   The single-stage buffer's input pair was near triode at 0.09 V because it had to drive the output
   inverter's 0.34 V trip point. A three-stage buffer with a low mirror voltage fixed it.

Offset of 2.3 mV at ss, 125 C.
   The tail current moved with the common mode while the second-stage load was fixed. The load now copies
   the mirror current.

Ring current spread.
   The first ioff reference spread from 0.89 to 1.17 of its tt value because the self-bias loop amplified
   mirror errors. Routing the resistor current through the device that sets Vgs brought it to -10% and +12%
   (a VDD/R current spreads -21% and +31%).

No operating point at tt, -40 C.
   A 2-fin reference device left the saturation region at Vds = VDD/4, which flips the sign of its loop.
   Three fins at 50 nm converge at all nine points.

Force buffer oscillated in lock.
   In the whole IP in lock, ``vref`` swung by 474 mV peak to peak at 5.49 GHz at ff and by 180 mV at
   4.18 GHz at tt, and the outputs carried the tone through the shared tail bias ``pb`` (``iref`` 2.6 mV,
   ``iamp`` 3.4 mV and ``ioff`` 2.6 mV peak to peak at ff). The generator alone with the loop filter as its
   load and ``force`` low did the same, and was quiet at ss (design review, R42). The buffer ran whenever
   the supply was up. It is a two-stage amplifier with 20 fF of Miller compensation ahead of a 40-fin
   inverter, and it was compensated into the C1 node. With the force switch open the inverter drives
   almost nothing, and the loop oscillates. The buffer also draws 0.17 mW at tt, 25 C, which bought
   nothing in lock.

   The buffer is now enabled by ``pon`` and ``force`` together, from a NAND in the generator, so it runs
   only while the switch is closed. When it is off, its tail gate is switched from ``pb`` to vdd (a switch
   in the tail's source would take the headroom that the pair needs at ss), the first stage's output, tail
   and mirror nodes are pulled to vss, the second stage's load gate goes to vdd, and both output gates are
   turned off. The feedback divider is opened at its foot by a 40-fin switch, so that it does not load
   ``vref``, and a 1-fin transmission gate holds ``vref`` at VDD/2. The open force switch therefore sees
   almost no drain-source voltage in lock (``vc1`` sits near VDD/2), so its leakage does not grow. The hold
   level comes from a 2 x 400 kohm string of its own under the ladder's power-down switch. A first version
   took it from a new VDD/2 tap on the ladder, and the tens of nanoamps that leak into the hold at 125 C
   then moved the ``ioff`` and ``iref`` gates by 7.6 and 1.9 mV between ``force`` high and low at ss, so
   the ring current in lock was not the one calibrated (generator bench, ss, 125 C). With the string the
   taps move by about 1 uV. The
   held ``vref`` sits 10.7 mV above the buffer's level at ss, 125 C and 3.5 mV below it at ff, 125 C
   (operating points, scratch run of this branch), because the idle output stage leaks into the hold.

   While ``force`` is high the buffer drives C1 through the 72-fin switch, and above about 50 MHz the
   switch resistance makes that load resistive. A 30 kohm resistor in series with the Miller capacitor
   (a zero near 300 MHz) puts the crossover there. The generator bench opens the loop at the gate of the
   feedback input with 1 MH and injects through 1 F, with the filter's switches closed, and gives the
   margins below (phase margin in degrees with the crossover in MHz, the least gain margin of the three
   levels, and the least phase margin at any frequency where the loop gain is above unity). The runs are
   ``signoff sim signoff/pudix.toml generator`` at tt, ss and ff, scratch runs of the working tree at
   0cbcaf3 with the IP's own cells as the generator's loads (schematic).

   .. list-table:: Force buffer loop margins with ``force`` high (schematic)
      :header-rows: 1

      * - Corner
        - VDD/4
        - VDD/2
        - 3VDD/4
        - Gain margin (dB)
        - Least phase (deg)
      * - tt, -40 C
        - 99.5 (237)
        - 124.4 (388)
        - 124.7 (380)
        - 13.4
        - 20.2
      * - tt, 25 C
        - 90.6 (186)
        - 109.3 (259)
        - 115.2 (276)
        - 15.5
        - 22.9
      * - tt, 125 C
        - 78.6 (134)
        - 93.1 (177)
        - 101.2 (183)
        - 18.8
        - 29.5
      * - ss, -40 C
        - 86.0 (119)
        - 121.6 (216)
        - 111.9 (173)
        - 13.9
        - 19.1
      * - ss, 25 C
        - 81.4 (101)
        - 107.5 (153)
        - 108.5 (150)
        - 16.2
        - 22.1
      * - ss, 125 C
        - 73.2 (78)
        - 91.8 (108)
        - 99.3 (113)
        - 19.4
        - 29.3
      * - ff, -40 C
        - 112.2 (512)
        - 125.5 (723)
        - 133.0 (893)
        - 12.7
        - 21.6
      * - ff, 25 C
        - 99.1 (360)
        - 110.5 (460)
        - 118.5 (513)
        - 14.9
        - 24.0
      * - ff, 125 C
        - 83.5 (239)
        - 94.4 (306)
        - 101.3 (309)
        - 18.3
        - 30.1

   The least phase lies between 7 and 47 MHz, where the loop gain is still 22 to 43 dB. There the Miller
   pole and the output pole into C1 take the phase to within 19 to 30 degrees of -180, before the switch
   zero lifts it again. The loop never crosses -180 degrees above unity gain, but a large step overshoots.
   From VDD/4 to VDD/2, ``vc1`` overshoots by 5.2 to 23.3 mV (19.0 mV at ss, 125 C, where it is within
   0.5 mV after 25.4 ns).

   The force levels are 0.15 to 0.20% lower than before at the nine points (operating points, scratch run
   of this branch), because the divider's foot switch adds 0.1 to 0.2 kohm to Rf2. The blocks bench at tt
   gives 0.17462, 0.34922 and 0.52383 V against 0.17494, 0.34986 and 0.52478 V in
   ``tests/cases/blocks_tt.json``. The filter bench at tt therefore reads a force error of 1.10 mV against
   0.146 mV before, since it compares ``vc1`` 8 cycles after each step with the exact fraction of VDD. Its
   other figures hardly move: ``iref`` 9.933 against 9.935 uA, ``ioff`` 86.31 against 86.28 uA, settling
   9.40 against 9.34 ns and a standby current of 27.5 against 26.7 nA (filter bench at tt, before at
   commit a6c999e and after at 9fee451, scratch runs).

   The same bench runs the generator from power-up twice at each temperature, once with ``force`` high and
   once with it low, with the loop filter on ``vref``, C1 starting at VDD/4, and the pump, its replica
   amplifier and the V2I on the outputs as in lock. ``force`` then toggles at 150 ns, and the run ends 80 ns
   later. Each 20 ns window
   before the toggle and at the end gives the peak to peak of every output and of every net inside
   ``bias``, and the settling time is the time after ``pon`` or the toggle at which ``iref``, ``iamp``,
   ``ioff``, ``vref`` and, with the switch closed, ``vc1`` stay within 0.5 mV of their window's mean.
   After ``force`` rises, C1 is driven from VDD/4 to VDD/2, a larger step than a calibration from lock
   takes, because ``vc1`` sits near VDD/2 there. It settles within the controller's 8-cycle wait (29 ns
   at 275 MHz) at every point. The settling from ``pon`` is set by ``iref``, whose line carries the pump's
   500 fF bypass. The power is the generator's supply alone, with ``force`` high and low at VDD/2.

   .. list-table:: Generator alone, the same runs (schematic)
      :header-rows: 1

      * - Corner
        - Settling from pon, force high / low (ns)
        - Settling after force rises / falls (ns)
        - Largest output peak to peak (uV)
        - Largest peak to peak inside bias (uV)
        - Power, force high / low (uW)
        - Returned in lock (uW)
      * - tt, -40 C
        - 37.4 / 37.4
        - 11.2 / 7.3
        - 2.149
        - 2.148
        - 185 / 46
        - 139
      * - tt, 25 C
        - 38.1 / 38.1
        - 13.2 / 9.7
        - 1.697
        - 1.696
        - 213 / 47
        - 167
      * - tt, 125 C
        - 38.5 / 38.4
        - 15.8 / 7.9
        - 1.054
        - 1.054
        - 258 / 48
        - 210
      * - ss, -40 C
        - 55.7 / 55.6
        - 17.4 / 11.4
        - 0.809
        - 0.809
        - 110 / 35
        - 75
      * - ss, 25 C
        - 56.5 / 56.4
        - 20.4 / 4.1
        - 0.626
        - 0.626
        - 132 / 36
        - 96
      * - ss, 125 C
        - 56.5 / 56.4
        - 25.4 / 10.1
        - 0.577
        - 0.577
        - 167 / 38
        - 129
      * - ff, -40 C
        - 23.9 / 23.9
        - 6.7 / 9.8
        - 2.604
        - 2.603
        - 306 / 62
        - 244
      * - ff, 25 C
        - 24.4 / 24.4
        - 8.0 / 10.2
        - 2.239
        - 2.239
        - 340 / 63
        - 277
      * - ff, 125 C
        - 24.8 / 24.8
        - 9.4 / 8.9
        - 1.600
        - 1.599
        - 394 / 65
        - 329

   No case oscillates. The largest swings are on ``iref``, a drift of 0.01 to 0.12 uV/ns with at most one
   turn in a window (up to 2.6 uV, at ff, -40 C). The pump and its replica amplifier start from zero with the
   generator and are still bringing ``dump`` to vctrl when the runs end (2.4 mV/ns at ss, -40 C, 220 ns in),
   and the reference line follows through the sink segments' gate-drain capacitance. The same settling moves
   ``iamp`` by up to 0.66 uV before the toggle. Every other net inside ``bias`` holds within 0.23 uV, apart
   from ``hi_m`` and ``lo_m``, stack nodes of the level select that swing by up to 0.82 uV at tt, -40 C
   (0.68 uV with the stand-ins). When the switch opens, ``vc1`` moves by at most 0.06 mV and ``vref`` by up
   to 115 mV behind the open switch while the buffer powers down. ``iamp`` and ``ioff`` take a kick of 1.3 to
   8.0 mV through ``pb`` as the buffer's tail turns off, and ``iref`` one of 0.3 to 0.8 mV behind its bypass.
   All three are back within 0.5 mV after at most 5.1 ns. The kick falls where the loop closes, so the first
   pump pulses after a calibration see it. In lock the generator now draws 47 uW at tt instead of 213 uW, so
   it returns 167 uW at tt, 25 C (75 to 329 uW over the nine points).

   In the whole IP at ff (loop bench, scratch run of this branch at commit 0c1244e, schematic), the
   generator draws 0.062 mW in lock, the analog power is 2.37 mW against 2.61 mW, and the spur reads
   -86.6 dBc over a floor of -119 dBc, where the ff run at c8f9dbf read -77.4 dBc over -81.4 dBc. The
   phase error drifts by -0.10 ps over the measured cycles and the static phase error is 0.70 ps (0.39 ps
   at c8f9dbf). The model bench at tt now gives a bandwidth of 9.89 to 10.79 MHz after trim against
   10.58 to 11.60 MHz at commit a6c999e, with the same bands (8, 6, 5) and trim code (3). The block
   figures behind it moved by at most 0.07% in frequency and 0.02% in pump current, but the slope of the
   charge curve between its -10 ps and 0 ps points, where the loop's static offset of -2.6 ps sits, fell by
   5.5%. Before this change the charge deck ran the force buffer with nothing on ``vref``, the condition
   in which it oscillates, and that deck was not run with the internal nodes saved. The step and mismatch benches, the model bench at ss and ff and the loop
   bench at ss were not rerun on that commit.

   With the squaring stages and the DIV buffer as well (loop bench at tt, ss and ff, commit 17bc4c1,
   nominal wires, schematic), ``vref`` holds within 1.2 uV, ``iamp`` within 8.8 uV, ``ioff`` within 0.08 uV
   and ``pb`` within 1.1 uV peak to peak over the measured cycles at every corner. A copy of that bench at
   tt which saves all 46 nets of ``bias`` finds no oscillation inside it: after ``iref`` the largest swings
   are 11.9 uV on ``x``, 9.8 uV on ``pg`` and 9.6 uV on ``ra``, all in the pump reference and all repeating
   each REF cycle. ``iref`` itself swings by 475, 1123 and 199 uV at tt, ss and ff, against the 20 uV aim.
   That is the pump's own switching, which kicks the line of its reference diode once a REF cycle in the
   same way every cycle: it peaks about 200 ps after each REF edge, and the generator alone, without the
   pump, holds ``iref`` within 0.05 uV. It is part of every benched charge and of the static phase error
   and spur rows, and it stays an open item. By estimate, a decoupling capacitor that took it to 20 uV would need about
   55 times the line's capacitance and would slow the line's settling after a trim step to several
   nanoseconds, so none was added.

   Every transistor bench held the generator, so each ran with the tone until this change. The CI run at
   commit a5f770f (schematic, both wire variants) reruns them with the squaring stages and the DIV buffer as
   well, so each move below is the sum of the three changes. Against the CI run at c8f9dbf the detector
   bench's ``skew_ps`` moved from 0.64 to 2.33 ps to 0.71 to 2.39 ps (nominal, nine points) and from 2.51 to
   2.59 ps at its doubled worst. ``misalign_3sigma_ps`` moved from 2.86 to 2.86 ps nominal and from 3.09 to
   2.96 ps doubled. The loop bench's static phase error fell from 3.03, 4.80 and 0.39 ps to 0.56, 0.20 and
   0.10 ps at tt, ss and ff, the spur at ss moved from -93.1 to -84.4 dBc, with its floor from -103 to -109
   dBc, and the analog power at tt fell from 1.89 to 1.73 mW. The step bench's ``lock_error_ps`` moved from
   10.3 to 13.3 ps to 8.33 to 10.1 ps and its model agreement from 2.96 to 3.99% to 2.10 to 6.05%, the
   largest at ss. The model bench's bandwidth after trim at tt moved from 10.6 to 11.6 MHz to 10.1 to 11.1 MHz.

The benches loaded the generator with stand-ins.
   The generator, filter, block, pump-train and pump noise decks loaded ``ioff`` with a 32-fin diode, sized
   before the ring current was tripled, and ``iref`` and ``iamp`` with bare 4-fin diodes. The V2I's Npd has
   96 fins, and the pump's reference line has a 500 fF bypass and its mirror gates. At ss, 125 C with
   ``force`` low, ``ioff`` sat at 0.180 V on the stand-in, where No_out leaves saturation, against 0.306 V on
   the V2I, and No_out sank 16.7% less. These decks, and the start-up deck on ``iref`` and ``iamp``, now
   place the IP's own ``v2i``, ``cp`` and ``cp_amp`` on the outputs, so that a resize of a cell reaches them.
   The V2I's vctrl is held at VDD/2 or at the deck's own control level, and its ``iring`` pin at the ring's
   running voltage by corner, as in the start-up bench. A deck that reads the current of a pump's vctrl
   source gives the V2I a source of its own. The pump steers both pairs into dump at code 4 with ``cp_en``
   high, as in lock, except in the start-up deck, where the controller holds ``cp_en`` low.

   .. list-table:: Stand-ins against the cells as loads, before / after, at each corner's own temperature
      (schematic)
      :header-rows: 1

      * - Figure
        - tt, 25 C
        - ss, 125 C
        - ff, -40 C
      * - ``ioff`` current, filter bench (uA)
        - 246.4 / 259.0
        - 234.4 / 281.3
        - 256.8 / 263.3
      * - ``ioff`` with ``force`` low, generator bench (V)
        - 0.243 / 0.343
        - 0.180 / 0.306
        - 0.299 / 0.375
      * - ``iref`` within 1% after ``pon``, filter bench (ns)
        - 9.4 / 26.3
        - 16.3 / 37.6
        - 6.9 / 17.0
      * - Settling from ``pon`` with ``force`` high, generator bench (ns)
        - 14.4 / 38.1
        - 29.2 / 56.5
        - 11.1 / 23.9
      * - Largest output peak to peak, generator bench (uV)
        - 0.007 / 1.697
        - 0.048 / 0.577
        - 0.006 / 2.604
      * - ``iref`` kick as ``force`` falls, generator bench (mV)
        - 5.0 / 0.5
        - 2.8 / 0.3
        - 8.1 / 0.8

   The runs are the generator, filter, blocks and start-up benches at tt, ss and ff and ``make pump-train``,
   scratch runs of a clean tree at 0cbcaf3 (before) and of the working tree at 0cbcaf3 with the cells
   (after), schematic. The block figures that the loop model reads did not move: the pump's current at every
   code within 0.5 ppm, the charge curve within 0.05 aC, the leakage within 5 fA, the reset and skew within
   0.01 fs, and the force levels and the filter fit within 0.3 ppm. Nor did the pump-train figures, the
   force buffer's margins (crossovers within 0.1%), the generator's power, the filter bench's force errors
   (within 0.2 uV) and standby current (within 0.15 nA), or the pump's noise density at tt (within 1 ppm,
   scratch run of the jitter estimate's pump deck). The pump's reference has an amplifier and mirror of its
   own, which see nothing of ``ioff``. The force-rise case at ss, 125 C still settles in 25.4 ns against the
   29.1 ns of the 8-cycle wait at 275 MHz (15.8 ns at tt and 9.4 ns at ff, each at 125 C, the worst of its
   three temperatures), and vctrl comes within 0.5 mV after 23.9, 14.8 and 8.8 ns (a copy of the deck that
   also writes vctrl).

   Three deck changes came with the cells. The generator deck starts the V2I's mirror gate at its level in
   lock, which the loop deck's operating point gives. From the powered-down ``ioff``, Cflt fed about 1% of
   ``ioff`` through Rflt for the whole run, and ``ioff`` drifted by about 20 uV in each window. The filter
   deck leaves the gate there, which moves the currents that it reads by at most 0.11%. With the pump
   on ``iref``, the loop deck's sweep at tt, 25 C and VDD/2 left the sound one above 150 kHz and came out as
   noise, and the bench read a phase margin of -1756 degrees. That deck now takes the pump decks' small
   pivot threshold, and the bench refuses a sweep whose phase turns by more than 45 degrees between
   neighbouring points. The operating points with the generator off need the same threshold at ff, -40 C,
   and the generator deck a 100 Gohm shunt on every node at ss, -40 C. The filter bench adds that shunt only
   where its first run fails, because it moves the standby current by 0.5 nA. The generator bench now takes
   about 7.7 CPU minutes a corner against 3.7, the filter bench 1.4 against 0.7 and the start-up bench 3.8
   against 2.1.

The ring current follows the generator's supply (open; first recorded attempt).
   The ring reference holds its reference device's drain at 3VDD/8 through Roff, so Ioff is
   (Vgs - 3VDD/8)/Roff and falls by about 0.33% for each millivolt of the generator's supply (-3270 ppm/mV
   at tt, 25 C, -3690 at ss, 125 C and -3540 at ff, -40 C, scratch block decks of the generator alone into
   the V2I diode, schematic). That is most of the ring's DC supply pushing of -7.43 MHz/mV at tt (a split
   run of the ring bench's deck at band 6 and vctrl 0.338 V on the ring before its current was tripled,
   schematic, one supply moved by 10 mV at a time: -8.64 from the generator's supply, +1.34 from the V2I
   and ring supply), and it is not fixed in this design.

   The first attempt, built and measured but not taken, made Ioff 2.5 times Vgs/Roff of a 14-fin SLVT diode
   at 400 nm: a one-stage NMOS-input amplifier held Roff's node at the diode's gate, and two 96-fin SLVT
   feeds from one gate fed the diode and Roff, so nothing in the loop was referred to vdd. With the V2I
   diode as the only load, scratch block decks on the schematic gave Ioff within about 15 ppm/mV of flat at
   all nine points (against -2564 to -5342 ppm/mV), a noise density into the diode of 0.27 to 0.34 times the
   old from 10 kHz to 100 MHz, the same 6% rise over -40 to 125 C at tt, and an amplifier loop with at
   least 79.8 degrees of phase margin. The generator's supply current grew from 66.7 to 121 uA at tt.

   It failed on the corner spread. Roff is 20% larger at ss and 20% smaller at ff, and only the diode's Vgs
   shift offsets that, while the old reference also had the corner's supply in 3VDD/8, amplified by its
   small gm*Roff. Ioff was 12 to 19% below the old value at ss and 16 to 24% above it at ff. With its
   output at three times the fins for the present ring (105 fins), the ring bench (scratch runs at ss and
   ff with the ring and V2I of commit 936db7f, schematic) reads a top of 4.32 to 4.41 GHz at ss against the 4.4 GHz of
   ``range_high`` (missed at 25 and 125 C), and a bottom of 4.06 to 4.20 GHz at ff against the 4.0 GHz of
   ``range_low`` (missed at all three temperatures). A supply-independent reference therefore needs a
   corner term of its own: a second Vgs of another flavour subtracted from the first (sized from the nine
   points, not yet measured), or a trim of Roff, or bands with more reach. The second attempt, in the next
   note, takes the first of these.

Second attempt at a supply-independent ring reference.
   The reference keeps the first attempt's loop, in which one amplifier holds Roff's node at the gate of the
   SLVT diode No_ref and both feeds see the same drain voltage, and adds a corner term of its own. The foot of
   Roff is no longer vss but a node s at Vgs(No_sram) less Vgs(No_follow), an SRAM-flavour diode voltage less
   an SLVT one. That difference does not follow vdd, and like 3VDD/8 it falls at ss and rises at ff, so it
   takes back most of the spread that Roff's +-20% leaves. No_sink takes twice the reference current from s,
   so No_follow carries half of it and Roff one and a half times, and Ioff is 7.5 times the reference current,
   or 5 (Vgs(No_ref) - Vs)/Roff. The devices are listed below.

   .. list-table:: Ring reference devices
      :header-rows: 1

      * - Device
        - Size
        - Role
      * - No_ref
        - SLVT, 400 nm, 14 fins
        - reference diode on g, 2.5 uA a fin
      * - No_out
        - SLVT, 400 nm, 105 fins
        - Ioff into the 96-fin V2I diode
      * - No_sink
        - SLVT, 400 nm, 28 fins
        - twice the reference current out of s
      * - No_follow
        - SLVT, 200 nm, 58 fins
        - source follower from c to s, drain on g
      * - No_sram
        - SRAM, 400 nm, 58 fins
        - diode on c, 0.3 uA a fin
      * - Roff
        - 3.62 kohm
        - from y to s
      * - No_fa, No_fb, No_fc
        - PMOS SLVT, 200 nm, 288, 288 and 96 fins
        - feeds of g, y and c from og
      * - No_tail, No_a and No_b, No_ma and No_mb
        - SLVT 400 nm 2 fins, LVT 100 nm 8 fins, PMOS SLVT 100 nm 4 fins
        - one-stage NMOS-input amplifier, tail on g
      * - Co
        - 50 fF
        - dominant pole on og
      * - No_start, No_sense, No_pull
        - LVT 40 nm 1 fin, SLVT 400 nm 2 fins, PMOS LVT 100 nm 1 fin
        - start switch on og, released once g passes about 0.35 V

   The figures below are scratch runs of commit e1a46f4 on the schematic. The block decks hold the generator
   alone with the V2I's 96-fin PMOS diode as the only load on ``ioff``, move the generator's own supply by 10
   mV each way at its operating point while the diode's supply stays at nominal, and take ``.noise`` of the
   current into the diode. The old columns are the same decks on the 3VDD/8 reference of commit b9ba946, with
   No_out at 54 fins. No_out at 105 fins gives the old Ioff at tt, 25 C within 0.02%.

   .. list-table:: Ioff into the 96-fin V2I diode (uA), and its change for 1 mV of the generator's supply (schematic)
      :header-rows: 1

      * - Corner
        - Old
        - New
        - Change
        - Old (ppm/mV)
        - New (ppm/mV)
      * - tt, -40 C
        - 249.57
        - 244.80
        - -1.9%
        - -2964
        - -58
      * - tt, 25 C
        - 258.94
        - 258.89
        - 0.0%
        - -3274
        - -60
      * - tt, 125 C
        - 264.73
        - 261.67
        - -1.2%
        - -4175
        - -57
      * - ss, -40 C
        - 245.39
        - 235.37
        - -4.1%
        - -2564
        - -90
      * - ss, 25 C
        - 260.66
        - 256.68
        - -1.5%
        - -2862
        - -94
      * - ss, 125 C
        - 280.98
        - 270.14
        - -3.9%
        - -3694
        - +101
      * - ff, -40 C
        - 263.24
        - 272.39
        - +3.5%
        - -3531
        - -25
      * - ff, 25 C
        - 268.19
        - 282.33
        - +5.3%
        - -3970
        - -36
      * - ff, 125 C
        - 262.35
        - 275.61
        - +5.1%
        - -5342
        - -44

   The corner spread stays within 4.1% of the old one, against 12 to 24% for the first attempt. From -40 to
   125 C Ioff rises by 6.89% at tt (6.07% before), 14.78% at ss (14.50%) and 1.18% at ff (-0.34%). Moving the
   V2I diode's own supply moves Ioff by 227 to 755 ppm/mV through No_out's drain (254 to 640 before).

   .. list-table:: Noise current into the V2I diode (pA/rtHz), old / new (schematic)
      :header-rows: 1

      * - Corner
        - 10 kHz
        - 100 kHz
        - 1 MHz
        - 10 MHz
      * - tt, 25 C
        - 419 / 169
        - 203 / 123
        - 166 / 117
        - 162 / 115
      * - ss, 125 C
        - 693 / 238
        - 329 / 161
        - 267 / 151
        - 254 / 140
      * - ff, -40 C
        - 329 / 129
        - 167 / 100
        - 142 / 97
        - 139 / 96
      * - ff, 125 C
        - 571 / 351
        - 324 / 293
        - 288 / 287
        - 283 / 261

   The new density is at most 0.83 times the old at eight of the nine points and equal to it at ff, 125 C and
   1 MHz, the closest point. The generator's supply current at tt, 25 C in lock grows from 66.7 to 168.9 uA.
   The amplifier's loop, broken at the gates of No_a and No_b, has 31.5 to 60.7 dB of gain, a crossover of 27
   to 112 MHz, at least 95.5 degrees of phase margin and at least 24.3 dB of gain margin at the nine points.
   With the first attempt's 200 fF on og and the three times larger feeds, the crossover fell to 15 MHz at 125
   C and Ioff took 91 ns from ``pon`` to settle within 0.1% at ss, 125 C, so Co is now 50 fF. From ``pon``
   into the 96-fin diode Ioff now settles within 0.1% in 7.7 to 39.5 ns at the nine points, the longest at ss,
   125 C and ff, 125 C (11.7 to 34.9 ns for the old reference at tt, 25 C, ss, -40 C, ss, 125 C and ff, -40
   C).

   The ring bench (``signoff sim signoff/pudix.toml ring``, scratch runs of commit e1a46f4 and of b9ba946 for
   the old reference, schematic) gives the range rows below at -40, 25 and 125 C.

   .. list-table:: Ring bench range rows (GHz) at -40 / 25 / 125 C, old and new reference (schematic)
      :header-rows: 1

      * - Row
        - Limit
        - Old
        - New
      * - ``range_high`` at ss
        - at least 4.4
        - 4.743 / 4.722 / 4.718
        - 4.631 / 4.682 / 4.639
      * - ``range_low`` at ff
        - at most 4.0
        - 3.591 / 3.634 / 3.605
        - 3.689 / 3.779 / 3.733
      * - ``range_high`` at tt
        - at least 4.4
        - 5.685 / 5.655 / 5.597
        - 5.617 / 5.651 / 5.565
      * - ``range_low`` at tt
        - at most 4.0
        - 3.001 / 3.045 / 3.081
        - 2.949 / 3.041 / 3.054
      * - ``range_high`` at ff
        - at least 4.4
        - 6.895 / 6.809 / 6.628
        - 7.011 / 6.975 / 6.768
      * - ``range_low`` at ss
        - at most 4.0
        - 2.526 / 2.558 / 2.617
        - 2.449 / 2.531 / 2.558

   Every row is met with at least 5.2% of margin at ss and 5.5% at ff. The bands drift a little more over
   temperature than before, mostly at the cold end. Ioff rises by 5.8% from -40 to 25 C at tt and by only 1.1%
   from 25 to 125 C (3.8% and 2.2% before), so five of the six rows at -40 C sit 0.6 to 3.2% below their
   values at 25 C (from 1.4% below to 1.3% above before). The widest span over the three temperatures grows
   from 3.6 to 4.3% (``range_low`` at ss), and it grows in four of the six rows.

   A split run of the ring bench's deck at tt, 25 C, band 6 and vctrl 0.338 V, with one supply moved by 10 mV
   each way, gives a DC pushing of -0.14 MHz/mV from the generator, divider and buffer supply and +1.21 MHz/mV
   from the V2I and ring supply, +1.07 MHz/mV in all (-8.59, +1.43 and -7.16 MHz/mV with the old reference,
   scratch runs of both commits, schematic). The generator bench at ss (scratch run of commit e1a46f4,
   schematic) settles from ``pon`` in 18.0 / 23.4 ns, 20.8 / 23.3 ns and 30.3 / 30.1 ns with force high / low
   at -40, 25 and 125 C, no output swings by more than 0.048 uV peak to peak, and the largest swing inside
   ``bias`` is 0.222 uV on n1 of the force buffer. The power is 175 / 99, 202 / 106 and 241 / 112 uW.

   The reference meets the corner spread, the noise and the start-up, and the range rows pass at every point.
   It is not part of this design, which keeps the 3VDD/8 reference, because the band drift over temperature
   must not grow and the benches that follow the ring current were not rerun on it. The band drift at -40 C
   is up to 2 points larger, and a smaller rise of Ioff from -40 to 25 C would recover it. No_sram or No_follow at 40 or 80 fins
   in place of 58 moved Ioff at tt, 25 C by -29 to +25% (scratch block decks, schematic), so that change needs
   Roff and the three densities refitted together, and it was not made. The ring's pushing of +1.07 MHz/mV at
   tt is now set by the V2I and ring supply, and it still misses the 1 MHz/mV aim by a little. The loop, step,
   start-up, model, jitter and mismatch benches were not run on this reference, nor were the block cases.
   Mismatch needs a look, because Ioff now comes from a difference of three Vgs of about 0.18 V, so 1 mV of
   offset moves it by about 0.55%.

Third attempt at a supply-independent ring reference (not taken).
   The third attempt rebuilt the second attempt's loop on the kit and fitted its sizes on the nine points, and
   it meets the range rows, the supply change at eight of the nine points and the noise at all but one, but
   not the band drift. With the supply drift after calibration counted as well, it still leaves less room
   than the old reference at ss, and the start-up and generator benches fail on it (the last part of this
   note). The cause of the band drift lies in the kit, so it is given first. At one current density every NMOS
   flavour moves alike over the corners and temperature: the shift of Vgs at ss and its change from -40 to 25
   C at tt follow one curve set by the inversion level, whatever the flavour and length (diode-connected
   single-fin devices, scratch decks of the working tree at b1368b0, schematic).

   .. list-table:: Vgs of a diode at tt, 25 C, its shift at ss, and its change from -40 to 25 C at tt
      :header-rows: 1

      * - Device
        - Density (uA a fin)
        - Vgs (V)
        - ss - tt (mV)
        - -40 to 25 C at tt (mV)
      * - SLVT, 20 nm
        - 0.05
        - 0.109
        - +13.5
        - -37.1
      * - LVT, 20 nm
        - 1
        - 0.258
        - +16.3
        - -20.7
      * - LVT, 400 nm
        - 0.1
        - 0.273
        - +16.0
        - -18.7
      * - SLVT, 400 nm
        - 0.5
        - 0.286
        - +21.9
        - -8.1
      * - RVT, 400 nm
        - 0.5
        - 0.421
        - +23.6
        - -6.8
      * - SRAM, 400 nm
        - 0.5
        - 0.498
        - +23.6
        - -6.8
      * - SLVT, 400 nm
        - 1
        - 0.334
        - +27.3
        - -1.9
      * - SLVT, 400 nm
        - 2
        - 0.399
        - +36.5
        - +6.3
      * - SLVT, 400 nm
        - 3
        - 0.450
        - +45.7
        - +12.7

   The old reference takes its corner term from the supply: 3VDD/8 is 13 mV lower at ss and 13 mV higher at
   ff, and it does not move with temperature. A difference of two Vgs that falls by 13 mV at ss must pair a
   device at a higher density with one at a lower, and the table then gives it a temperature slope as well.
   The least costly pair (SLVT at 400 nm, 1 and about 2.4 uA a fin) falls by about 11 mV from -40 to 25 C, and
   Ioff moves by 0.87% for each millivolt of its reference level (-3270 ppm/mV of VDD through 3VDD/8), so no
   Vgs difference stands in for 3VDD/8. A reference that does not follow the supply gets no corner term from
   the corner's supply either, because the corner supply is only another DC value of it. The corner term must
   then come from the devices, and with it comes a temperature slope that the old reference did not have. The
   second attempt's cold-end rise is that slope.

   The sizes were fitted on the real V2I diode at the nine points, first on the table with the loop solved for
   its own current and then on the circuit. The loop is the second attempt's (``y`` held at ``g``, the foot
   ``s`` of Roff at Vgs(No_sram) - Vgs(No_follow)), with No_sink at 1.5 times No_ref, so that the follower
   carries a quarter of the reference current and Roff 1.25 times. Ioff is 7.5 times the reference current, or
   6 (Vgs(No_ref) - Vs)/Roff. Three things differ from the second attempt.

   * The feeds of ``g`` and ``y`` are in weak inversion with 0.19 V across them at ss, 125 C, which is
     5.5 kT/q, and their current grows by 0.012% for each millivolt of it. A copy into ``c`` from the same
     gate has twice that voltage, so the ratio of the copies followed the supply and Ioff moved by
     +232 ppm/mV there. A copy through an NMOS mirror from ``g`` moves the other way (-118 to -536 ppm/mV),
     through the output conductance of its sink. ``c`` takes three quarters of its current from the feed
     gate and a quarter through the mirror.
   * The amplifier's loads run at the feeds' density, so that ``om`` sits at ``og`` at every point and the
     amplifier's systematic offset stays under 0.12 mV. With the loads at 400 nm the offset reached 2.0 to
     2.3 mV at 125 C and lifted Ioff there by about 4%, and the first fit had leaned on it.
   * Smaller reference densities than the one below give the loop a second state at an eighth to a half
     of the current, and a fit step that moves No_ref or No_follow by about 30% falls
     into it at 125 C. The loop's gain on an error in N, 1/(1 - d ln N/d ln I), is about 2, as in the old
     reference (from its tap sensitivity), so every error in N is doubled in Ioff.

   .. list-table:: Third attempt, ring reference devices
      :header-rows: 1

      * - Device
        - Size
        - Role
      * - No_ref, No_out, No_sink
        - SLVT, 800 nm, 28, 210 and 42 fins
        - reference diode on ``g`` at 1.2 uA a fin, Ioff, and 1.5 times the reference current out of ``s``
      * - No_follow
        - SLVT, 100 nm, 327 fins
        - follower from ``c`` to ``s``, drain on ``g``
      * - No_sram
        - SRAM, 100 nm, 387 fins
        - diode on ``c``, 0.044 uA a fin
      * - Roff
        - 4.674 kohm
        - from ``y`` to ``s``
      * - No_fa, No_fb, No_fc
        - PMOS SLVT, 200 nm, 288, 288 and 86 fins
        - feeds of ``g``, ``y`` and ``c`` from ``og``
      * - No_csink, No_cd, No_fm
        - SLVT 800 nm 4 fins, PMOS SLVT 800 nm 48 and 42 fins
        - the quarter of ``c``'s current through a mirror from ``g``
      * - No_tail, No_a and No_b, No_ma and No_mb
        - SLVT 800 nm 4 fins, LVT 400 nm 32 fins, PMOS SLVT 200 nm 16 fins
        - one-stage amplifier, tail on ``g``
      * - Co
        - 50 fF
        - from ``og`` to vdd
      * - No_pull and No_sense, No_start and No_start_on
        - PMOS LVT 100 nm 1 fin and SLVT 40 nm 2 fins, LVT 40 nm 1 fin each
        - inverter on ``g`` driving the start switch on ``og``, with a ``pon`` switch in its stack

   The figures below are scratch block decks of the generator alone into the V2I's 96-fin diode, with the iref
   and iamp outputs into 2-fin diodes, the generator's own supply moved by 10 mV each way while the diode's
   stays at nominal, and ``.noise`` of the current into the diode (schematic). The old columns are the same
   decks on ip/bias.sp at b1368b0 and repeat the second attempt's old columns within 0.05%.

   .. list-table:: Ioff into the 96-fin V2I diode (uA), its change for 1 mV of the generator's supply, and the generator's supply current (schematic)
      :header-rows: 1

      * - Corner
        - Old
        - New
        - Change
        - Old (ppm/mV)
        - New (ppm/mV)
        - Old / new supply (uA)
      * - tt, -40 C
        - 249.61
        - 242.23
        - -3.0%
        - -2964
        - -25
        - 65.2 / 149.7
      * - tt, 25 C
        - 258.99
        - 255.85
        - -1.2%
        - -3273
        - -20
        - 66.6 / 155.6
      * - tt, 125 C
        - 264.79
        - 245.69
        - -7.2%
        - -4174
        - +6
        - 69.1 / 152.0
      * - ss, -40 C
        - 245.43
        - 234.33
        - -4.5%
        - -2570
        - -12
        - 52.4 / 136.8
      * - ss, 25 C
        - 260.71
        - 254.64
        - -2.3%
        - -2862
        - +17
        - 53.9 / 145.8
      * - ss, 125 C
        - 281.05
        - 256.90
        - -8.6%
        - -3693
        - +138
        - 56.5 / 147.7
      * - ff, -40 C
        - 263.30
        - 267.48
        - +1.6%
        - -3530
        - -31
        - 84.4 / 175.2
      * - ff, 25 C
        - 268.24
        - 276.76
        - +3.2%
        - -3969
        - -35
        - 85.9 / 179.7
      * - ff, 125 C
        - 262.42
        - 253.63
        - -3.3%
        - -5340
        - -36
        - 88.5 / 171.6

   From -40 to 25 C and from 25 to 125 C, Ioff rises by 5.62% and -3.97% at tt (3.76% and 2.24% before), 8.67%
   and 0.89% at ss (6.22% and 7.80%) and 3.47% and -8.36% at ff (1.88% and -2.17%). The cold end rises 1.6 to
   2.5 points more than before, as in the second attempt, and the hot end now falls by 6.2 to 6.9 points more.
   The old output device at 100 nm added part of the old rise through its drain, which follows the V2I diode
   up with temperature, and at 800 nm that share is smaller (not measured on its own). The supply change is
   within 36 ppm/mV at eight points and +138 ppm/mV at ss, 125 C, where the feeds' weak-inversion tail is
   steepest.

   .. list-table:: Noise current into the V2I diode (pA/rtHz), old / new (schematic)
      :header-rows: 1

      * - Corner
        - 10 kHz
        - 100 kHz
        - 1 MHz
        - 10 MHz
      * - tt, 25 C
        - 419 / 130
        - 203 / 119
        - 166 / 118
        - 162 / 115
      * - tt, 125 C
        - 592 / 232
        - 303 / 218
        - 256 / 217
        - 251 / 192
      * - ss, 125 C
        - 693 / 177
        - 330 / 159
        - 267 / 157
        - 254 / 143
      * - ff, -40 C
        - 329 / 103
        - 167 / 97
        - 141 / 96
        - 139 / 95
      * - ff, 125 C
        - 571 / 313
        - 324 / 302
        - 288 / 301
        - 283 / 248

   At the nine points (four are left out of the table) the density is lower than the old at every frequency
   except ff, 125 C at 1 MHz, where it is 4.5% higher. The generator's supply current at tt, 25 C grows from
   66.6 to 155.6 uA, which would bring the analog total to about 2.81 mW at tt.

   The ring bench (``signoff sim signoff/pudix.toml ring`` at tt, ss and ff, scratch runs of the working tree
   at b1368b0 with ip/bias.sp as it is and with the third attempt in its place, schematic) gives the rows
   below at -40 / 25 / 125 C, and the least room of the datasheet's temperature table (its least_room on the
   same runs' tuning tables).

   .. list-table:: Ring bench at -40 / 25 / 125 C, old and third attempt (schematic)
      :header-rows: 1

      * - Corner
        - Row
        - Old
        - New
      * - tt
        - ``range_low`` (GHz, at most 4.0)
        - 2.994 / 3.039 / 3.074
        - 2.924 / 3.011 / 2.924
      * - tt
        - ``range_high`` (GHz, at least 4.4)
        - 5.674 / 5.649 / 5.590
        - 5.577 / 5.614 / 5.405
      * - tt
        - ``band_overlap`` (%, at least 3)
        - 15.68 / 14.63 / 13.66
        - 16.35 / 14.84 / 14.90
      * - tt
        - least room (%)
        - 6.62
        - 5.50
      * - ss
        - ``range_low``
        - 2.521 / 2.554 / 2.612
        - 2.439 / 2.517 / 2.484
      * - ss
        - ``range_high``
        - 4.735 / 4.716 / 4.712
        - 4.612 / 4.660 / 4.544
      * - ss
        - ``band_overlap``
        - 7.20 / 6.48 / 5.75
        - 7.97 / 6.90 / 6.89
      * - ss
        - least room (%)
        - 2.78
        - 2.09
      * - ff
        - ``range_low``
        - 3.580 / 3.624 / 3.595
        - 3.628 / 3.715 / 3.506
      * - ff
        - ``range_high``
        - 6.883 / 6.801 / 6.619
        - 6.938 / 6.903 / 6.520
      * - ff
        - ``band_overlap``
        - 27.15 / 25.12 / 24.37
        - 26.59 / 24.58 / 25.50
      * - ff
        - least room (%)
        - 9.39
        - 7.12

   Every range row is met, ``range_high`` at ss with 3.3% of margin, but the least room falls by 1.1, 0.7 and
   2.3 points at tt, ss and ff, so the reference is not taken. An earlier fit of the same loop with its
   reference devices at 1600 nm (scratch ring runs of the working tree) rose by 9.9% from 25 to 125 C at tt,
   and the least room fell to 2.06, 0.49 and -1.11%, with ``range_low`` at ff, 125 C missed at 4.044 GHz. So
   the least room follows Ioff's temperature shape closely.

   Device offsets set another bound. With every device of bias offset by a draw of 15 mV/sqrt(fins) (40 fixed
   seeds at tt, 25 C, scratch decks), Ioff spreads by 35% (one sigma, 28 to 531 uA) with the old reference,
   and a one-sigma offset of each device in turn gives 28.8% in root sum square, mostly from the 2-fin No_ref
   (-17.3%) and the 1-fin and 2-fin devices of its amplifier's first stage (9 to 13% each). The third attempt
   spreads by 10.2% (39 of the 40 seeds found an operating point) and by 11.8% in root sum square. The largest
   shares are the feeds of ``g`` and ``y`` (5.1% and 4.5%), where weak inversion and the loop's gain of 2 turn
   0.9 mV into 5%, then No_ref, the amplifier's loads and its pair (3.7 to 4.9% each). The 1.5% aim needs
   about 50 times the area in these devices, or feeds in strong inversion, which the 0.19 V across them at ss,
   125 C does not allow.

   What is left open is a corner term without a temperature slope. Neither the corner's supply nor a Vgs
   difference gives one, so the candidates are a corner trim of Roff, a temperature term that bends the hot
   end up (a weak-inversion device at 1 to 2% of Ioff adds most of it above 25 C, but by the table its own
   corner spread is about a factor of two, not simulated), or bands with more reach. A PTAT term, the
   difference of two weak-inversion Vgs at a density ratio, moves by only a few millivolts at the corners and
   could take out the slope, but by the table the sum then stays under about 0.15 V against the 0.26 V of
   3VDD/8, so it needs gain in the loop (estimated, not simulated).

   The least room leaves out the supply. The loop is calibrated at either end of -40 to 125 C and must stay
   locked over the whole range while the supply drifts by 20 mV after calibration, so 20 mV times the ring's
   DC pushing comes out of that room. The third attempt was written into ip/bias.sp as a
   product netlist (wire loads on its new nets, Roff and Co scaled, the rest of the cell unchanged), and the
   ring bench (``signoff sim signoff/pudix.toml ring`` at tt, ss and ff, scratch runs of the working tree at
   4a3937a with that netlist, schematic) repeats the rows of the table above within 0.002 GHz and 0.06
   points, and its least room within 0.01 points. The pushing comes from the ring bench's deck at the lock
   state (band 8 and vctrl 0.351 V at tt, 25 C, band 0 and 0.260 V at ss, 125 C, band 15 and 0.314 V at ff,
   -40 C), each supply level run from its own operating point, with every supply moved by 10 mV each way, and
   then with only ``Vdd`` and ``pon`` moved, which feed the generator, divider and buffer (scratch decks on
   the netlists of the same ring runs and of the old reference's runs, schematic). The room after the drift
   is the least room less 20 mV times the pushing over the ring frequency at the lock state.

   .. list-table:: Least room, DC pushing and the room after a 20 mV supply drift, old / third attempt (schematic)
      :header-rows: 1

      * - Corner
        - Least room (%)
        - Pushing, every supply (MHz/mV)
        - Pushing, generator supply alone (MHz/mV)
        - Ring at the lock state (GHz)
        - Room after 20 mV (%)
      * - tt
        - 6.62 / 5.50
        - -6.70 / +0.93
        - -8.13 / -0.05
        - 3.994 / 3.964
        - 3.27 / 5.03
      * - ss
        - 2.78 / 2.09
        - -4.07 / +3.33
        - -7.75 / +0.29
        - 4.396 / 4.206
        - 0.93 / 0.51
      * - ff
        - 9.39 / 7.12
        - -10.31 / -0.31
        - -10.27 / -0.09
        - 3.992 / 4.038
        - 4.23 / 6.96

   The drift decides at tt and ff for the third attempt and at ss against it. Once the generator no longer
   follows the supply, the V2I and ring supply sets the pushing, +3.0 MHz/mV at ss (+3.7 with the old
   reference, from the difference of the two columns), and the old reference's -7.75 MHz/mV had cancelled
   most of it there. At the vctrl that gives the new reference the old lock frequency in the same bands
   (0.368, 0.404 and 0.296 V, estimated from the tuning tables), the pushing is +1.07, +3.97 and -0.50
   MHz/mV, and the room after the drift at ss falls to 0.29%. A supply-independent ring reference therefore
   needs the V2I's own supply pushing at ss taken out first.

   The benches that follow the ring current were run on the same netlist (scratch runs of the working tree at
   4a3937a, schematic). The amplifier's loop, broken at the gates of No_a and No_b through 1 GH and 1 F so
   that the operating point stays closed, with a differential test signal, has 32.4 to 52.2 dB of gain, a
   crossover of 80 to 366 MHz, at least 96.2 degrees of phase margin and at least 16.2 dB of gain margin at
   the nine points (scratch decks of the generator alone into the V2I diode). The filter bench gives the old
   force errors within 0.002 mV (1.10, 2.91 and 1.06 mV at tt, ss and ff), but the standby current with
   ``pon`` low grows from 27.5, 731 and 1.27 nA to 105, 2473 and 4.16 nA (not split by device). The generator
   bench at tt and ss settles from ``pon`` within 38.4 and 56.5 ns (force high or low, the slowest of the
   three temperatures), and the largest swing on a net of the cell, outputs included, is 2.15 uV peak to peak,
   on ``iref`` at tt, -40 C. At ff the bench stops at -40 C, where the operating point of the force buffer's
   loop deck does not converge with the bench's option line (it converges with a 1 Gohm shunt in place of 10
   Gohm). The start-up bench at ss reads a ring current error of 1631 ppm in the band search's first count
   window at 125 C, against the 0.1% aim and 543 ppm with the old reference, whose worst over the nine points
   is 658 ppm (tt, 125 C). Ioff also settles later in the filter bench, 36.3 ns from ``pon`` at ss against
   26.6 ns. At tt and ff the bench stops at -40 C, where none of its three option lines gives an operating
   point, while the old reference runs at all nine points. The ring bench's check run at ff, 125 C found no
   operating point either with one order of the netlist's wire loads, because it reuses the start that the
   band run found. The loop's operating point is fragile at both ends of the temperature range.

   The third attempt is not taken: its room after the supply drift is 0.42 points smaller than the old
   reference's at ss, its start-up misses the 0.1% at ss, 125 C, and it has no reliable operating point at
   -40 C. The netlist stays out of the design.

Fourth attempt, the third reference on the SLVT ring and the 208-fin V2I diode (not taken).
   Once the V2I and ring changed (see the Oscillator note on the oscillator's own supply), the V2I and ring
   supply no longer pushed the ring by +3.0 MHz/mV at ss, so the third attempt was run again in place of the
   old reference, with one addition. Its ring bench at tt and ff, -40 C stopped in the pushing's AC deck,
   where neither Newton nor source stepping found an operating point (ngspice found one only with gmin
   stepping, which that deck turns off). The loop's zero-current state is then a solution as well, so the
   path from zero supply folds. A 3 Mohm resistor from ``pon`` into ``g`` (Rstart, 0.1 uA at tt, nothing
   while ``pon`` is low) removes that state, and with it both decks converge by source stepping. With an
   ideal 0.1 uA the ring current at tt, -40 C rose by 0.45% (scratch decks of the ring bench's AC deck,
   schematic). The figures below are from this netlist (the third attempt with Rstart) and from ip/bias.sp
   as committed, both on the working tree at c203d10 (schematic).

   The ring bench (``signoff sim signoff/pudix.toml ring``, run folders ``build/ring-r4-*`` and
   ``build/ring-old-*``) gives the rows below at -40 / 25 / 125 C. Every row is met at the nine points, but
   ``f_high_ghz`` at ss, -40 C has only 0.85% of margin (4.4376 GHz) against 4.06% with the old reference.

   .. list-table:: Ring bench at -40 / 25 / 125 C, old and fourth attempt (schematic)
      :header-rows: 1

      * - Corner
        - Row
        - Old
        - New
      * - tt
        - ``f_low_ghz`` (at most 4.0)
        - 2.869 / 2.949 / 3.015
        - 2.799 / 2.917 / 2.868
      * - tt
        - ``f_high_ghz`` (at least 4.4)
        - 5.526 / 5.555 / 5.537
        - 5.436 / 5.509 / 5.352
      * - tt
        - ``overlap_pct`` (at least 3)
        - 15.32 / 14.07 / 13.02
        - 15.78 / 14.31 / 14.04
      * - ss
        - ``f_low_ghz``
        - 2.409 / 2.495 / 2.612
        - 2.313 / 2.440 / 2.459
      * - ss
        - ``f_high_ghz``
        - 4.579 / 4.646 / 4.738
        - 4.438 / 4.568 / 4.527
      * - ss
        - ``overlap_pct``
        - 7.06 / 6.24 / 5.33
        - 8.05 / 6.73 / 6.56
      * - ff
        - ``f_low_ghz``
        - 3.504 / 3.577 / 3.573
        - 3.560 / 3.677 / 3.523
      * - ff
        - ``f_high_ghz``
        - 6.850 / 6.801 / 6.629
        - 6.918 / 6.918 / 6.577
      * - ff
        - ``overlap_pct``
        - 26.39 / 24.11 / 22.88
        - 25.68 / 23.38 / 23.51

   ``divider_slips`` is 0 at every point. The bench's pushing at the band nearest 4.2 GHz, with every supply
   moved, is given below (MHz/mV at -40 / 25 / 125 C).

   .. list-table:: Ring bench pushing at the band nearest 4.2 GHz, old and fourth attempt (MHz/mV, schematic)
      :header-rows: 1

      * - Corner
        - DC
        - Fast
        - 1 MHz
        - 10 MHz
      * - tt, old
        - -7.16 / -7.20 / -9.18
        - +0.32 / +0.47 / +0.16
        - 0.37 / 0.50 / 0.29
        - 0.32 / 0.47 / 0.16
      * - tt, new
        - +1.31 / +0.46 / +0.64
        - +0.85 / +0.04 / +0.20
        - 0.86 / 0.05 / 0.20
        - 0.85 / 0.04 / 0.20
      * - ss, old
        - -4.79 / -5.95 / -6.96
        - +1.12 / +0.54 / +0.83
        - 1.13 / 0.55 / 0.84
        - 1.12 / 0.54 / 0.83
      * - ss, new
        - +1.39 / +1.41 / +1.65
        - +0.96 / +0.92 / +0.86
        - 0.96 / 0.93 / 0.86
        - 0.96 / 0.92 / 0.86
      * - ff, old
        - -9.10 / -9.51 / -12.65
        - +0.09 / +0.09 / -0.27
        - 0.38 / 0.39 / 0.58
        - 0.09 / 0.10 / 0.27
      * - ff, new
        - +0.83 / +0.53 / +0.21
        - +0.35 / +0.12 / -0.18
        - 0.35 / 0.13 / 0.18
        - 0.35 / 0.12 / 0.18

   The DC pushing falls by a factor of 3.4 to 60, but it misses 1 MHz/mV at ss at every temperature and at
   tt, -40 C, where the V2I and ring supply now set most of it. The fast figure rises at tt, -40 C (+0.85
   against +0.32 MHz/mV) and is otherwise within 0.45 MHz/mV of the old. At the model bench's lock states
   (band 5 at 0.3058 V at tt, 25 C, band 3 at 0.321 V at ss, 125 C, band 15 at 0.3564 V at ff, -40 C), each
   supply level run from its own operating point with every supply moved by 10 mV and then with ``Vdd``
   alone (the ring bench's supply_push on the same runs' netlists, scratch runs ``build/push``), and with the
   least room of the datasheet's temperature table (its least_room on the same runs' tuning tables), the room
   after a 20 mV drift is as follows.

   .. list-table:: Least room, DC pushing and the room after a 20 mV supply drift, old / fourth attempt (schematic)
      :header-rows: 1

      * - Corner
        - Least room (%)
        - Pushing, every supply (MHz/mV)
        - Pushing, ``Vdd`` alone (MHz/mV)
        - Ring at the lock state (GHz)
        - Room after 20 mV (%)
      * - tt
        - 5.55 / 5.71
        - -8.21 / +0.31
        - -8.84 / -0.06
        - 4.200 / 4.159
        - 1.64 / 5.57
      * - ss
        - 0.70 / 0.86
        - -7.00 / +1.22
        - -8.41 / +0.32
        - 3.999 / 3.793
        - -2.80 / 0.21
      * - ff
        - 10.38 / 8.08
        - -8.80 / +0.51
        - -9.43 / -0.09
        - 3.997 / 4.049
        - 5.97 / 7.83

   With this V2I the old reference leaves no room at ss once the supply drifts, and the new one leaves more
   than the old at every corner. The generator's own share is now within 0.09 MHz/mV at tt and ff and
   +0.32 MHz/mV at ss, 125 C, from the feeds' weak-inversion tail. The fast figures at the lock state are
   -0.11, +0.46 and +0.03 MHz/mV at tt, ss and ff (old -0.10, +0.64 and +0.00), and the 1 and 10 MHz tones
   0.11 / 0.11, 0.46 / 0.46 and 0.05 / 0.03 MHz/mV (old 0.23 / 0.10, 0.65 / 0.64 and 0.35 / 0.04).

   The start-up bench (``build/startup-r4-*``) now settles within the aim at ss and ff. At ss the worst window
   error is 650 ppm (125 C), with 409 and 590 ppm at -40 and 25 C, against 1631 ppm for the third attempt on
   the old V2I. At ff it is 76 ppm (-40 C). At tt, -40 C the settled run with the V2I's ``pon`` low still
   finds no operating point with any of the bench's three option lines (its values are NaN from the first
   iteration), while the same deck with the old reference converges by gmin stepping. Rstart at 1 Mohm and 300
   kohm does not change that (scratch decks). The generator bench (``build/generator-r4-*``) runs at every
   temperature at tt and ff, and the largest peak to peak inside the cell in its held states is 2.15 and 2.61
   uV (on ``iref`` at -40 C), with at least 78.6 and 83.5 degrees and 13.4 and 12.8 dB of loop margin. At ss,
   -40 C its run with force low from power-up finds no operating point while ``pon`` is low, where ``y``,
   ``s`` and ``ot`` are held only by leakage. A 1-fin pull-up from ``y`` to vdd gated by ``pon`` let a scratch
   copy of that deck converge, but the bench's own run with it failed again (``build/generator-r4y-ss``), its
   start differing from the copy's in the eighth digit, so that point is fragile rather than short of one
   node's drive. The filter bench (``build/filter-r4-*``) gives force errors of 1.10, 2.91 and 1.06 mV at tt,
   ss and ff, Ioff settled 36.2 ns after ``pon`` at ss, and a standby current with ``pon`` low of 105, 2474
   and 4.17 nA, as in the third attempt. The pull-up leaves the standby current at ss where it was (2478 nA).
   The old reference was not rerun on these benches with this V2I. Tying ``y`` and the amplifier's tail
   ``ot`` to vss through 1-fin switches while ``pon`` is low, so that no node of the loop is held by leakage
   alone, did not help: the start-up bench at tt, -40 C still found no operating point, with ngspice
   reporting trouble at the generator's ``force`` input (scratch run of the working tree at 5c5dcbb).

   The fourth attempt is not taken. Its room after the drift is larger than the old reference's at every
   corner and its ring bench rows are met at the nine points, but the start-up bench has no operating point
   at tt, -40 C and the generator bench none at ss, -40 C, and the DC pushing still misses 1 MHz/mV at ss
   (+1.22 MHz/mV at the lock state, +1.39 to +1.65 near 4.2 GHz). Rstart took out the zero-current state
   that stopped the ring bench, but the remaining failures come from the loop's fragile solution at -40 C
   (NaN from the first iteration at tt, and a start that differs in the eighth digit deciding it at ss), so
   what is left is a loop whose operating point is found from any start, then the V2I's own supply pushing
   at ss.

Loop filter
-----------

vctrl trailed the forced C1 node.
   Forcing only the C1 node leaves vctrl behind R1 and C2 (5.2 ns at ss), so vctrl was still 6 mV off 8
   reference cycles after a step even with an ideal vref. A second 8-fin switch forces vctrl as well, which
   brings the filter bench to about 1 mV at ss and adds about 1 nA of off leakage.

Charge pump
-----------

Input pair in triode at high vctrl.
   The NMOS input pair of the replica amplifier entered triode near VDD - 0.15 V because its loads sat too
   low. SLVT loads at low density fixed it.

Offset of 17 mV in the replica amplifier.
   The folded loads carried unequal currents. Crossing the fold equalised them.

Replica loop too fast.
   The UP current rose 11% within a 200 ps pulse as the amplifier chased dump. 10 pF on dump and 80 fF on vbp
   slow the loop to a 23 to 129 MHz crossover with at least 82 degrees.

Dump switch during disable.
   Shorting dump to vctrl while disabled would put 10 pF on vctrl behind R1 (95 ns). A separate UP and DN
   keeper pair runs into dump while the pump is disabled, so the amplifier keeps its working point.

The UP current moved with the error history.
   In the step run at tt (run pump-step-0) the filter's charge per cycle, C1 dvc1 + C2 dvctrl over each
   reference cycle, was 0.996 of Icp times the phase error on the 101 ps first pulse, then 1.138, 0.781 and
   0.640, and it rang between 0.78 and 0.86 on the next UP pulses and between 0.86 and 1.02 on the DN pulses
   of the undershoot (36.0% at worst). The pulse-train bench shows the same on the pump alone: a train of
   200 ps UP pulses gave 1.07, 1.21, 0.78, 0.61, 0.76 and 0.88 of Icp times the width at tt, and vbp moved
   by 74 mV (run pump-train-1). Two things kick the replica loop.
   Each UP pulse lifts vctrl by its charge over C2 (9.4 mV for 100 ps), and vctrl falls back over R1 C2 in
   about 4 ns. The amplifier chases that jump with dump, which takes C_dump times the jump out of the UP
   current. The same pulse also takes Idn times its width out of dump, because the DN sink draws from dump
   while UP is steered to vctrl. With vctrl held by an ideal source only the second remains, and a 200 ps
   train then moved the UP charge by 4.4% (run pump-train-0).

A slow vctrl input was not enough.
   Filtering the amplifier's vctrl input (400 kohm and 0.5 pF, then 1 Mohm and 1 pF) removed the ring, and
   the trains moved by 4.5% at tt and 4.3% at ff with 200 ns, and by 3.8% at tt with 1 us (runs pump-train-2
   and pump-train-3, with vc1 held by a source). What is left is the dump charge. In a long train of UP pulses
   of width W the loop must return Idn W to dump every cycle, so the UP current settles T/(T - W) high,
   5.3% at 200 ps, whatever the crossover. A separate replica leg with a follower on dump would take the
   pulses out of the loop, but the UP current would then match the replica and not the pump's own DN sink.
   With 8-fin replica devices in moderate inversion and 15 mV/sqrt(fins) of threshold mismatch, UP and DN
   would part by about 10% (one sigma), where the present loop trims the pump's UP against its own DN.

The replica amplifier now looks past the pulses.
   A pulse of charge Q lowers dump by Q/C_dump and raises the filter's C1 node by Q/(C1 + C2). With
   C_dump = C1 + C2 (15.29 pF) the mean of dump and vc1 does not move. The amplifier's vctrl side now takes
   vslow, and its dump side takes vsum. vfil is a copy of vc1 (vctrl through R1 C1 scaled by 74, 614 kohm
   and 0.2 pF), vslow is vfil over 250 ns, and vsum is the mean of dump and vfil above about 0.6 MHz (two
   20 fF capacitors) and dump alone below (5.7 Mohm). So the amplifier sees no pulse, and dump drifts back
   to vctrl over about 250 ns. A first version put dump and vfil on two 8-fin halves of each input device.
   The trains then moved by 1.4% at tt (run pump-train-8), but the halved gain from dump doubled the
   amplifier's offset as seen at dump (13.8 mV at tt, 125 C, 0.15 V, against 7.1 mV), and the detector bench
   moved with it (detector_skew 2.66 ps at tt, 125 C, against 1.75 ps, and 3.71 ps at ff, 125 C, against
   3.50 ps, run pump-pfd-1). With the capacitive sum dump sits 7.1, 3.9 and 0.5 mV above vctrl at 0.15,
   0.35 and 0.55 V (tt, 125 C), as before. The copies need no current and load vctrl with about 0.25 pF,
   and dump gains 5.3 pF. The loop gain above 0.6 MHz is about 0.3 of what it was, so the crossover is
   near 7 to 40 MHz (estimated from the gains, not measured), and the trains show no ring. Note that Cdump,
   Rfil and Cfil copy the loop filter's values, so they must change with it.

   The pulse-train bench (``make pump-train``) drives the pump and its replica amplifier from 9 ps gate
   steps, at the trim code that the loop calibrates and vctrl at VDD/2, behind R1, C1 and C2 with vc1 held
   through 1 Mohm. Each train of six UP pulses (0, 25, 50, 100, 150 and 200 ps, then 200 ps followed by nine
   of 25 ps) is followed by DN pulses of the same widths, so that vctrl returns as it does in the loop. The
   bench prints each UP pulse's charge against the first pulse of the same width from rest
   (``train_memory_worst_pct``, at most 5%) and against Icp times the width, with Icp from a held DN pulse
   at the end. The 25 ps pulses carry 4 to 5% less than Icp times their width in either design, because
   each edge loses about 0.025 fC to the steering pair's source node.

   .. list-table:: Charge pump figures before and after the capacitive sum (schematic)
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - train memory, pulse-train bench
        - 45.3%
        - 2.6%
        - 60.7%
        - 3.4%
        - 53.2%
        - 2.5%
      * - charge ratio to Icp times width, pulse-train bench
        - 0.53 to 1.17
        - 0.94 to 0.99
        - 0.55 to 1.59
        - 0.92 to 0.98
        - 0.49 to 1.05
        - 0.94 to 0.98
      * - step bench, charge ratio to Icp times error
        - 0.640 to 1.138
        - 0.931 to 1.038
        - 0.21 to 1.51
        - 0.928 to 0.988
        - 0.61 to 1.02
        - 0.872 to 1.189
      * - ``step_deviation_pct``
        - 7.84%
        - 2.82%
        - 8.69%
        - 3.11%
        - 19.68%
        - 8.71%
      * - ``lock_error_ps``
        - 8.26
        - 7.42
        - 7.40
        - 7.39
        - 11.36
        - 8.85

   The runs are pump-train-11 (before) and pump-train-10 (after), pump-step-0 (tt before) and
   pump-step-1-tt, -ss and -ff (after). The ss and ff step figures before are those of the project's
   recorded step runs at those corners. The step bench now prints the charge ratio as
   ``charge_ratio_worst_pct`` with its minimum and maximum, over the cycles with more than 5 ps of error
   taken from the model's static offset. It reads 6.90% at tt, 7.17% at ss and 18.87% at ff, so the 5%
   aim is still missed. At tt and ss the UP pulses read 0.95 to 0.99 and have no ring left, and the worst
   cycles are DN pulses of 5 to 10 ps, where a 0.3 ps error in the offset is already 3 to 6%. At ff the UP
   pulses read 0.93 to 0.96, but the DN pulses swing between 0.88 and 1.20 with a period of about 14 cycles.
   That is the period of the phase wander that the loop bench already shows at ff, and its source is not
   found yet.

   With the model's offset taken from the charge curve that drives DIV from the divider's last stage (the
   note in Loop settling), the step bench at tt reads 0.878 to 1.167 (16.7%, scratch run build/sim-step-tt,
   schematic), with 2.96% of ``step_deviation_pct``. A least-squares line through the same cycles has its
   zero at -1.84 ps and a slope 2.6% under Icp, and on that zero the ratios read 0.91 to 1.02. The loop bench
   in lock settles at about -3.0 ps at the same corner and trim, so the pump's zero moves by about 1.2 ps
   after the step's long pulses: about 2% of the UP current over the 50 ps reset overlap, which is the memory
   that the pulse-train bench measures. The 5% aim over cycles with 5 to 15 ps of error needs the offset
   within about 0.3 ps, so it stays missed. Three attempts are recorded: the replica amplifier that compares
   dump with a copy of C1 (the table above), the charge curve read after the pump has settled with its small
   errors first, and the charge curve with DIV from the divider's stage (Loop settling). The row that the
   charge ratio serves, ``model_agreement``, is within its 10% aim at tt.

   The detector bench over its nine points reads as before within 0.01 ps of ``detector_skew`` (3.55 ps at
   ss, -40 C) and within 0.8% on every trim current (run pump-pfd-2, against pump-pfd-0all). Its
   ``pulse_level_pct`` reads 96.85% at ff, -40 C against 97.13%, set by a DN plateau, which moves by 1.5%
   from pulse to pulse in either design. The loop bench at tt reads 1.42 mW of analog power as
   before, with 0.081 mW in the replica amplifier (run pump-loop-1).

The pump kicked its own reference line.
   In lock, ``iref`` carried a pulse once every REF cycle that peaked about 200 ps after the REF edge and
   repeated within 1 uV from cycle to cycle, while every output of the bias generator must hold within 20 uV
   peak to peak. The loop bench at ss read ``iref_pp_uv`` of 1 118 (scratch run of this branch at a2f9d13,
   schematic, nominal wires), and the CI run at a5f770f gives 0.20 to 1.12 mV over the corners and both wire
   variants. ``iamp``, ``ioff``, ``vref`` and ``pb`` read 8.8 uV or less in the same run, so ``bias_pp_uv``
   was set by ``iref`` alone.

   The path shows in a scratch deck of the detector, one pump with both pairs, its replica amplifier and
   the bias generator, with vctrl held at 0.35 V, 0 V sources in every branch of the reference line and
   six REF cycles (scratch runs of this branch, schematic, nominal wires). It gives the same pulse, 1.10 mV at ss at code 5 (the code
   that the loop calibrates there), 1.31 mV at code 7, 0.45 mV at tt (code 3) and 0.23 mV at ff (code 1).
   Each DN edge moves the sink node ``sn`` by 85 mV at ss (47 mV at tt, 27 mV at ff), and the gate-drain
   capacitance of the DN segments couples that into their gates, about 0.6 aC a fin: 7.4 aC from
   ``Ndnbase``, 6.8 aC from ``Ndn2``, 2.3 aC from ``Ndn02`` and 1.4 aC from ``Ndn0`` at code 5. Behind their
   1-fin trim switches the gate lines kick by 7.6 mV (``bnen``), 6.9 mV (``bn0``) and 10.1 mV (``bn2``). The
   segments that are off return their share to ground through the trim pull-downs, and 5.6 aC reaches
   ``iref`` through ``Nenn`` and ``Nenp``. The line itself holds only a few femtofarads (the gates of the
   diode and of the keeper's 48-fin ``Nkdn``, and its wire), so it moves by about a millivolt. ``Nkdn``
   carries none of the kick, because its drain moves by only 0.16 mV while the pump is enabled, and the
   UP gate lines hang on ``vbp``, whose 80 fF hold it within 29 uV.

   The fix is a 500 fF bypass on ``iref`` inside the pump (``Cbyp``, scaled by ``cscale``). It also
   filters the diode's own noise, with a pole near 30 MHz at ss and 60 MHz at tt (estimated from the
   diode's transconductance in the same runs). Two ways were tried in the scratch deck at ss:

   * A bypass on ``iref``. The kick falls as the capacitance rises, 51 uV with 100 fF, 17.4 uV with 300 fF,
     10.5 uV with 500 fF and 5.3 uV with 1 pF. With 500 fF the line recovers from the enable with a time
     constant of about 5 ns at ss, and with the detector and pump wire loads doubled it reads 13.1 uV at
     code 7 (1 242 uV before).
   * An RC between the diode and the mirror gates (50 kohm and 100 fF, with the enable switches and
     ``Nkdn`` behind the resistor). ``iref`` moved by 5.8 uV, but 12.6 nA of leakage from the gate lines'
     switches at 125 C flows through the resistor and lowers the mirror gates by a further 0.76 mV. That
     takes 1.2% from the DN current at code 5, and after ``cp_en`` rises the DN current needs 26 ns to
     come within 1%.

   A cascode on the DN segments or smaller switches, which would take the kick at its source, was not tried,
   because the bypass meets the aim with room to spare.

   .. list-table:: Reference line and pump figures, scratch deck, schematic, nominal wires
      :header-rows: 1

      * - Figure
        - before
        - bypass, 500 fF
        - RC, 50 kohm and 100 fF
      * - ``iref`` peak to peak, ss, code 5
        - 1 096 uV
        - 10.5 uV
        - 5.8 uV
      * - ``iref`` peak to peak, ss, code 7
        - 1 315 uV
        - 13.7 uV
        -
      * - ``iref`` peak to peak, tt, code 3
        - 452 uV
        - 5.6 uV
        -
      * - ``iref`` peak to peak, ff, code 1
        - 227 uV
        - 3.9 uV
        -
      * - DN gate line against the diode, ss
        - 0.16 mV below
        - 0.16 mV below
        - 0.92 mV below
      * - DN current after ``cp_en`` rises, ss, within 1% and 0.1%
        - 5.8 and 5.8 ns
        - 9.8 and 17.8 ns
        - 25.8 and 45.8 ns
      * - UP current after ``cp_en`` rises, ss, within 1% and 0.1%
        - 17.8 and 29.8 ns
        - 17.8 and 25.8 ns
        - 33.8 and 45.8 ns
      * - DN current after code 5 to 4 with the pump enabled, ss, within 0.1%
        - 5.8 ns
        - 5.8 ns
        -
      * - DN current after code 4 to 7 with the pump enabled, ss, within 1% and 0.1%
        - 5.8 and 5.8 ns
        - 5.8 and 17.8 ns
        -
      * - ``iref`` after the generator's ``pon`` with the pump disabled, ss, within 20 uV
        - 52 ns
        - 67 ns
        -

   The currents are sampled 2 ns after each REF edge, so 5.8 ns is the first sample that follows a whole
   cycle. The controller changes the code one REF cycle before it lowers ``cp_en`` (``retune``), and raises
   ``cp_en`` again only after the ``settle_cycles`` of the release state (8 cycles, 32 ns, unless
   written lower). The DN current then settles within the 26 ns that the UP current already takes through
   the replica amplifier, so the bypass adds no wait. At power-up the generator starts with the supply, and
   the sequencer spends 25 REF cycles (100 ns, 88 cycles since the larger V2I filter) in its bias state after it is enabled and keeps the pump
   disabled through the band search, so the 67 ns that the line now takes at ss also fit.

   With the bypass the loop bench at ss reads ``iref_pp_uv`` of 10.7 and ``bias_pp_uv`` of 10.7 (scratch run
   of this branch at e685570, schematic, nominal wires), against 1 118 and 1 118 before. ``iamp`` falls
   from 8.8 to 0.3 uV, so most of its ripple had come from ``iref`` through the generator. The static phase
   error reads 0.05 ps against 0.20 ps, ``phase_pp_ps`` 0.156 ps against 0.154 ps, the spur -84.2 dBc
   against -84.4 dBc and the analog power 1.313 mW as before. The detector bench at its nine points reads
   as before within 0.004 ps of ``detector_skew`` (0.71 to 1.91 ps at tt, 2.39 ps at worst at ff, 125 C),
   within 0.001 ps of ``reset_ps``, within 0.03% on every trim current, and with no unpaired UP pulse at
   400 ps edges. Its ``pulse_level_pct`` rises by 0.04 to 0.19 points. The mismatch bench at tt reads
   ``misalign_3sigma_ps`` of 2.86 ps, as in the CI run at a5f770f. These are runs of this branch at
   e685570, and at a2f9d13 for the detector bench before. The loop bench was not rerun at tt or ff, nor
   with doubled wires.

Detector
--------

Latch lost its state.
   With 3-fin PMOS loads and about 0.25 V of swing, the hold pair's loop gain was below one and a held
   state decayed within 2 ns. The latches now use 2-fin loads (about 0.4 V of swing) and 6-fin hold pairs.

Reset stuck on.
   With 3-fin loads the multiplexer swung only 0.18 V, which left the reset asserted. The AND and the
   multiplexer use 1-fin loads for 0.45 to 0.5 V.

Reset amplifier too slow.
   A current-mirror rail converter in the reset path pulled up too slowly, so rn never switched. A CML
   pre-amplifier and two inverters replaced it.

Reset pulse too short.
   The first reset pulse was 27 ps. The added stages and a 40 nm inverter put it at 31 to 66 ps over the
   nine points.

Skew from the pump's steering pairs.
   With 24 PMOS fins on the UP pair and 16 NMOS fins on the DN pair, the two pump drivers saw unequal loads,
   and the UP and DN current edges parted by up to 6.35 ps (ss, 125 C), although the flip-flop outputs agree
   within 0.01 ps. Equal 16-fin pairs brought the worst to 5.04 ps (ss, 25 C). The rest moved with vctrl,
   because with LVT pairs the vctrl-side device of each pair was in triode at one end of the control range
   and saturated at the other. A saturated device loses its current early at turn-off, since its source node
   cannot follow the gate, while a device in triode adds gate-drain feedthrough that delays its apparent
   fall. UP and DN swap regimes across the range, so the fall edges parted by up to 5 ps. Faster drivers made
   it worse (6.96 ps), and so did SLVT pairs (5.22 ps) and dummies that cancel the feedthrough (4.95 ps). RVT
   pairs of 32 fins give both pairs nearly the same dead band around the drivers' crossing at every vctrl,
   and the pfd bench then reads 3.55 ps at worst (ss, -40 C) over the nine points (the three attempts are
   the 24/16 pairs, the 16/16 pairs and the RVT pairs, each run through the pfd bench).

Singular matrix at some trim codes.
   The trim gate lines float early in source stepping, and ngspice's warning voids the run even where the
   solve recovers. The first nine-point run with the new trim lost tt, 125 C to it. Every pfd deck now tries
   ``pivrel=1e-6`` with the 10 Gohm shunt first, then a 1 Gohm shunt.

Trim range too narrow for the slow corner.
   The first trim spanned 32.5 to 75 uA in steps of 10 to 15%, so at ss the highest code gave only 6.1 MHz
   of closed-loop bandwidth. The segments now hold 11, 13, 16, 19, 23, 29, 35 and 42 fins (a new t0.t1
   product segment added), within -3.3% and +0.9% of 11 x 1.21^k, for 26.9 to 101 uA at tt. The filter was
   re-centred with them (R1 8.3 kohm, C1 14.8 pF, C2 0.49 pF) for 10 MHz at tt, 64 degrees, by a linear
   calculation with the sampling delay.

Falling offset from the pump, centred by the reset order.
   At turn-off the DN current crossed half of Icp 1.86 ps after UP (tt, 25 C, VDD/2). The DN pair is NMOS
   and conducts only near the top of its gate swing, and the driver outputs fall fast and rise slowly, so
   DN hands over after a gap while UP overlaps. The reset amplifier's outputs and the latches' reset
   devices are static while the flip-flops rise, so the order in which the reset reaches qp and qn moves
   the falling edges alone. Scratch decks at tt, 25 C and VDD/2 (schematic, first pulse, folder
   ``build/study``) show that the DN current follows qn at turn-off by about 1.0 ps per ps and qp by 0.2,
   while UP follows qp by 0.5 and qn by 0.3, because DN's edge is set by dnp, which comes from the qn
   side of the driver. Letting qp lead made the offset worse. A 2-fin rstn pull-down gave -2.13 ps and a
   1-fin rn device -2.57 ps. Letting qn lead works. A 3-fin PMOS on the b side of the reset amplifier's
   first inverter brought rstn in 8 ps earlier and qn 1.8 ps ahead of qp, and the offset fell to -0.95 ps
   while the rising edges stayed within 0.01 ps. The head start saturates near 1.5 to 2 ps, since qn can rise
   only as fast as the rn device overcomes the latch current. The first full sizing kept a 6-fin PMOS
   there, a 6-fin SLVT rn device and an 80 nm NMOS on the rstp side, which delays qp and lengthens the
   pulse. The note on the reset pulse below ends at 4 fins and 135 nm.

Twice the devices that UP or DN owns alone.
   The rising-edge spread came from the small devices that belong to UP or to DN only. A one-at-a-time
   offset of each UP-side device by its 1 sigma (scratch, tt, 25 C) put 0.53 ps of the root sum of squares
   in the pump driver (pre-amplifier pair and loads, first-inverter PMOS), 0.34 ps in the slave latch and
   0.27 ps in the REF converter, 0.97 ps for both sides against the 1.11 ps over 40 seeds. The converters,
   the four latches (reset devices included), and the drivers' pre-amplifier, loads, first inverters and
   cross-coupled pair now have twice their fins with half the tail resistance, so density and swing are
   unchanged. The reset amplifier's first inverter and output stage grew with the reset devices. With
   nominal wires the detector draws 0.87 mW at tt, 25 C (0.50 mW before). The first nine-point run of this
   sizing (run folders ``det-1-*``, schematic) read rising offsets of -3.50 to +1.55 ps and falling
   offsets of -1.50 to +2.78 ps over both variants, worst 3.51 ps at ff, 125 C and vctrl 0.15 V, with
   pulses of 30.9 to 72.5 ps. There the DN pair's vctrl-side device works in triode with about 50 mV
   across it, so the DN current follows dnp all the way to the rail and rises over 10 ps, while the UP
   current overshoots to 1.4 Icp.

Rising spread narrowed by the driver's cross-coupled pair.
   From the sizing of the first run, one size at a time was changed in the driver and the reset path,
   and each was run at six points (scratch). The table gives the change of the rising offset at the two
   ends of the spread and of the falling offset at tt.

   .. list-table::
      :header-rows: 1

      * - Change
        - Rising, ff, 125 C, 0.15 V (ps)
        - Rising, ss, -40 C, 0.15 V (ps)
        - Falling, tt, 25 C, VDD/2 (ps)
      * - output pull-ups of op, 16 to 24 fins
        - +0.58
        - +0.05
        - -1.21
      * - output pull-ups of on, 16 to 24 fins
        - +1.83
        - +1.15
        - -0.14
      * - first-inverter PMOS of ab, 10 to 14 fins
        - -0.92
        - -0.42
        - +1.03
      * - pre-amplifier loads, 2 to 3 fins
        - +6.10
        - +3.76
        - -5.31
      * - cross-coupled pair, 2 to 4 fins
        - +1.30
        - +0.21
        - -0.75
      * - rstp first inverter, 40 to 60 nm
        - 0.00
        - 0.00
        - +0.26

   The op pull-up narrows the spread by 0.5 ps but moves the falling edge more than the reset order can
   return, and the on pull-up and the loads mostly shift it. The cross-coupled pair at 4 fins narrows the
   rising spread by 1.1 ps and the falling one by 1.8 ps. At 6 fins the rising offsets read -1.30 to
   +1.86 ps at the six points, but the driver's two outputs then switch together. The reset-order change
   that moves the falling edge by 0.11 to 0.66 ps at 4 fins (SLVT rn device and a 60 nm rstp inverter)
   moves it by only 0.04 to 0.16 ps, and the falling offset stays near -1.1 ps at tt. The design keeps
   4 fins.

   With the 4-fin pair, the SLVT rn device and an 80 nm rstp inverter (run folders ``det-2-*``,
   schematic) the pfd bench read rising offsets of -2.25 to +1.70 ps and falling offsets of -1.46 to
   +1.93 ps over both variants, worst 2.26 ps at ff, 125 C with doubled wires, and the nominal falling
   offset at tt, 25 C and VDD/2 was -0.25 ps.

Reset pulse short at ff, -40 C.
   With the sizes above the shortest pulse was 33.3 ps at ff, -40 C with nominal wires and the longest
   76.9 ps at ss, 125 C with doubled wires (32.5 ps and 79.9 ps before). A window of 36 to 80 ps needs the
   ratio of the two under 2.22, and the reset path gave 2.31. Scratch decks at the two points split it by
   stage. The multiplexer grew 2.7 times from ff, -40 C to ss, 125 C, the latches' reset action 2.3 times
   and the other stages 2.0 to 2.4 times, except the rstn inverter with its 6-fin PMOS at 1.45. An RVT
   NMOS in the rstp inverter (20 or 40 nm), whose delay falls with temperature at this supply, gave ratios
   of 2.32 and 2.35, because the spread between ss and ff outweighs the one over temperature. Twice the
   fins in the multiplexer and in the reset amplifier's input stage and pre-amplifier, with half their tail
   resistors, brought the ratio to 2.21 (scratch). A 130 nm NMOS in the rstp inverter and a 4-fin PMOS in
   the rstn inverter, which keeps the reset order, then gave 35.9 to 78.9 ps (run folders ``det-3-*``), and
   135 nm gives the figures below. These stages add 0.10 mW at tt, so the detector draws 0.97 mW there
   (0.50 mW in the first design).

   The pfd bench then reads as follows (run folders ``det-4-*``, schematic). Rising and falling are the
   signed UP minus DN offsets of the worst level at each point, from the bench's current tables.

   .. list-table::
      :header-rows: 1

      * - Wires
        - Corner
        - Skew (ps)
        - Rising (ps)
        - Falling (ps)
        - Reset (ps)
      * - nominal
        - ss, -40 C
        - 1.67
        - +1.62
        - -0.95
        - 57.1 to 59.7
      * - nominal
        - ss, 25 C
        - 1.41
        - +1.38
        - +0.86
        - 63.8 to 65.4
      * - nominal
        - ss, 125 C
        - 2.33
        - +0.74
        - +2.33
        - 69.4 to 71.7
      * - nominal
        - tt, -40 C
        - 1.11
        - +0.96
        - -1.11
        - 44.7 to 46.8
      * - nominal
        - tt, 25 C
        - 0.64
        - +0.54
        - +0.64
        - 49.8 to 50.7
      * - nominal
        - tt, 125 C
        - 1.86
        - -0.72
        - +1.86
        - 54.7 to 56.3
      * - nominal
        - ff, -40 C
        - 1.22
        - +1.21
        - -0.93
        - 36.3 to 37.7
      * - nominal
        - ff, 25 C
        - 1.32
        - +1.30
        - +0.68
        - 39.9 to 40.9
      * - nominal
        - ff, 125 C
        - 2.21
        - -2.21
        - +1.89
        - 42.6 to 45.5
      * - double
        - ss, -40 C
        - 1.71
        - +1.69
        - -0.79
        - 63.6 to 66.1
      * - double
        - ss, 25 C
        - 1.44
        - +1.42
        - +1.06
        - 70.8 to 72.4
      * - double
        - ss, 125 C
        - 2.51
        - +0.69
        - +2.48
        - 76.9 to 79.6
      * - double
        - tt, -40 C
        - 1.60
        - +1.60
        - -1.09
        - 49.2 to 51.9
      * - double
        - tt, 25 C
        - 0.77
        - +0.62
        - +0.77
        - 54.8 to 55.7
      * - double
        - tt, 125 C
        - 2.21
        - -0.57
        - +2.21
        - 60.0 to 61.9
      * - double
        - ff, -40 C
        - 1.03
        - +0.87
        - -1.03
        - 39.7 to 41.1
      * - double
        - ff, 25 C
        - 1.17
        - +1.16
        - +0.92
        - 43.7 to 44.6
      * - double
        - ff, 125 C
        - 2.26
        - -2.26
        - +2.05
        - 46.5 to 49.6

Planted detector fault.
   The fault that halved the op output inverter's pull-down moved only the falling edges, and with those
   centred it would have read under the 4 ps limit. The planted fault now gives the op inverter a 4-fin
   pull-up in place of 16 fins, which delays DN's turn-on. A patched copy of the design as it stands (run
   folders ``fault-2-*``, schematic) reads the following at the nine points. The skew row catches it with
   0.5 ps or more over the limit at ss, 25 C and 125 C with nominal wires (4.97 and 5.23 ps) and at every
   ss temperature with doubled wires (4.90 to 5.82 ps).

   .. list-table::
      :header-rows: 1

      * - Wires
        - Corner
        - Skew (ps)
        - Rising (ps)
        - Falling (ps)
        - Reset (ps)
      * - nominal
        - ss, -40 C
        - 4.44
        - -4.41
        - +1.68
        - 50.5 to 56.7
      * - nominal
        - ss, 25 C
        - 4.97
        - -4.95
        - +3.00
        - 55.3 to 63.4
      * - nominal
        - ss, 125 C
        - 5.23
        - -5.21
        - +4.93
        - 59.9 to 70.5
      * - nominal
        - tt, -40 C
        - 3.05
        - -3.03
        - +1.58
        - 39.7 to 44.3
      * - nominal
        - tt, 25 C
        - 3.40
        - -3.39
        - +2.54
        - 43.2 to 49.4
      * - nominal
        - tt, 125 C
        - 4.34
        - -3.67
        - +4.34
        - 46.9 to 55.3
      * - nominal
        - ff, -40 C
        - 2.05
        - -2.04
        - +1.38
        - 32.4 to 36.0
      * - nominal
        - ff, 25 C
        - 2.45
        - -2.35
        - +2.45
        - 34.9 to 39.8
      * - nominal
        - ff, 125 C
        - 4.06
        - -2.49
        - +4.06
        - 37.7 to 44.6
      * - double
        - ss, -40 C
        - 4.90
        - -4.86
        - +1.94
        - 56.3 to 63.1
      * - double
        - ss, 25 C
        - 5.49
        - -5.48
        - +3.37
        - 61.6 to 70.4
      * - double
        - ss, 125 C
        - 5.82
        - -5.79
        - +5.20
        - 66.7 to 78.2
      * - double
        - tt, -40 C
        - 3.41
        - -3.40
        - +1.86
        - 43.8 to 48.9
      * - double
        - tt, 25 C
        - 3.86
        - -3.84
        - +2.57
        - 47.8 to 54.5
      * - double
        - tt, 125 C
        - 4.59
        - -4.02
        - +4.59
        - 51.8 to 60.9
      * - double
        - ff, -40 C
        - 2.29
        - -2.28
        - +1.41
        - 35.5 to 39.3
      * - double
        - ff, 25 C
        - 2.53
        - -2.53
        - +2.39
        - 38.3 to 43.5
      * - double
        - ff, 125 C
        - 4.23
        - -2.77
        - +4.23
        - 41.3 to 48.7

Slow REF edges double-clocked the detector.
   In the reference-input runs at tt, REF edges of 75 and 100 ps (0 to 100%) made UP rise again about 90 ps
   after REF began to fall, at every duty from 40 to 60%. The converter drove its pair from REF and from one
   inverter's complement, so a slow edge held the latches' differential clock near zero for tens of
   picoseconds, both latches of the UP flip-flop conducted and the tied-high D raced through. Each converter
   now squares its own input with two inverters ahead of the pair and its complement inverter, so REF, DIV
   and pon all reach the pair with the stage's edge. The polarity is unchanged.

   Only the first inverter sees the source's slope, and its trip point sets the timing there. It is SLVT
   with 36 NMOS and 48 PMOS fins. The 3:4 ratio keeps the trip point within 5 mV of VDD/2 at every process
   corner and temperature, where LVT at its best ratio (also 3:4) reaches -7.6 mV at ff, -40 C. The trip
   points below come from a DC run of the first inverter alone with its input tied to its output (scratch
   run of this branch, schematic), in mV from VDD/2.

   .. list-table::
      :header-rows: 1

      * - Process
        - -40 C
        - 25 C
        - 125 C
      * - tt (0.70 V)
        - -4.8
        - -1.7
        - +2.6
      * - ss (0.665 V)
        - -3.8
        - -0.3
        - +3.6
      * - ff (0.735 V)
        - -4.7
        - -1.4
        - +4.0

   The trip point moves by -0.46 mV per mV of NMOS threshold and by +0.48 mV per mV of PMOS threshold (tt,
   25 C), so with 15 mV/sqrt(fins) on each device it spreads by 1.55 mV (1 sigma), and by 1.54 and 1.55 mV
   at ss and ff. Scratch transients with a 10 mV offset on each device in turn (tt, 25 C, 1 ps maximum step)
   give 0.48 ps of REF timing on the rising edge and 0.47 ps on the falling edge at a 200 ps edge (0.51 and
   0.49 ps at ss, 125 C), and 0.95 and 0.94 ps at a 400 ps edge. The second inverter (4 and 6 LVT fins) and
   the complement inverter see the first inverter's edge, so at a 400 ps input the pair's differential clock
   still swings from -0.2 to +0.2 V in 7.0 ps rising and 9.7 ps falling, where the old converter took 6.9
   and 11.2 ps from a 20 ps source (tt, 25 C, scratch).

   The reference-input cases at tt (the reference-input bench's runs, extended to 400 ps with a 600 ps fine
   time grid after each edge, scratch run ``refin-all`` of this branch at commit ad847c5, schematic) pair
   every UP pulse with a REF rising edge at 20, 100, 200 and 400 ps and at 40, 50 and 60% duty, and no UP
   pulse rises within 600 ps after a REF falling edge. The duty makes no difference within 0.01 ps at any
   edge, so no duty is worst at 400 ps. DIV keeps 20 ps edges, and the two cross VDD/2 together.

   .. list-table::
      :header-rows: 1

      * - REF edge (ps)
        - Rising offset (ps)
        - Falling offset (ps)
        - Reset pulse (ps)
      * - 20
        - +0.53
        - +0.15
        - 50.1
      * - 100
        - +4.42 (+3.89)
        - +0.14 (-0.01)
        - 50.7
      * - 200
        - +7.06 (+6.53)
        - +0.08 (-0.06)
        - 51.6
      * - 400
        - +9.88 (+9.36)
        - +0.10 (-0.05)
        - 53.1

   The rising offset grows with REF's edge because the stage's delay does, not because of its trip point.
   From 20 to 400 ps the first inverter's delay grows from 4.6 to 9.2 ps and the second's from 4.0 to 7.8 ps
   (tt, 25 C, scratch), since the first inverter's own output edge slows with its input. LVT in the first
   inverter, 72 and 96 SLVT fins there, and a 2 and 3 fin second inverter each made it worse by 0.7 to 3.5
   ps at 400 ps, and SLVT in the second inverter gained only 0.3 to 0.8 ps (scratch transients with a 5 ps
   maximum step, good to about 1 ps). The locked loop takes this delay up as a static phase error at the
   pins, so the datasheet must give it against REF's edge.

   The mismatch bench gives the private devices of the stage their offsets along with the rest (tt, 40
   seeds, schematic, commit ad847c5). With the bench's 20 ps edges it reads 2.86 ps with nominal wires
   (rising +0.78 +- 0.69 ps, falling -0.03 +- 0.52 ps) and 2.97 ps with doubled wires (rising +0.80 +- 0.72
   ps, falling +0.04 +- 0.58 ps). A scratch copy of the bench with 200 ps REF edges, DIV at 20 ps and their
   VDD/2 crossings aligned reads 10.04 ps, from rising edges of +7.29 +- 0.92 ps, and its nominal netlist
   gives +7.05 ps. The stage's delay therefore takes 6.5 ps of that mean, and without it the same seeds give
   0.76 + 3 x 0.92 = 3.51 ps. With doubled wires the copy reads 10.27 ps (rising +7.47 +- 0.93 ps, nominal
   +7.18 ps), and 3.68 ps without the stage's 6.6 ps. The rising sigma grew from 0.69 to 0.92 ps, about 0.6
   ps in quadrature, against the 0.48 ps that the first inverter's offsets give alone.

   The detector bench reads ``skew_ps`` of 0.71 to 1.91 ps at tt, 1.26 to 2.29 ps at ss and 0.97 to 2.39 ps
   at ff with nominal wires, and 0.77 to 1.96 ps at tt and 1.40 to 2.59 ps at ss with doubled wires (three
   temperatures each, commit ad847c5). The reset pulse spans 36.2 ps (ff, -40 C) to 79.6 ps (ss, 125 C,
   doubled wires). The input of each converter is now the first inverter's 84 fins, and an AC run at 100 MHz
   gives 4.07 fF with the input low and 3.52 fF with it high (0.67 and 0.93 fF before). The pin net itself
   has no wire load in the netlist.

Slow DIV edge from the larger converter input.
   The charge curve of the block benches stopped at ss with DIV 44.3 ps late at the pins against the 15 ps
   that the bench allows, so the loop bench at ss gave no figure on this branch. The divider's last stage
   drives DIV through its 2-fin output inverter, which gave 22.3 ps (10 to 90%, tt) into the old 18-fin
   input and gives 77.6 ps into the 84 fins (110 ps at ss, 59.0 ps at ff), and its delay to the DIV pin
   grows by 27.7 ps at tt. The fix is a buffer after the divider's last stage, in the divider and in the
   charge bench's copy of that stage, with the bench's stage delay moved by the buffer's delay. A scratch
   copy of this branch at commit ad847c5 with two RVT inverters of 3 and 9 fins in both places and a stage
   delay of 46.4 ps (27.5 ps before, plus the 18.9 ps that the buffer adds at tt) gives DIV 20.3 ps rising
   and 17.2 ps falling at tt (28.9 and 23.1 ps at ss, where REF reaches its pin in 16.4 ps), and its loop
   bench at ss reads a static phase error of 3.51 ps (4.80 ps before), a spur of -95.7 dBc and 1.44 mW
   (schematic, run folder ``loop-ss-divbuf``). With 4 and 16 fins in the buffer, whose delay differs by 0.5
   ps, DIV takes 20.5 and 17.5 ps at ss, and the loop bench at ss reads 2.36 ps, a spur of -95.2 dBc and
   1.44 mW (``loop-ss-divbuf16``), so the static phase error follows how closely DIV's edge matches REF's at
   the pins even behind the squaring stage.

   The divider now drives DIV through the output clock's own buffer (four inverters tapered from 2 to 76
   fins), which gives DIV an edge as fast as REF's at the pin, and the charge bench's copy of the last stage
   has the same buffer. Its delay from the stage's clock to the DIV pin runs from 37.0 ps at ff, -40 C to
   62.7 ps at ss, 125 C, so a fixed stage delay left the charge curve's zero-error cycle 15.1 ps off at ss,
   just past the bench's 15 ps. The blocks bench therefore measures the delay at the corner from a short
   run of the first zero-error cycle and places the stage's clock with it. The loop bench then reads a
   static phase error of 0.57, 0.27 and 0.18 ps at tt, ss and ff (3.03, 4.80 and 0.39 ps at commit c8f9dbf),
   a spur of -82.4, -88.3 and -92.3 dBc and 1.73, 1.31 and 2.38 mW, with nominal wires and ten cycles of
   settling cycles (scratch runs of the bench at commit 17bc4c1, schematic).

The squaring stage's delay grew with REF's edge.
   ``make ref-edge-runs`` at commit a5f770f gave ``misalign_3sigma_ps`` of 10.03 ps at tt with 200 ps REF
   edges and a static phase error of 8.95 ps at ss (see Integration), because the converter's rising delay
   grew with REF's edge while DIV's edge stays fast. A transient of the converter alone shows where the
   growth comes from. Its load is the UP flip-flop's master and slave clock pairs (reset held off), its
   source a ramp through 200 ohm, and each delay is timed from the source's VDD/2 crossing to a node's
   VDD/2 crossing, or to the zero crossing of op minus on (scratch runs of this branch, schematic, 0.2 ps
   maximum step, tt at 25 C, ss at 125 C, ff at -40 C). Each stage's own delay grows from a 20 to a 200 ps
   edge, rising, by (ps):

   .. list-table::
      :header-rows: 1

      * - Corner
        - 200 ohm and pin
        - First inverter
        - Second inverter
        - Complement inverter
        - Pair
        - Whole stage
      * - tt
        - +0.65
        - +3.01
        - +2.45
        - +0.33
        - +0.07
        - +6.51
      * - ss
        - +0.47
        - +5.02
        - +2.77
        - +0.52
        - +0.10
        - +8.88
      * - ff
        - +0.90
        - +1.44
        - +2.11
        - +0.23
        - +0.06
        - +4.74

   The first inverter was not overdriven. Its own 84 fins load it more than the second inverter does, its
   gain at VDD/2 is 17 at tt, and on a 200 ps edge sq1 falls in 17 ps (20 to 80%) against 3.6 ps on a 20
   ps edge. A fast edge switches it at full gate drive, while a slow one holds it near VDD/2, where it lags
   its input by its own time constant. Halved to 18 and 24 fins, it kept a share of 3.3 ps, so the share
   belongs to the inverter and not to its load. The second inverter sees sq1's slower edge and adds most of
   the rest. The complement inverter and the pair add only 0.4 ps, so more gain ahead of the pair could
   take out no more than that, and it was not tried.

   Three changes were tried, each as a few sizings in the same transient at tt with 20 and 200 ps edges,
   rising.

   #. A second inverter that trips above VDD/2, so that the slowly falling sq1 reaches it early. 1 LVT and
      12 LVT fins gave +5.67 ps, 1 RVT and 12 SLVT fins +4.16 ps, and with a complement inverter that trips
      low as well +3.75 ps. Its trip cannot go much higher, because its pull-down is then too weak.
   #. The pair's complement taken from sq1 instead of from the complement inverter, with the skewed second
      inverter: +2.77 ps at tt, +3.38 ps at ss and +1.75 ps at ff. A 0.5 or 1 fF capacitor from the pin to
      the second inverter's output made it worse (+3.14 and +3.50 ps).
   #. Two equal resistors from sq1 to the rails, which cut the first inverter's gain without moving its
      trip point, so that sq1 falls more slowly and the skewed second inverter's early trip cancels what
      the first inverter still adds. On the old cell alone, 4k each took the first inverter's share from
      3.0 to 1.3 ps, but the second inverter's grew and the stage gave +5.87 ps.

   With the complement from sq1 and 4.3k resistors, the transient read +0.40, +0.23 and -0.14 ps at tt, ss
   and ff, but the detector did not follow it. The mismatch bench with 200 ps edges read
   ``misalign_3sigma_ps`` of 5.97 ps with a nominal rising offset of -2.74 ps (+0.68 ps with 20 ps edges,
   3.11 ps of misalignment there), and the detector bench at tt read ``offset_400ps_ps`` of -10.5 to -11.5
   ps (scratch runs ``mm-200``, ``mm-20`` and ``pfd-tt`` of this branch at commit 67440f9, schematic). The
   REF converter's op minus on still crossed zero within 0.3 ps of DIV's in the detector, but it rose from
   -0.2 to +0.2 V in 12.4 ps against DIV's 6.4 ps, because sq1's slope follows REF's, and the latches
   switch earlier on a slower clock. Both pair inputs must keep one edge shape, so the complement inverter
   after sq2 is back. The offsets below come from the mismatch bench's nominal detector deck with each
   cell in turn (scratch runs of this branch, tt, ss and ff as above), which also reproduces the old
   cell's +0.52 and +7.05 ps.

   .. list-table:: Growth of the detector's nominal rising offset from a 20 ps REF edge (ps)
      :header-rows: 1

      * - Cell
        - tt, 100 ps
        - tt, 200 ps
        - tt, 400 ps
        - ss, 200 ps
        - ff, 200 ps
      * - before (a5f770f)
        -
        - +6.52
        -
        -
        -
      * - complement from sq1, 4.3k (67440f9)
        - -0.73
        - -3.43
        - -10.53
        -
        -
      * - complement inverter, 5k, 18 and 24 fins first
        - +1.47
        - +0.99
        - -1.79
        -
        -
      * - complement inverter, 3.3k, 27 and 36 fins first
        - +1.26
        - +0.66
        -
        - -0.29
        - +0.14

   The last form has a first inverter of 27 and 36 SLVT fins with 3.3k to each rail (gain 5.7 at VDD/2 at
   tt against 17), a second inverter of 2 LVT and 18 SLVT fins that trips 113 mV above VDD/2 (101 mV at
   ff, 137 mV at ss), and the complement inverter and pair as before. The 1 ps aim
   holds at 200 ps at the three corners, but not at 100 ps at tt, where the offset grows by 1.26 ps. The
   early trip grows with the edge faster than the first inverter's lag does, so the growth peaks near 100
   ps and turns negative beyond 200 ps. A weaker trip and stronger resistors flatten it only at more
   supply current.

   The first inverter's trip point is that of the 3:4 ratio above (-4.8 to +4.0 mV over the nine points),
   and the resistors leave the input at which sq1 crosses VDD/2 unchanged at all nine points (DC runs,
   scratch). Offsets of 10 mV on each device in turn give the first inverter 0.55 ps sigma at a 200 ps
   edge at 15 mV/sqrt(fins) (tt, 25 C, with the same first inverter and resistors, complement from sq1).
   The mismatch bench with 20 ps edges reads 2.92 ps at tt (rising +0.78 +- 0.71 ps,
   falling -0.03 +- 0.52 ps, scratch run ``mm-20b`` of this branch at commit 2d9035d, schematic, nominal
   wires). With 200 ps edges it reads 4.39 ps (rising +1.46 +- 0.98 ps, nominal
   +1.28 ps, run ``mm-200b``), down from 10.03 ps but still above the row's 4 ps, so the 200 ps figures
   stay an open item. The REF pin reads 3.10 fF low and 2.66 fF high at 100 MHz (4.07 and
   3.52 fF before), and the cell takes 332 uA at tt (132 uA before), of which the resistors take 212 uA
   while sq1 rests near a rail, about 0.42 mW more for the three converters. The detector bench, the
   reference-input runs and the loop bench were not rerun on this form.

   The converter therefore keeps its earlier form (36 and 48 SLVT fins, then 4 and 6 LVT fins, no
   resistors). The last form still misses the 4 ps row at 200 ps, spends about a quarter of the analog
   power in resistors that also load the pon converter, which needs no slope-insensitive timing, and
   relies on a second inverter whose trip sits 101 to 137 mV off VDD/2 over the corners, so that its
   falling edge is slow by design and the double clocking that the squaring stage removed would have to be
   shown absent again at every point. By the table above most of the growth is the first inverter's own
   lag near VDD/2 on a slow edge and the second inverter's answer to sq1's slower edge, and the resistors
   trade that lag only against supply current.

The loop bench's run at 200 ps REF edges settled through its measured cycles.
   ``make ref-edge-table`` times REF's converter alone, loaded by the UP flip-flop's master and slave
   clock pairs, over six edges from 20 to 400 ps at 40, 50 and 60% duty, 40 seeds of first-inverter
   offsets and a 10 mV supply step each way at tt, ss and ff, and then runs the loop at ss with 200 ps
   edges (scratch runs of the working tree at 6895ecf, schematic, nominal wires, run folders
   ``build/refedge-converter``, ``build/refedge-loop`` and ``build/refedge-start``). From 20 to 200 ps the
   converter's delay grows by 5.86, 8.42 and 3.85 ps at tt, ss and ff, and duty moves it by under 0.01 ps,
   because the converter settles within a nanosecond of each edge. That is 0.4 to 1.0 ps less than the
   growth of the detector's rising offset in the datasheet's reference-input table (+6.52, +8.79 and
   +4.80 ps), which also holds the latches' answer to the slower differential edge.

   The loop bench with ``PUDIX_REF_EDGE=200e-12`` starts at the model's static offset for 20 ps edges,
   -2.10 ps, while the loop settles near +7.85 ps. Its phase error rose from -2.07 ps through the 15
   lead-in cycles, overshot to 8.74 ps inside the measured cycles and was still falling at their end, so
   it read a static phase error of 8.61 ps, a detrended swing of 0.46 ps (above ``phase_swing``'s
   0.2 ps) and a spur of -83.5 dBc on a floor of -91.3 dBc. These figures are the start's and not the
   loop's. The same loop started at the model's offset moved by the converter's +8.42 ps (bench
   ``ref_edge_loop``) reads 7.84 ps, a swing of 0.11 ps and a spur of -89.3 dBc on a floor of -105.3 dBc,
   against 0.48 ps and -87.0 dBc with 20 ps edges (CI run at a1fae66, nominal wires). The slow edge
   therefore moves REF against OUT by about the converter's growth and leaves the spur as it was. The
   table in the datasheet's reference section gives both runs, and the loop bench itself is unchanged.

   The first inverter's offsets spread the delay at 200 ps by 0.51, 0.52 and 0.51 ps sigma at tt, ss and
   ff. Its trip point follows vdd, and the delay moves by 0.133, 0.121 and 0.147 ps/mV, against an
   estimate of 0.14 ps/mV from half a millivolt of trip per millivolt of supply on a 3.5 mV/ps ramp. With
   a 20 ps edge the same converter moves by under 0.01 ps/mV. The converter part took 5.6 to 5.7 CPU
   minutes a corner and the two loop runs 6.1 and 6.8, 29.8 CPU minutes in all, on a host shared with a
   CI run.

The jitter estimate took the detector's and the divider's edges as noiseless.
   The model bench's estimate counted the ring, the current that feeds it, R1 and the pump. The device
   noise of every stage that passes an edge on to the detector's comparison moves that edge, so it enters
   the loop like reference noise. In time units the edge's timing noise density goes through the closed
   loop's ``|H|^2``, which at the output is N^2 times the edge's phase noise. The estimate now counts it. An
   edge deck (``benches/jitter_edge.sp``) runs the detector with the pump as its load and the divider from
   a 20 ps clock through 200 ohm at the lock frequency, with REF at the detector bench's 20 ps edge. Each
   timed stage is then held at its output's crossing with every gate and output of its cell at the
   transient's voltages (``benches/jitter_edge_noise.sp``), as the ring's noise deck holds its bias
   points. The source on the output reads the short-circuit noise current S_i and the edge's current I.
   An edge gathers noise charge over a window W, its swing over its slope at the crossing, and moves by
   that charge over I, which is the noise voltage over the slope. The edges come once a reference period,
   so the white noise of one edge folds flat into the band as W S_w / (I^2 fref), and flicker adds
   (W / I)^2 S_f(f).

   The timed stages are both converters (the two squaring inverters, the complement and the pair), the UP
   and DN slave latches from clock to output, the pump drivers' three stages, the divider's four TSPC
   stages (qb and q of each) and the DIV buffer's four inverters. The divider's clock carries the ring's
   own jitter, which the estimate already holds. The reset moves UP's and DN's falling edges together and
   reaches the charge only through the pump's UP to DN current difference, so it is bounded by hand at
   twice the REF side's variance through a 10% difference. The estimate's table names each source's
   method, and ``edge_noise.md`` in the bench folder gives every stage.

   .. list-table:: Edge timing noise by group of stages, one edge's white noise and the jitter at the
      output in fs rms (scratch model-bench runs of commit 670e898, schematic, nominal wires, folders
      ``build/model-tt-final``, ``build/model-ss-final`` and ``build/model-ff-final``, at references of
      250, 275 and 250 MHz, where the loop's bandwidth is lowest)
      :header-rows: 1

      * - Stages
        - tt, one edge
        - tt, output
        - ss, one edge
        - ss, output
        - ff, one edge
        - ff, output
      * - REF converter (4)
        - 100
        - 33
        - 157
        - 45
        - 66
        - 22
      * - UP slave latch and driver (4)
        - 155
        - 52
        - 254
        - 73
        - 104
        - 34
      * - divider stages 1 to 4 (8)
        - 460
        - 154
        - 782
        - 223
        - 284
        - 94
      * - DIV buffer (4)
        - 104
        - 35
        - 175
        - 50
        - 66
        - 22
      * - DIV converter (4)
        - 101
        - 34
        - 154
        - 44
        - 62
        - 20
      * - DN slave latch and driver (4)
        - 156
        - 52
        - 250
        - 71
        - 103
        - 34
      * - reset path, bounded by hand
        -
        - 9
        -
        - 12
        -
        - 6

   The divider sets most of it. Its TSPC devices have one fin, and each qb falls with 18 uA at its
   crossing (tt) and gathers 1.1 pA/rtHz over 21 ps, about 0.2 ps an edge, so the DIV edge carries
   0.46 ps from the ripple chain (0.78 ps at ss). Flicker noise adds about 1% of the variance. The loop
   passes white timing noise at the reference rate by about sqrt(2 Bn / fref), with Bn the noise bandwidth
   of ``|H|^2``, which is a third at these bandwidths, so the edges give 0.18, 0.26 and 0.11 ps at tt, ss
   and ff. The model bench's estimate went from 1.1968, 1.2295 and 1.3767 ps (runs of commit b1368b0 before
   the change, ``build/model-CORNER-before``) to 1.2104, 1.2565 and 1.3812 ps, and the edges hold
   2.2, 4.2 and 0.7% of the variance. With doubled wires it reads 1.2729 ps at ss and 1.4026 ps at ff,
   with the edges at 4.1 and 0.6% (``build/model-ss-double`` and ``build/model-ff-double``, same commit).
   The bench took 4.13, 3.70 and 4.16 CPU minutes against 3.80, 3.41 and 4.02, of which the edge deck's
   transient is about 45 s and the held noise under a second. The deck now starts with the divider's
   shunt, which saves a refused first try of 7.9 s, and tt then took 3.65 CPU minutes with the same
   figures (``build/model-tt-last``, commit f14c860). The host's load moves these times by a few tenths.

   W is exact for an output that starts as a parabola and twice too long for one driven by a switched
   constant current. A seeded white current of known density into the DIV buffer's first node moved its
   falling crossing by 214 fs rms over 198 edges, against 250 fs from W S / (2 I^2), and four times the
   density gave the same ratio of 0.85 (scratch runs in ``build/window-check``, tt, commit 1e25362). For a
   static inverter the estimate is therefore high by about 15%. A CML node forgets sooner through its
   load, so its figure is high by more. A slow REF edge raises the first squaring inverter's share. At
   200 ps (0 to 100%) its edge goes from 26 to 224 fs at tt, and the detector's source from about 0.09 to
   0.12 ps (scratch run in ``build/edge-tt-200e-12``, commit 1e25362). The ring's restoring inverter that
   drives the divider is in neither the ring's six stage nodes nor these stages. Retiming DIV on the
   ring's clock would leave one flip-flop's noise in place of the ripple chain's, and it is not done here.

Divider
-------

No operating point.
   The dynamic TSPC nodes float at DC, and the BSIM-CMG solve gives NaN with the clock at either rail.
   Benches that hold the divider either start from zero (the loop bench) or add ``rshunt`` (the ring bench).

Leakage limited the low end.
   LVT stages at ff, 125 C divided down to only 0.5 to 0.7 GHz. RVT stages leak about seven times less and
   still divide at 62.5 MHz.

Oscillator
----------

First ring too small.
   It could not take the fed current, and iring rose to 1.6 V until the junctions clamped it. The stage
   devices were sized up.

ioff squeezed the bias output.
   A 2-fin diode on ioff pulled the pin to 0.14 V at ss, which put the bias generator's output sink in triode
   and spread the ring current 1.64 times between ss and ff. An 8-fin diode holds ioff near 0.3 V.

Mirror headroom at 0.665 V.
   With iring near 0.48 V the V2I mirrors ran out of headroom at ss and compressed the tuning. Wider ring
   devices brought iring down to 0.42 to 0.47 V.

Gain curvature.
   The tuning current comes from an NMOS half and a PMOS half, because no single device conducts from 0.15 V
   to VDD - 0.15 V at 0.7 V. Their overlap moves with the threshold voltages, so the gain between vlo and vhi
   bends by 6 to 27% against the plan's 5%. This is not fixed. It bears on the gain measurement of the
   controller, which is not built yet.

Bands drifted with temperature.
   At ss a band moved by 3.7 to 4.8% between -40 and 125 C at a fixed code and vctrl, against a half fine
   range of 4.25%, so a loop calibrated at one end of the range lost lock at the other. The fixed ring
   current rose by 16% over the range at ss (9% at tt, 4% at ff), more than the 3 to 6% that the ring's own
   slowing asks for. The ring reference now compares its RVT reference device (100 nm, 2 fins) against
   3VDD/8 through 25.95 kohm, with an 18-fin RVT output. Every band that the search can choose now drifts
   0.35 to 1.41%, and a loop calibrated at either end keeps at least 0.49% of fine range at the other (a
   scratch replay of the ring bench's tables). The unused fast bands 0 to 8 at ff drift up to 3%. The
   drift is steep in Roff (3% of Roff moves it about 2%), so a change of the V2I diode or of the reference
   needs the drift run again.

Bias noise in the ring current.
   About 85% of the ring current is mirrored from ioff. Unfiltered, the jitter estimate read 34 ps at tt and
   47 ps at ss, almost all of it from the bias generator's ring reference (the ladder at tap2, the reference
   amplifier's pair and mirror), not only from the ioff sink and diode. The mirror gate now sits behind
   160 kohm and 10 pF (a pole near 100 kHz, 69 kHz at ss), a hundred times below the loop bandwidth, and the
   model bench's estimate is 2.48 ps at ss (check run at commit 79c891f).

Bypass switch that did not conduct.
   The filter is shorted while pon is low so that start-up stays fast. An LVT transmission gate of 8 + 8 fins
   hardly conducts at the 0.3 V of ioff at 0.665 V, so at ss the gate lagged ioff by 16 to 60 mV and the ring
   current was 3 to 10% low when pon rose. SLVT switches (24 + 24 fins) hold no voltage when open, so their
   leakage does not matter, and the ioff diode grew from 8 to 32 fins so that the bypass charges 10 pF
   through a 4 times larger gm. The fixed current is within 1% 52 to 95 ns after the supply comes up.
   At pon's rise the filter's charge injection steps the ring current by at most 354 ppm (ff, 125 C), which
   decays with the 1.6 us filter constant.

The feed set most of the jitter.
   The model bench's estimate for the release design was 2.50 ps at tt (CI run at 156d932), and its sources
   at tt put most of it in the current that feeds the ring: Rflt 1.03 ps, the NMOS half 0.98 ps, the bias
   generator 0.97 ps, Npm 0.81 ps and the PMOS half 0.72 ps, against 1.32 ps from the ring's own devices. The halves' one-fin
   inputs with 18 kohm were mirrored 16.5 times, and at the lock voltage both halves sit in their
   subthreshold tails, so their diodes' shot noise, times the ratio, led. Each half now runs four times the
   input current at the same density in every device (4 input fins, 4.5 kohm, 32 and 8 diode fins) into a
   mirror of 4.125, so the transfer is unchanged and the halves' noise power falls by four. The mirror gate
   filter went from 160 kohm and 10 pF to 200 kohm and 20 pF (40 kHz), which halves the bias generator's and
   Rflt's noise above the pole. The bypass has 36 NMOS and 24 PMOS fins, which nearly cancel their charge at
   pon's rise. Npm is unchanged, and it is now the largest feed source (see the next notes).

   .. list-table:: Noise current into iring by group in pA/rtHz at 100 kHz, 1 MHz and 10 MHz, before and after
      (scratch run of this branch, schematic, ``.noise`` as the jitter estimate groups it, vctrl 0.35 V, iring
      held at the running ring's mean voltage of 0.433, 0.456 and 0.416 V at tt, ss and ff)
      :header-rows: 1

      * - Group
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - bias generator
        - 331, 37.9, 3.71
        - 173, 15.2, 1.49
        - 368, 36.1, 3.43
        - 172, 14.5, 1.37
        - 342, 52.4, 5.20
        - 214, 21.2, 2.08
      * - Rflt
        - 290, 40.6, 4.08
        - 170, 18.2, 1.83
        - 187, 22.6, 2.27
        - 98.0, 10.2, 1.02
        - 390, 70.9, 7.18
        - 274, 32.1, 3.22
      * - Npm
        - 19.5, 10.7, 9.51
        - 19.0, 10.7, 9.51
        - 20.8, 11.1, 9.80
        - 20.3, 11.1, 9.80
        - 18.1, 10.8, 9.85
        - 17.8, 10.8, 9.85
      * - NMOS half
        - 11.3, 10.4, 10.3
        - 5.89, 5.46, 5.42
        - 12.8, 11.5, 11.3
        - 6.67, 6.02, 5.95
        - 10.7, 10.1, 10.0
        - 5.58, 5.30, 5.27
      * - PMOS half
        - 11.2, 9.87, 9.72
        - 5.87, 5.16, 5.08
        - 11.7, 10.1, 9.89
        - 6.13, 5.26, 5.17
        - 12.7, 11.2, 11.0
        - 6.66, 5.87, 5.78
      * - ioff diode Npd
        - 33.3, 2.61, 0.23
        - 17.4, 1.05, 0.09
        - 25.0, 1.56, 0.13
        - 11.7, 0.63, 0.05
        - 38.5, 4.30, 0.40
        - 24.1, 1.74, 0.16
      * - all
        - 442, 58.4, 17.9
        - 244, 27.1, 12.3
        - 414, 46.6, 18.4
        - 200, 22.4, 12.7
        - 521, 90.2, 20.0
        - 349, 40.8, 13.1

   Weighted by a second-order loop high-pass near 10 MHz, these densities give the jitter of each group in
   the ratios 0.41 (bias generator), 0.46 (Rflt), 0.53 (each half) and 1.00 (Npm) at every corner. Applied to
   the model bench's tt figures, that is about 1.2 ps for the feed and 1.9 ps in all, against 0.8 ps and
   1.5 ps. This is a scratch estimate, and the model bench gives the figure. The transfer is unchanged:
   iring moves by at most 0.012% from vctrl 0.15 V to VDD - 0.15 V at tt, ss and ff, and the gain and its
   spread over vlo to vhi (23.7%, 31.6% and 22.4%) stay as they were. The V2I's own pole rises from 1.1 to
   1.6 GHz to 4.5 to 5.0 GHz, because the halves' diodes carry four times the current.

The 25-cycle wait was too short for the ring current.
   The bias generator starts with the supply and the diode then charges Cflt through the bypass, first at
   the ioff current and then with a time constant of Cflt times the diode's 1/gm plus the switch resistance
   (17 ns at ss with 10 pF). With the 91 ns of 25 reference cycles at 275 MHz, the ring current at pon's rise
   was 1.2% low at tt and 8.0% low at ss, and the 1.6 us filter then holds that error through the band search.
   The error also has to hold the step that the bypass leaves at pon's rise, which is the switches' charge
   and Npm's gate leakage (0.3 nA at 125 C) through Rflt. The wait from the bias generator's start until
   the ring current stays within 0.1% of its final value once pon rises, with both steps counted, is:

   .. list-table:: Wait after power-up for 0.1% of ring current (scratch run of this branch, schematic, the
      bias generator from ``pon`` low, iring held at the corner's running voltage, vctrl 0.35 V)
      :header-rows: 1

      * - Corner
        - before, 160 kohm and 10 pF
        - after, 200 kohm and 20 pF
        - steps at pon's rise after (gate leakage, charge)
      * - tt
        - 119 ns
        - 227 ns
        - +21 ppm, +22 ppm
      * - ss
        - 161 ns
        - 293 ns
        - +405 ppm, +18 ppm
      * - ff
        - 78 ns
        - 139 ns
        - -230 ppm, -38 ppm

   At -40 and 125 C the waits are 193 and 238 ns at tt, 255 ns at ss, -40 C and 181 ns at ff, 125 C, where the
   switches' charge is largest (-129 ppm against -443 ppm before). With a 320 ns wait (88 cycles at 275 MHz)
   the ring current 91 ns after pon's rise is within +36, -178 and -258 ppm at tt, ss and ff, so the
   controller's bias wait went from 25 to 88 cycles. That adds 252 ns to every cold start at 250 MHz. Leakage bounds Rflt, because 200 kohm already gives 405 ppm at ss,
   and a longer Npm would leak more. The fixed current over temperature moves by under 112 ppm against the old
   filter, so the band drift stays as it was.

The 240-fin mirror runs in triode at ss.
   At ss the running ring holds iring at 0.456 V, so Npm has 0.209 V across it against a saturation voltage
   of 0.240 V. Its output conductance there is 1.39 of its current per volt (0.51 at tt, 0.31 at ff), and it
   sets the V2I's supply pushing: +0.12% of ring current per mV at ss against +0.021% at tt and -0.014% at ff
   (vctrl 0.35 V, an ideal sink at the ioff current and iring held at its running voltage), which is 4.2,
   0.74 and -0.50 MHz/mV at 4.2 GHz. The triode mirror also gives the ss ring current its lower ratio (6.69 against
   7.24 at tt and 7.41 at ff), which the transfer, the band tables and the drift all hold. A mirror that
   leaves triode at ss raises the ss ring current: 60 nm devices by 2.3% at vctrl 0.15 V, 80 nm by 3.5%, and
   twice the fins by 10.5%, and even the last still reads +0.076% per mV at ss. A cascode has no room. The
   mirror therefore stays at 40 nm and 240 fins. The ss pushing needs iring near 0.40 V at ss, with the ring
   current at ss set anew.

   The PMOS half's Rp still returns to vdd. The current that the half takes from the ring grows with vdd,
   which cancels part of Npm's rise. With Rp returned to a fixed source the V2I's pushing reads +0.053, +0.143 and +0.033% per mV
   at tt, ss and ff, against +0.021, +0.120 and -0.014% with it on vdd. With the bias generator on a supply
   of its own the diode still moves ioff with the V2I supply, and the output conductance of the bias
   generator's ioff sink adds +0.034% per mV at tt (+0.055% at tt, +0.175% at ss and +0.013% at ff in all).

The ring's own devices set 1.3 ps.
   With the V2I halves at a mirror of 4.125 and the 40 kHz filter, the ring's own white noise (1.32 ps at tt
   in the CI run at 156d932) was the largest single source, and at a fixed figure of merit a ring's jitter
   falls as one over the square root of its power. Every device of the ring, of the V2I and of the ring
   reference's output is now three times as wide (ring stages 192/264 fins, cross-coupled pairs 72/96, band
   switches 6 to 48, Npd 96, Npm 720, the halves 12 input fins at 1.5 kohm), the ring's loads and band
   capacitors are three times larger (Cf 46.5 fF, bands 5.1 to 40.8 fF), Cdec 600 fF, and the mirror gate
   filter is at first 66.7 kohm and 60 pF, the same 4 us with a third of the resistor's noise voltage. Every
   current density and node voltage stays as it was, so the transfer, the band steps and the drift over
   temperature stay too. The fixed loads of the divider input and of the wires are now relatively smaller,
   and the block bench's frequencies rose by 0.2 to 1.2% (tt band 0 at the top 5.656 GHz, band 15 at the
   bottom 3.044 GHz; ss 4.717 and 2.617; ff 6.896 and 3.589). The restoring inverters are unchanged. The
   jitter estimate's stage charge (the ISF kick) is 120 fF, three times the old 40 fF, to match.

   The model bench's estimate (scratch runs of commit 936db7f at tt, ss and ff, schematic blocks) went
   from 2.50, 2.54 and 3.28 ps (CI run at a1d84f3) to 1.254, 1.189 and 1.483 ps with nominal wires and
   1.268, 1.206 and 1.506 ps with doubled wires, so ``jitter_all_corners`` still missed at ff with doubled
   wires. At tt the ring's white noise gave 0.774 ps, Npm 0.476, the pump 0.442, the bias generator 0.415,
   R1 0.397, Rflt 0.281 and the halves 0.270 and 0.250; at ff the bias generator gave 0.582 and Rflt 0.507.
   The pump and R1 did not change, and they are now a quarter of the variance at tt.

   Rflt then went from 66.7 to 100 kohm, a pole near 27 kHz: above the pole Rflt's share falls as
   1/sqrt(R) and the bias generator's with the pole. The estimate fell to 1.204, 1.148 and 1.389 ps at tt,
   ss and ff with nominal wires and to 1.219, 1.166 and 1.410 ps with doubled wires (scratch model-bench
   runs of commit e4eeaf3 at tt and ss, and of the same design before it was committed at ff), under the
   1.5 ps of ``jitter_all_corners`` at every corner in both variants. The larger resistor lifts the gate by more of
   Npm's leakage once pon rises, which the start-up bench counts (next note). The model's cold start at
   ff, 250 MHz now declares lock one 64-cycle window later, at 2.964 us against the 3 us row (2.708 us
   before): the band and trim codes are the same, and one lock window's count error fell just outside its
   bound. The CI run at b9ba946 gives the same jitter and lock-time figures in both variants (datasheet).

   The ring bench at tt (scratch run of commit e4eeaf3) gives 3.00 to 3.08 GHz at the bottom and 5.60 to
   5.68 GHz at the top, at least 13.66% of band overlap, no divider slip, band steps of 2.40 to 3.88%, a
   fine range of at least 16.87%, a gain of 1.70 to 1.94 GHz/V and 1.48 to 1.62 mW for the ring with its
   feed, from 0.52 mW. The loop bench at tt (scratch run of commit e4eeaf3, schematic) gives 2.75 mW of
   analog power in lock, 1.53 mW of it in the V2I, which carries the ring's current, a static phase error
   of 0.35 ps and a spur of -85.3 dBc. It now saves the V2I's mirror gate with the bias nets: in lock it
   moves by 0.85 uV peak to peak, and the bias generator's nets by at most 5.8 uV (iref).

The V2I bench read a phase lead as an error.
   With the V2I halves at four times their current, the V2I-only cases failed at ss, -40 C: "no phase
   lag" at the lowest control level, which led by +0.54 deg at 100 MHz. There the NMOS half is off and the
   PMOS half carries the tuning current. Its source capacitance gives the degenerated half a zero near
   1/(R Cs), around 15 GHz, and its diode's pole is higher still, so in the loop's band the gain leads.
   A lead adds no lag in the loop and gives no pole, so a lead of at most 1 deg below the fit's top
   frequency now reads as no pole in the bench's reach (inf), a larger lead is an error, and the V2I pole
   handed to the model is the lowest finite one over the levels. Tests with a known lead, a known lag and
   levels in both orders cover it.

The start-up wait had only scratch figures.
   The 88-cycle bias wait came from scratch decks. The start-up bench (``make startup CORNER=...``, no
   locked row) now runs the bias generator, the V2I, the pump with its replica amplifier and the loop filter
   from a supply ramp with the ring's place held at its running voltage and vctrl at 0.35 V. It reads pon's
   rise and the band search's first count window from the controller's RTL (BIAS_CYCLES and the reset
   values of ``settle_cycles`` and ``search_log2``) at 275 MHz, the shortest wait, and gives the ring
   current's largest error against its settled value over that window, at three temperatures. A settled
   run with pon low gives the error that an endless wait would leave at pon's rise. With the 100 kohm filter
   resistor (scratch runs of the working tree at 0cbcaf3, schematic):

   .. list-table:: Ring current against its settled value (ppm), window error / at pon's rise / with an
      endless wait, start-up bench
      :header-rows: 1

      * - Corner
        - -40 C
        - 25 C
        - 125 C
      * - tt
        - 341 / 263 / 264
        - 462 / 425 / 429
        - 658 / 668 / 687
      * - ss
        - 318 / 258 / 357
        - 404 / 369 / 559
        - 543 / 531 / 875
      * - ff
        - 182 / 135 / 135
        - 241 / 255 / 254
        - 327 / 415 / 415

   Every window error is within the 0.1% (1000 ppm) that the band search needs, so the wait stays at 88
   cycles. What is left at pon's rise is the step that the open bypass leaves (Npm's gate leakage through
   Rflt and the switches' charge), not unfinished settling, which the endless-wait column shows; it decays
   with the 6 us filter constant. At ss, 125 C that step is 875 ppm, so a larger Rflt would need a leakage
   cancel or a wait that does not help. With the 66.7 kohm resistor the settled run with pon low at ff, 25 C
   met a singular matrix on the V2I's NMOS mirror, whose half is off, so the bench retries a settled run
   with a 1e12 ohm shunt on every node; with 100 kohm every settled run converged at the first try.
   The settled run with pon high is the reference of every figure, and ngspice's default tolerance leaves
   it loose. At tt, 125 C a run on the stand-in pump diodes stopped it 850 ppm high and read 205 / -183 /
   -164, while with a tolerance of 1e-6 both that deck and the one above settle within 0.2 ppm of the
   figures in the table. Each point takes about 1.3 CPU minutes.

The ring decks ran the ring 0.1 to 0.2% faster than the whole IP.
   The loop and step benches start their held runs at the model's lock voltage, and in the CI run at 0cbcaf3
   the first held run read OUT 1347, 1053 and 2193 ppm below 16 times REF at tt, ss and ff. The loop therefore
   locked 2.6 to 3.5 mV above the model's voltage. The gap was not a load that the IP adds to the ring.
   ngspice's ``rshunt`` puts its resistor on every node, the devices' internal nodes too, and the ring bench
   and the ring table used 1 Gohm where the whole IP's decks use 10 Gohm. At tt the extra shunts in the bias
   generator and its devices lowered ioff by 130 uV, and those on the mirror gate and the bypass switches drew
   about 0.9 nA through Rflt, so the gate sat 220 uV low and the ring ran 1850 ppm fast. The start deck of the
   held runs also solved its operating point with pon low, which leaves the gate at ioff. A locked IP holds
   pon high, and its gate sits at ioff plus Npm's gate leakage through Rflt, 23 uV higher at tt and 98 uV
   higher at ss, 125 C.

   Each candidate was run on its own at the band and model voltage of that CI run (scratch decks of the ring
   bench and of the held run, schematic). A positive figure is a faster ring.

   .. list-table:: Effect on the ring at the model's lock voltage (ppm)
      :header-rows: 1

      * - Candidate
        - tt
        - ss
        - ff
      * - 1 Gohm against 10 Gohm shunts, ring deck at the loop bench's step
        - +1855
        - +1467
        - +2214
      * - start solved with pon low against pon high, held run
        - +144
        - +344
        - -10
      * - ring deck at the table's 4 ps against the loop bench's step (2.2, 3.3 and 2.2 ps)
        - -535
        - -264
        - -520
      * - the pump's reference line, the replica amplifier and the filter on the bias outputs, DIV into the
          detector with REF running, and one supply, all in the ring deck
        - -1
        - +5
        - -1
      * - held run started with pon high against the ring deck with the same shunts and step
        - +67
        - +133
        - +22
      * - ring table against the ring deck held at the lock voltage, both at 4 ps and 10 Gohm
        - +62
        - +142
        - +601

   The loads move the ring by less than a single run scatters (each load alone read up to 35 ppm at ff). What
   the held run keeps against the ring deck comes from the 6.2 ns of closed bypass before pon's release, which
   pull the gate towards ioff by 2 to 19 uV, and at ss also from vctrl, which sits 0.18 mV above its start
   over the window with the pump disabled. The table's own error at the lock point comes from its windows of
   3.8 periods and from reconstructing each band from band 0 (about +290 ppm of the +601 at ff).

   The ring bench and the ring table now run one deck, ``benches/ring.sp``, with the whole IP's 10 Gohm
   shunts, and every fallback start of it and of the held runs' start deck keeps them (scaled from the 1 Gohm
   figure, the old 100 Mohm fallback would have read the ring about 2% fast). The start deck holds pon high.
   The V2I's inverted pon is left to the whole deck's own operating point, because taken from the start deck
   it rose at the first step and closed the bypass with a kick of charge that left the gate 15 to 25 uV high.
   Loads gave no reason for more cells in the ring deck, and its CPU is unchanged (0.64 to 0.71 CPU minutes a
   ring bench point). The table keeps its 4 ps step, because its own error at ff is as large as the step's
   effect. Scratch table runs at the loop bench's steps put the first held run near -110 ppm at tt but near
   -410 ppm at ff and -810 ppm in the step bench at tt, for 0.7 CPU minutes more a block bench run.

   With the mended decks (scratch runs of the working tree at 0cbcaf3, block figures from the mended decks in
   place of the case files, schematic), the first held run reads +558, +204 and -100 ppm at tt, ss and ff in
   the loop bench and -118 ppm in the step bench at tt, and the second lands within 2.3 ppm in the loop bench
   and at -14.6 ppm in the step bench. At tt the step's +535 ppm is what keeps the first run outside 300 ppm.
   The loop now locks 1.2 mV below the model's voltage at tt, and at 0.3539 V, 0.3 mV above the CI run's lock,
   because the gate now carries its leakage step from the start. At ss the model's trim code moved from 6 to
   5, and the static phase error from 0.48 to 0.36 ps.

   The ring bench's worst figures over three temperatures moved little (scratch runs of the same tree against
   the CI run at 0cbcaf3): the lowest f_low from 3.0808 to 3.0738 GHz at tt, 2.6167 to 2.6119 GHz at ss and
   3.6337 to 3.6243 GHz at ff, the highest f_high from 5.5968 to 5.5903, 4.7177 to 4.7115 and 6.6284 to
   6.6189 GHz, and the least overlap from 5.635 to 5.755% at ss. Over the 1 MHz reference sweep from 250 to
   275 MHz (``make reference-sweep`` at commit 25778cc against commit e4eeaf3, nominal wires, model with the
   RTL) the controller now picks another trim at 12 of the 26 references at ss, ten of them one code lower
   and three with the next faster band, and another band at five references at ff and at one at tt. The bandwidth after trim over that sweep
   spans 7.77 to 11.97 MHz against 7.96 to 12.03 MHz before, the lowest at ss, 254 MHz (band 2, code 5).

The oscillator's own supply pushed the ring by up to 2.2 MHz/mV within nanoseconds (open; the remedy broke the temperature room).
   The IP's target for the ring's supply pushing is at most 1 MHz/mV at DC and at 1 and 10 MHz supply tones,
   at every corner. Of that, the V2I and the ring on ``vdd_osc`` may give about 0.6 MHz/mV at DC and
   0.8 MHz/mV within nanoseconds of a step, which is what the tones see, and the bias generator's own share
   must come near zero. We measure both on the ring bench's deck held at the model bench's lock state (the band
   and lock voltage of its jitter point), with the generator's supply fixed. The DC split moves
   ``vdd_osc`` by 10 mV either way, each level at its own operating point. The fast figure steps ``vdd_osc``
   by 10 mV at 4 ns and compares the ring's frequency from 2 to 8 ns after the step with an unstepped run
   over the same window. The gate filter holds the mirror's Vsg over that time, so only the output
   conductance of the mirrors and the tuning halves act.

   Before the change the fast figure was +0.51, +2.22 and -0.89 MHz/mV at tt, ss and ff. At ss the ring
   held iring at 0.45 V, and the 720-fin mirror ran in triode with 0.21 V across it. The PMOS half pulls
   against it, because its Rp returns to vdd, and at ff, where that half is strongest at the lock voltage,
   it won. The DC split adds the output conductance of the bias generator's ioff sink, whose drain follows
   ``vdd_osc`` through the diode. An ideal sink at the same current takes out +0.86, +1.32 and +0.81
   MHz/mV at tt, ss and ff before the change, and +0.72, +0.77 and +0.65 MHz/mV after it.

   Three things were changed on a branch, and the change is not in the design. The ring's stage and
   cross-coupled devices were SLVT, which lowers iring by 62 mV
   at the same current (0.36, 0.39 and 0.35 V at tt, ss and ff), and the fixed load and band capacitors grew
   by 39% and 22% (64.5 fF, and 6.2 to 49.6 fF) to hold the frequencies. The band switches keep their 6 to
   48 fins, so the band pins load the controller as before. The kit's SLVT and LVT devices differ in work
   function and mobility, not in their noise parameters. The mirror was 1440 fins at 30 nm against a 208-fin
   diode, which halves its density and takes most of the triode conductance out at ss, while its output
   conductance in saturation at tt and ff balances the PMOS half there. The ratio is 6.92 in fins,
   because the old mirror lost 3.5% of its 7.5 at tt to the drop across it and the ring current at tt must
   not grow. The running ring voltages that the bias, pump and start-up benches hold iring at became
   0.3663, 0.3918 and 0.3414 V (25 C).

   .. list-table:: The V2I and ring on ``vdd_osc``, before and after (schematic, scratch runs of the ring
      bench's deck at commits b1368b0 and 2e7480a, run folders ``build/scratch/runs/base``, ``base_ideal``,
      ``DJ``, ``DJ_ideal``, ``D250`` and ``D275``)
      :header-rows: 1

      * - Figure
        - tt before / after
        - ss before / after
        - ff before / after
      * - lock state of the jitter point (band, V)
        - 8, 0.351 / 5, 0.3058
        - 0, 0.260 / 3, 0.3210
        - 15, 0.314 / 15, 0.3564
      * - fast, 2 to 8 ns after a step (MHz/mV)
        - +0.51 / -0.11
        - +2.22 / +0.65
        - -0.89 / -0.05
      * - fast, after, at the other two references' lock states (MHz/mV)
        - +0.12 (250 MHz), +0.12 (275 MHz)
        - +0.83 (262.5 MHz), +0.97 (275 MHz)
        - +0.03 (262.5 MHz), -0.02 (275 MHz)
      * - DC, today's bias (MHz/mV)
        - +1.45 / +0.64
        - +3.67 / +1.46
        - -0.03 / +0.65
      * - DC, ideal ioff sink (MHz/mV)
        - +0.59 / -0.08
        - +2.35 / +0.69
        - -0.84 / +0.00
      * - DC, every supply together, today's bias (MHz/mV)
        - -6.70 / -8.22
        - -4.07 / -7.07
        - -10.31 / -8.82
      * - V2I and ring power in lock (mW)
        - 1.544 / 1.520
        - 1.476 / 1.588
        - 1.669 / 1.657

   At the jitter point's lock state the fast figure now meets 0.8 MHz/mV at every corner. At ss it still
   rises with the lock voltage, because the PMOS half pulls less there, and the ss ring now locks higher
   (band 3 at 0.321 V at 250 MHz, band 1 at 0.387 V at 275 MHz), so at 262.5 and 275 MHz it misses with
   0.83 and 0.97 MHz/mV. With an ideal sink the DC split meets 0.6 MHz/mV at tt and ff and misses at ss with
   0.69 MHz/mV. With today's bias it misses at every corner by the ioff sink's output conductance, which
   the bias generator's redesign must take out (a cascoded sink, for example), because the V2I has no
   headroom at ss to hide the pin from ``vdd_osc``. All supplies together are still ruled by the bias
   generator's own share. Held at the running iring voltage, the V2I alone moves the ring current by
   -0.032 to +0.033, +0.011 to +0.043 and -0.062 to +0.037% per mV at tt, ss and ff over vctrl 0.15 to
   0.45 V, against -0.019 to +0.043, +0.088 to +0.113 and -0.075 to +0.026% before (scratch runs,
   ``build/scratch/screen``). The ring's frequency moves by roughly 0.6 to 0.9 of that.

   The ring bench (``signoff sim ... ring``, run folders ``build/base-ring-*`` and ``build/D-ring-*``, worst
   over -40, 25 and 125 C, schematic) and the model bench (``build/base-model-*`` and ``build/D-model-*``,
   model on schematic blocks) give:

   .. list-table:: Ring and model bench figures, before / after
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - ``f_low_ghz``, highest (at most 4.0)
        - 3.074 / 3.015
        - 2.612 / 2.612
        - 3.624 / 3.577
      * - ``f_high_ghz``, lowest (at least 4.4)
        - 5.590 / 5.526
        - 4.712 / 4.579
        - 6.619 / 6.629
      * - ``overlap_pct``, lowest (at least 3)
        - 13.66 / 13.02
        - 5.75 / 5.33
        - 24.37 / 22.88
      * - ``divider_slips``
        - 0 / 0
        - 0 / 0
        - 0 / 0
      * - ``fine_range_min_pct``, lowest
        - 17.00 / 16.27
        - 9.94 / 9.53
        - 26.53 / 25.06
      * - ``kvco_ghz_v``
        - 1.70 to 1.93 / 1.67 to 1.93
        - 1.11 to 1.30 / 1.10 to 1.29
        - 2.38 to 2.63 / 2.30 to 2.58
      * - ``kvco_curvature_pct``
        - 10.6 to 16.3 / 12.3 to 18.1
        - 12.7 to 23.5 / 13.8 to 26.1
        - 5.1 to 13.2 / 6.3 to 13.8
      * - ``power_mw`` at 25 C
        - 1.544 / 1.536
        - 1.386 / 1.422
        - 1.759 / 1.740
      * - ``jitter_ps``
        - 1.197 / 1.275
        - 1.230 / 1.193
        - 1.377 / 1.294
      * - ``bandwidth_mhz``
        - 9.96 to 10.98 / 9.63 to 10.56
        - 8.33 to 11.50 / 10.54 to 11.97
        - 8.76 to 11.27 / 10.36 to 11.19
      * - ``phase_margin_deg``
        - 68.8 to 68.8 / 68.8 to 68.9
        - 67.3 to 69.0 / 67.0 to 67.9
        - 65.3 to 67.4 / 66.7 to 67.3
      * - ``lock_time_us``
        - 2.46 to 2.71 / 2.35 to 2.71
        - 2.62 to 2.75 / 2.60 to 2.71
        - 2.46 to 2.58 / 2.35 to 2.71

   .. list-table:: Jitter estimate by source in ps rms, before / after (model bench, same runs, each at its
      lowest-bandwidth reference: 250, 275 and 250 MHz before, 262.5, 250 and 250 MHz after)
      :header-rows: 1

      * - Source
        - tt
        - ss
        - ff
      * - ring devices, white
        - 0.769 / 0.819
        - 0.853 / 0.805
        - 0.816 / 0.756
      * - ring mirror (Npm)
        - 0.472 / 0.540
        - 0.444 / 0.436
        - 0.562 / 0.549
      * - pump
        - 0.439 / 0.425
        - 0.492 / 0.510
        - 0.406 / 0.410
      * - R1
        - 0.395 / 0.372
        - 0.306 / 0.302
        - 0.476 / 0.435
      * - mirror gate filter resistor (Rflt)
        - 0.228 / 0.341
        - 0.150 / 0.197
        - 0.412 / 0.443
      * - bias generator
        - 0.275 / 0.293
        - 0.316 / 0.307
        - 0.387 / 0.298
      * - NMOS half
        - 0.277 / 0.178
        - 0.140 / 0.200
        - 0.193 / 0.283
      * - PMOS half
        - 0.241 / 0.318
        - 0.314 / 0.228
        - 0.397 / 0.267
      * - ring devices, flicker
        - 0.073 / 0.075
        - 0.099 / 0.088
        - 0.066 / 0.057
      * - all
        - 1.197 / 1.275
        - 1.230 / 1.193
        - 1.377 / 1.294

   The jitter stays within 1.5 ps, and falls at ss and ff, but at tt the mirror and Rflt are noisier. The
   wide mirror has more gm at the same current, which raises its own channel noise and turns Rflt's noise
   voltage into more current. The halves' shares move with the lock voltage, because the new lock states
   sit elsewhere on their curves. The least fine range at ss moved from 9.94 to 9.53%.

   The start-up bench (``build/B-startup-*``, which holds iring and has no ring in it) gives window errors
   of 220, 345 and 545 ppm at tt, 437, 627 and 940 ppm at ss and 80, 37 and 18 ppm at ff (-40, 25 and
   125 C), within 0.1% at every point, against 341 to 658 ppm at tt, 318 to 543 ppm at ss and 182 to
   327 ppm at ff before (the start-up note above). The step that the open bypass leaves at ss, 125 C grew
   from 875 to 998 ppm, because the wide mirror turns the gate's leakage lift into more current, so the
   margin at ss, 125 C is now 6%.

   The candidates tried before, each a scratch run on the working tree at b1368b0 (schematic). The push
   figures of the first two are at the lock states from before the change:

   .. list-table:: Recorded attempts
      :header-rows: 1

      * - Candidate
        - Figures
        - Why not taken
      * - SLVT ring alone, V2I unchanged (``runs/A0``, lock states before the change)
        - fast +0.15, +0.98, -0.95 MHz/mV; DC +1.04, +2.43, -0.12 MHz/mV; 1.580 mW at tt
        - misses 0.8 MHz/mV fast at ss and ff, and adds 2.3% power
      * - SLVT ring, 1440-fin 40 nm mirror at 7.5 (``runs/A1``)
        - fast +0.04, +0.64, -0.90 MHz/mV; 1.620 mW at tt
        - misses at ff, adds 5% power, and its gate leaks 1.7 times more (-1371 against -811 ppm at ss,
          125 C, pon low against high)
      * - 80 nm mirror of 1440 fins, and 60 nm of 2160 fins (V2I alone, iring 62 mV low)
        - fast +0.025 and +0.012% per mV at ss, -0.045 and -0.043% per mV at ff
        - at ss a longer channel reads as 40 nm of the same fins, because the drop sets the conductance, and
          it pushes ff further negative with more gate area
      * - 2880-fin 40 nm mirror (V2I alone, iring 62 mV low)
        - fast +0.009% per mV at ss, -0.029% per mV at ff
        - four times the gate area, and 2160 fins at 40 nm already move the ring current by 1873 ppm at ss,
          125 C, pon low against high
      * - Rp returned to a fixed source, with the chosen mirror (V2I alone, iring 62 mV low)
        - fast +0.040, +0.053 and +0.046% per mV at tt, ss and ff, against +0.006, +0.018 and -0.021%
        - the PMOS half's pull is what balances the mirror, and without it every corner misses
      * - 96-fin NMOS dummy on the mirror gate to cancel Npm's gate leakage
        - -1346 against -1371 ppm at ss, 125 C
        - an NMOS gate at 0.3 V hardly leaks
      * - the chosen design with band switches of 7 to 56 fins, scaled with the capacitors (``runs/Block``,
          ``build/B-ring-*``, ``build/B-model-*``)
        - fast +0.17, +0.54 and -0.03 MHz/mV at its lock states (band 0 at 0.266 V at ss); jitter 1.265,
          1.195 and 1.291 ps
        - b0 to b3 load the controller with 42 to 336 fins against 36 to 288, which the pin-load table and
          its tests hold
      * - the chosen design with Rflt 80 kohm and Cflt 90 pF (``build/C-model-*``, ``build/C-startup-*``)
        - jitter 1.236, 1.185 and 1.250 ps (Rflt 0.247 ps at tt); start-up window error 1050 ppm at ss,
          125 C
        - Cflt has not settled through the bypass when pon rises at ss (-1032 ppm)

   The figures for the V2I alone hold iring at a fixed voltage with the bias generator as its sink, and
   give the ring current's change per mV of ``vdd_osc``.

   The change is not taken, because it spends the room that a calibrated loop needs over temperature. The
   SLVT ring's bands drift further from -40 to 125 C. The least room of the datasheet's temperature table
   (the best band's room at every temperature, on the ring bench's tuning tables) fell from 6.62, 2.78 and
   9.39% to 5.55, 0.70 and 10.38% at tt, ss and ff (ring bench runs of the working tree at c203d10 with the
   built bias generator, schematic). With the block figures of tests/cases regenerated on it (``make cases``
   at f392ad1), the logic bench's temperature cases, which calibrate at one end, move the blocks to the other
   and then drift the supply by 20 mV at the 1 MHz/mV pushing bound, failed six of their 24 cases at ss: vctrl
   left the control range by up to 22 mV at 250 and 275 MHz in both directions, and the least room at ss
   was -1.49% (logic bench of a CI run at f392ad1, model on those figures, stopped after the sign-off benches
   printed their figures). The same cases pass on the built design with 2.25% of room at ss. The
   generator's pushing no longer had the V2I term's offset at ss either: every supply together pushed the
   ring by -7.00 MHz/mV there against -4.07 before. The fast pushing of the built design therefore stays an
   open item, and a remedy must keep the ring's temperature drift, which the LVT ring's stages set, or win
   the room back with more fine range.

The band bank did not reach 4.0 GHz at ff on a low supply.
   The range rows were held at each process's own supply only, and at ff that is 0.735 V. With the supply
   at 0.665 V the lowest reachable output at ff was 4.291 GHz at -40 C, and at 25 and 125 C the ring bench
   found no band that reached into 4.0 to 4.4 GHz at all. The controller's cold starts on block figures
   taken at ff, 125 C and 0.665 V ended in ``cal_fail`` at 250, 262.5 and 275 MHz (logic bench, model with
   the RTL). The cause is the ring's DC supply pushing, -8 to -13 MHz/mV at ff, most of it from the bias
   generator, whose ring reference holds its device's drain at 3VDD/8 (Bias generator). From 0.735 to 0.665 V
   it lifts the whole bank by about a fifth (band 15 at vlo and -40 C from 3.580 to 4.291 GHz). The bank
   spanned 1.47 to 1 from band 0 to band 15 at ff, and each process was centred at its own supply, where the
   pushing helps. So ff ran fastest at 0.665 V, and ss slowest at 0.735 V, where band 0 topped out at 4.500
   GHz at 125 C.

   A supply-independent ring reference would take the spread out at its source, and the second to fourth of
   the four attempts at one under Bias generator met the ring rows at the corners' own supplies with little
   pushing left. None is in the design, for the reasons recorded there: the band drift over temperature, the
   room of a calibrated loop, and operating points that the benches did not find at -40 C. The bank therefore
   spans the supply range as well as process and temperature. The unit grew from 5.1 to 7.4 fF, which takes
   band 15 at ff, 0.665 V and 125 C down to 3.870 GHz, and the fixed load fell from 46.5 to 45 fF, which lifts
   band 0 at ss, 0.735 V and 125 C to 4.560 GHz. A larger unit widens the steps most at ss, where the fine
   range is narrowest, so the unit was sized for about 3% of margin on both range rows and no more. The least
   overlap fell from 5.75 to 4.09% (ss, 0.665 V, 125 C), and the widest step grew from 4.66 to 6.70% (ss, 0.7
   V, -40 C) against the 7% of the block budget. A first try at 7.4 fF with the old fixed load left band 0 at
   ss, 0.735 V and 125 C 2.3% above 4.4 GHz and band 15 at ff, 0.665 V and 125 C 3.8% below 4.0 GHz, and the
   smaller load evens the two. The band switches keep their fins, so the controller's band pins see the loads
   they had.

   .. list-table:: Ring bench at the far ends of the range, old and new bank (GHz and %, schematic, scratch
      runs of the working tree at 73fed88, the new one with the capacitors that f311c9b commits)
      :header-rows: 1

      * - Point
        - Row
        - Old
        - New
      * - ff, 0.665 V, -40 / 25 / 125 C
        - ``f_low_ghz`` (at most 4.0)
        - 4.291 / none / none
        - 3.735 / 3.786 / 3.870
      * - ss, 0.735 V, -40 / 25 / 125 C
        - ``f_high_ghz`` (at least 4.4)
        - 4.564 / 4.550 / 4.500
        - 4.626 / 4.614 / 4.560
      * - ss, 0.665 V, -40 / 25 / 125 C
        - ``overlap_pct`` (at least 3)
        - 7.20 / 6.48 / 5.75
        - 5.25 / 4.59 / 4.09
      * - ff, 0.665 V, -40 / 25 / 125 C
        - ``f_high_ghz``, band 0 at vhi, for the divider
        - 7.234 / none / none
        - 7.303 / 7.261 / 7.220
      * - every point
        - ``band_step_max_pct``
        - 4.66 (ss, 0.735 V, -40 C)
        - 6.70 (ss, 0.7 V, -40 C)

   The divider counts 16 at band 0 and vhi at all 27 points, up to 7.30 GHz, where FB4 runs at 1.83 GHz,
   inside the 2 GHz at which the controller's flow times it. At ss and 0.735 V band 15 now runs at 1.84 GHz at
   vlo (-40 C), and the ring bench's count windows, sized for 2.50 GHz or more, held a single edge there. The
   ring and block benches now count in periods of a ring at 3.3 GHz in band 0 that slows by 6% a code. The
   blocks bench already failed at ss, 0.735 V and 125 C with the old bank, at band 2 and vlo, for the same
   reason. Over the 1 MHz sweep of 250 to 275 MHz at the corners' own points the controller now picks bands 4
   to 6 at tt, 1 and 2 at ss and 8 to 11 at ff, against 5 to 8, 0 to 3 and 12 to 15 before, and the same trim
   codes (3 at tt, 5 and 6 at ss, 1 at ff; make reference-sweep at 563340e and 28b07e4, model with the RTL).

   ``make supply-sweep`` (at 563340e, model with the RTL on block figures of the schematic at each point) runs
   the controller's cold starts over 250 to 275 MHz in 1 MHz steps at 0.665 and 0.735 V at every process and
   at -40, 25 and 125 C, and all 468 lock within 3 us. The least room is at ss and 0.735 V, 2 ns at 125 C and
   251 MHz, where ``lock`` rises at 2.869 us and the phase error settles within 20 ps only at 2.998 us. That
   point was thin with the old bank too: its logic bench case at ss, 125 C, 0.735 V and 250 MHz settled at
   2.958 us (logic bench on the old ring's block figures, blocks bench with ip/ at cde7670). No row holds the
   lock time at the supply ends, and the sequence was left as it is.

   The wider steps cost room over temperature at ss. A calibrated loop there keeps at least 0.19% of room
   against 1.36% before (``make temperature-sweep`` at 8c348df and at 7455644, at the 1 MHz/mV drift bound,
   model with the RTL), and the best band's least room at ss and 0.665 V in the datasheet's drift table fell
   from 2.78 to 1.85% (CI runs at 8c348df and 8596805). At the measured DC pushing of -4.09 MHz/mV, a
   calibrated loop at ss holds about 7 mV of supply drift over the temperature range, against about 20 mV
   before. A supply-independent ring reference would win this back, because it would let the bank span
   less, and it stays the open item of the supply pushing.

Loop settling
-------------

The redesigned detector moved the static offset across REF, and two loop checks failed.
   A CI run of the redesigned detector, the replica amplifier that compares dump with a copy of C1 and the
   block table that waits 2 ns a level (fresh clone at commit 65ce30a, both wire variants, schematic and
   model) met misalignment (2.86 ps nominal, 3.09 ps doubled), detector_skew and model_agreement (1.9 to
   2.7% at tt and ss), but failed two rows. The loop bench at tt stopped on its drift check (-1.28 ps
   nominal, -1.20 ps doubled, against 1 ps): the run starts at the model's static offset, -1.59 ps, and
   settles to -2.79 ps. The logic bench failed its one-cycle slip case at tt ("lost within two windows",
   never set). The block figures explain both. At zero error the charge curve now holds +0.079 fC where it
   held -0.066 fC, so the model's static offset moved from about +1.1 ps to about -1.5 ps and the FB4 edge
   now sits just before REF. Swapping the files showed that the slip case follows the detector and not the
   pump: with the new detector and the old replica amplifier it still fails (blocks bench at tt, then
   signoff sim of the logic bench, scratch folders v4), while with the old ip/ and the new block bench
   it passes (v6). With the pump's charge taken from a least-squares zero of the step run at tt (-1.87 ps)
   in place of the model's offset, the per-cycle charge ratio reads 0.91 to 1.015 instead of 0.81 to 1.05.
   So the model's static offset was about 1.2 ps from the transistor loop's. The reading of the slip case
   given at the time, that the slip detection depends on which side of REF the FB4 edge sits, was wrong:
   the two notes below give the causes that were found and the fixes. The jitter estimate also rose with
   the corrected table (3.38 ps at ff, 2.61 ps at tt, 2.52 ps at ss), because the bandwidth at ff, 250 MHz
   fell to 8.6 MHz and the ring-feed sources pass above it.

The model's static offset missed the loop's by 1.3 ps, because DIV came from a ramp.
   The loop bench starts its run in lock at the model's static offset, the zero of the block bench's charge
   curve, and at tt the transistor loop then settled from -1.58 ps to about -3.1 ps (CI run at 65ce30a).
   Three causes were tried in scratch runs of the charge deck at tt, each against the zero-error charge of
   0.079 fC that the bench gave (about -1.4 ps at 56 uA).

   .. list-table::
      :header-rows: 1

      * - Charge deck
        - Zero-error charge (fC)
        - Kept
      * - four more zero-error cycles first, the small errors before the long pulses
        - 0.08 to 0.11, about -1.7 ps
        - yes: the replica amplifier needs about three cycles to reach the state of a loop in lock
      * - one pump and one replica amplifier for UP and DN, as in the loop, in place of two
        - 0.063
        - no: it moved the zero the other way at tt, and the skew and reset need UP and DN apart
      * - DIV driven at its pin with the waveform that the divider gives it in the loop
        - 0.145, about -2.75 ps
        - yes, as below

   The divider's last stage drives DIV with a fast start and a slow top (22 ps from 10 to 90% against 16 ps
   for REF), and the input converter answers to that shape and not only to the mid-level time at which the
   loop reads the error. The charge deck now drives DIV from a copy of that stage (tspc_div2) clocked ahead
   of each edge, reads the errors at the detector's pins, and checks that each cycle holds one DIV edge near
   its aim, so a stage that starts in the wrong state fails the run. The run needs a charge tolerance of
   1e-16 C: with ngspice's default it stopped on "timestep too small" at every operating-point setting.

   In scratch runs of the loop bench on the new block figures (build/sim-loop-tt, -ss and -ff, schematic,
   nominal wires, lead-in of three cycles) the model's offset and the loop's were:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Model (ps)
        - Loop, first and last cycle (ps)
        - Drift over the 20 measured cycles (ps)
      * - tt
        - -2.72
        - -2.89, -3.10
        - -0.28
      * - ss, 125 C
        - -6.04
        - -6.16, -4.67
        - +1.25
      * - ff, -40 C
        - -1.06
        - -1.24, -0.69
        - +0.97

   At ss the deck with one pump and one replica gives -4.85 ps, next to the loop, while at tt it gives
   -2.05 ps against the loop's -3.0 ps, so neither deck holds the loop's offset within 1 ps at every corner,
   and the trim code (3, 5 and 0 at tt, ss and ff) moves the zero by under 0.1 ps. At ff the loop does not
   settle from its start but swings by about 1 ps with a period of about 16 cycles in both runs, whatever
   the start (-0.68 ps in the CI run at 65ce30a, -1.24 ps here), with OUT moving by +-50 ppm. The loop
   bench therefore gives the settling ten cycles of lead-in in place of three, at about 0.37 CPU minutes a
   cycle. Rerun so (build/sim-loop-ss and -ff), the drift reads +0.62 ps at ss and -0.60 ps at ff, with
   static phase errors of 4.80 and 0.39 ps, and the bench takes 17.0 and 19.6 CPU minutes against its
   budget of 20. At ff the swing does not die out over the 31 cycles (-0.10 ps at cycles 15 and 30, -0.70 ps
   at cycle 22), so the ff figure carries it.

A reference-cycle slip escaped the lock detector.
   The logic bench's slip case stops the ring for a reference cycle, because its actions fire at REF edges,
   so DIV comes 3.6 ns late and the running sum should read -4. The loop wins those four FB4 periods back
   within about ten cycles (the model's vctrl jumps from 338 to 609 mV at tt), and the detector read the
   sum only at window ends, every 32 cycles, so it caught the slip only when a window end fell in those
   cycles. The redesigned detector moved the lock time and with it the slip's place in the window, and the
   case failed (logic bench at tt, never lost). Once locked, the detector now holds the sum plus the count so
   far in the window against four FB4 periods a cycle at every REF cycle, and a loss of lock between window
   ends starts a new window. Two Icarus cases stop FB4 for 4 ns and win the periods back at 10% over 36 ns,
   2 and 12 cycles into a window: both missed lost before the change and set it after. The logic bench's
   case now reads lost 25 ns after the slip, and FB4 stopped while locked reads lost after 17 ns (signoff sim
   of the logic bench at tt, 67 cases, no failure).

Lock error of 23 ps after 20 settling cycles.
   From a 100 ps step the error crossed zero after seven cycles and undershot to -23 ps, then recovered at
   about 0.6 ps a cycle. The undershoot is the charge that C1 gathered during the step, which leaves with the
   filter zero (R1 C1 = 108 ns, 27 cycles). With 20 settling cycles the peak of the last 20 was 23.2 ps and
   the mean 19.2 ps (a scratch run of the loop bench at tt, with the earlier 24-fin UP steering pair). The
   bench now waits 40 cycles, and the tt run of ``signoff run`` at commit a8a1462 reads 11.7 ps peak and
   6.7 ps mean.

Static phase error read on the settling tail.
   The first loop's 6.7 ps at tt was mostly the undershoot of its 100 ps step leaving with the filter zero.
   The steady-state rows now come from the loop bench, which starts in lock: held runs with the pump
   disabled are iterated on vctrl until OUT is within 30 ppm of 16 times REF, and the run then starts at the
   model's static phase offset, fails on more than 1 ps of drift over its 20 measured cycles, and fails on a
   held run that drifts by more than 0.05%. The step bench keeps the 100 ps step for the lock rows and the
   comparison with the model.

Held runs could not see the V2I filter's bypass.
   The bypass of the V2I mirror filter opens at pon's rise and moves the ring current by up to 354 ppm,
   decaying over 1.6 us. A held run with pon low never sees it, so the run in lock would start with a step of
   that size. Every transistor run now releases pon at 6.2 ns, the held runs with the pump disabled, and reads
   OUT from the DIV edge near 8.2 ns. Without REF the first DIV edge after pon left DN on, and the disabled
   pump's steering switch still put 0.53 mV on vctrl (127 ppm at OUT), so the held runs run REF too.

Two operating points 700 ppm apart.
   The first final loop run at tt started 7 ps from its aim and drifted 3.5 ps. The held run and the run in
   lock had each solved their own start point, and the two solutions differed by 0.13 mV on the V2I mirror
   gate, within the Newton tolerance. The 100 kHz filter then holds that difference for microseconds, so OUT
   ran 700 ppm faster in lock. The run in lock now takes the last held run's start point, less the pump and
   replica nodes, and lands 0.01 ps from the held run's DIV edge (scratch check at tt, build/loop/verify).

Step limit of the transistor runs.
   At tt, halving the loop bench's step from 2.2 to 1.1 ps moved the static phase error by 0.10 ps and the
   spur by 0.05 dB, under the 0.3 ps and 0.5 dB allowed, so both transistor benches run at 2.2 ps. The step
   bench at 4.4 ps moved the lock error by 0.85 ps against 2.2 ps, so it may not use the coarser step. The
   study is recorded beside the step constants in the bench code.

The loop bench did not show the force buffer's oscillation.
   At ff the phase error swings with a period of about 15 REF cycles, because the force buffer in the bias
   generator oscillates in lock while ``force`` is low and its tone reaches the pump through the generator's
   outputs. The bench printed only the static phase error, the drift and the spur, so neither the swing nor
   its source had a figure. It now prints the peak to peak of the phase error over the 20 measured cycles
   (``phase_pp_ps``). The figure keeps any drift, because a loop that is still settling moves OUT as much as
   one that rings, and the bench still voids a run that drifts by more than 1 ps. The same swing about a
   least-squares line is printed as ``phase_pp_detrended_ps``, which is only a guide, because the loop
   settles on an exponential and not on a line. The run in lock also saves the generator's outputs
   ``vref``, ``iref``, ``iamp`` and ``ioff`` and its shared tail bias ``pb`` by their hierarchical names
   (``v(xdut.vref)``, ``v(xdut.xbias.pb)``), because ``.probe`` does not reach into nested instances. The
   bench prints the peak to peak of each over the measured cycles in microvolts (``vref_pp_uv`` and so on)
   and the largest as ``bias_pp_uv``, whose net the bench log names. A name that ngspice does not know stops
   the run on "no such vector", and a net missing from the table fails the bench. The table written by the
   run in lock grows from 16 to 21 columns. Scratch runs of this branch at commit 80661b8 (loop bench,
   schematic, nominal wires, ten settling cycles) read:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss, 125 C
        - ff, -40 C
      * - ``phase_pp_ps``
        - 0.19
        - 0.62
        - 0.60
      * - ``phase_pp_detrended_ps``
        - 0.12
        - 0.18
        - 0.62
      * - ``drift_ps``
        - -0.19
        - +0.62
        - -0.60
      * - ``vref_pp_uv``
        - 299 000 (4.05 GHz)
        - 1.1
        - 474 000 (5.48 GHz)
      * - ``iref_pp_uv``
        - 1 421
        - 1 133
        - 2 751
      * - ``iamp_pp_uv``
        - 1 376
        - 9.0
        - 3 424
      * - ``ioff_pp_uv``
        - 1 856
        - 0.96
        - 2 638
      * - ``pb_pp_uv``
        - 2 220
        - 0.91
        - 3 365
      * - bench, CPU minutes (run in lock)
        - 22.3 (15.5)
        - 21.2 (14.2)
        - 23.6 (13.5)

   The static phase error, spur and power read as in the CI run at c8f9dbf (3.03, 4.80 and 0.39 ps, -81.3,
   -93.1 and -77.5 dBc, 1.89, 1.44 and 2.61 mW). At ff the swing runs from -0.10 ps at cycle 15 (counted
   from the run's first REF edge) to -0.70 ps at cycle 22, and ``vref`` swings by the same 474 mV in every
   measured cycle. At tt the tone has grown from 47 mV in the first cycle to 299 mV by the measured ones and
   then holds, but it lies far from a REF harmonic, so the phase error moves by under 0.2 ps. With the
   detector and pump wire loads doubled (same commit) ``phase_pp_ps`` reads 0.17 ps at tt and 0.63 ps at ff,
   and the bias figures stay within 4% of those above (``iref`` at tt reads 1 376 uV). The bench took 24.7
   and 27.0 CPU minutes there.

   Two figures will stay above their aims once the buffer is powered down. At ss, where the buffer is quiet,
   ``iref`` carries a 1.13 mV pulse that peaks 196 ps after each REF edge and repeats within 1 uV from cycle
   to cycle, so it is the pump's own kick on its reference line and not a tone. ``bias_pp_uv`` at ss
   therefore reads over a millivolt whatever the buffer does, and a 20 uV aim on ``iref`` needs either that
   line decoupled from the pump or the part that repeats every REF cycle left out of the figure. Also at ss,
   the phase error is still settling from the model's offset. Fitted over cycles 5 to 29, it moves as
   -4.50 ps - 2.09 ps exp(-n/9.2), so the measured cycles after ten settling ones hold 0.62 ps of drift, and
   ``phase_pp_ps`` cannot reach 0.2 ps at ss with these. 20 settling cycles leave about 0.21 ps of
   drift and 27 leave 0.1 ps, at 0.47 CPU minutes a cycle at ss (4.7 and 8.0 CPU minutes more a run).

REF's edge was fixed at 20 ps.
   At slow REF edges the detector clocks on REF's falling edge as well (Integration), and the loop bench could
   not show what that does to the loop. The held runs and the run in lock now take REF's edge (0 to 100%) from
   ``PUDIX_REF_EDGE`` in seconds, and keep 20 ps when it is unset. A value that is not a positive number fails
   the bench, and so does an edge beyond a quarter of the REF period. The phase error is read where REF's pin
   crosses VDD/2, half an edge after the source starts its ramp, so every run starts the ramp half an edge
   ahead of the crossing that it aims at. With 200 ps edges at ss the first cycle read -6.21 ps against the
   model's -6.04 ps, as the 20 ps run did (-6.16 ps), so the start still holds. The loop then left lock at
   once. ``vctrl`` ran from 0.359 V to 0.60 V within 18 ns, DIV gained about 270 ps a cycle on REF, and the
   bench stopped on its drift check (3470 ps) after printing its figures. Its static phase error (254 ps) and
   spur (-40.9 dBc) belong to a loop out of lock and mean nothing (scratch run of this branch at 80661b8, ss,
   nominal wires, 19.4 CPU minutes). No number of settling cycles helps there, because the loop never settles.

The locked run was still settling at ss after the squaring stages.
   With the squaring stages, the DIV buffer and the force buffer powered down (loop bench at commit
   17bc4c1, nominal wires, schematic, ten settling cycles), the tone is gone: ``phase_pp_ps`` reads 0.05
   ps at tt and 0.14 ps at ff (0.19 and 0.60 ps before), and the phase error no longer beats at ff. At ss it
   reads 0.59 ps, and all of it is the settling from the model's offset. The model puts the loop at -2.23
   ps and the loop settles near -0.2 ps, so the gap between them grew from 1.5 to 2.0 ps, while at tt and
   ff it is 0.21 and 0.23 ps. The per-cycle errors at ss run -3.20 ps in the first cycle, -0.74 ps after ten
   and -0.14 ps from the 23rd to the 25th, and then drift slowly by about 0.01 ps a cycle with the filter's
   zero. The run therefore settles for 20 cycles before the measured ones, which by the same errors leaves about 0.1 to 0.15 ps over the
   measured cycles at every corner and costs about 4 to 5.7 CPU minutes more a run. That estimate comes
   from the ten-cycle runs, and the CI run of the change gives the measured figures. Bringing the model's
   offset within 0.5 ps of the loop's at ss, which would save those cycles, was not tried again here.

   The CI run at commit a5f770f gives ``phase_pp_ps`` of 0.08, 0.15 and 0.15 ps at tt, ss and ff with
   nominal wires and 0.11 and 0.15 ps at tt and ss with doubled wires, as estimated. At ff with doubled wires
   it reads 0.67 ps: the first cycle's error is -1.21 ps where the model puts the loop at +0.21 ps, and the
   loop rings from there to +0.51 ps at cycle 16 and through zero to -0.23 ps at cycle 39, a loop settling
   with about 0.13 ps left about a fitted line, not a tone. The run in lock takes 20.7 to 22.4 CPU minutes
   and the bench 29 to 33, on a host that the two variants and other simulations shared.

The run in lock started 1.0 to 1.4 ps from the model's offset, and up to 30 ppm off in frequency.
   The first cycle's error read -1.19, -0.97 and -1.32 ps from the aim at tt, ss and ff in the ten-cycle
   runs above. REF's pin crosses VDD/2 later than half an edge after its source starts to ramp, because the
   200 ohm source drives the squaring stage's 84 gate fins: the held runs read that lag as 1.14, 0.96 and
   1.40 ps at tt, ss and ff, the same to 0.001 ps at every edge and in the run in lock, which accounts for
   the whole start error. Each held run now measures the lag of its own REF crossings, and the next run
   places REF's ramp that much earlier. A lag that moves by more than 0.1 ps from edge to edge, or a
   crossing more than a quarter period from its aim, fails the bench. The last held run also leaves up to
   30 ppm of frequency error (16 ppm at ff with doubled wires, 13.5 ppm at ss), which the run in lock turns
   into a phase ramp of up to 0.12 ps a cycle, and the loop swings by a few tenths of a picosecond while it
   takes it up. The run in lock now starts from one more correction of vctrl and vc1 past the last held
   run (25 to 45 uV, by the secant of the last two held runs), keeps that run's start point otherwise, and
   scales its DIV edges by the frequency ratio (0.13 ps at 8.2 ns for 16 ppm). Both changes reach the step
   bench too, whose first error now reads 99.99 ps for its 100 ps step at ff (98.5 ps in the CI run at
   a5f770f).

   The attempts at the 0.2 ps aim for ``phase_pp_ps`` read (loop bench, schematic, 20 measured cycles):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - ss, nominal wires
        - ff, doubled wires
        - Run
      * - ten, then twenty settling cycles from the model's offset
        - 0.59 ps (ten), 0.15 ps (twenty)
        - 0.67 ps (twenty)
        - scratch run at 17bc4c1, CI run at a5f770f
      * - REF placed by the measured pin lag
        - 0.134 ps
        - 0.445 ps
        - scratch runs at 929ea88
      * - and the last held run's frequency error taken out
        - 0.062 ps
        - 0.184 ps
        - scratch runs at 539a9b5
      * - and the DIV edges scaled by the correction
        -
        - 0.178 ps
        - scratch run at 9fa5d77

   What is left is the gap between the model's offset and the loop's own, which no start can remove: at ss
   the model puts the loop at -2.23 ps and the run settles near -0.50 ps, and at ff with doubled wires the
   model gives +0.21 ps and the run passes -0.29 ps at its 40th cycle, still moving by 0.005 ps a cycle with
   the filter's zero. With the start mended, the error falls at ss from -2.31 ps in the first cycle to
   -0.50 ps by the 25th and then moves by under 0.07 ps over the measured cycles, and its detrended swing
   stays at 0.03 to 0.05 ps at both points, so no tone remains. With the DIV edges scaled the first error
   at ff with doubled wires reads +0.15 ps against the model's +0.21 ps. The run in lock took 18.3 CPU
   minutes at ss and 20.5 at ff, and the held runs 2.4 and 4.2.

   The CI run at 156d932, with these starts and the pump's reference-line bypass, gives ``phase_pp_ps`` of
   0.046, 0.064 and 0.111 ps at tt, ss and ff with nominal wires and 0.059, 0.057 and 0.185 ps with doubled
   wires, each first error within 0.07 ps of the model's offset, and ``iref_pp_uv`` of 3.1 to 10.7 uV.

Controller
----------

Lock lost by a loop in lock.
   In a model cold start at ss, 262.5 MHz, lock was asserted with the running sum at -1. The settled phase
   then crept by 0.7 ps, an FB4 edge that sat on the window-closing REF edge moved across it, that window read
   127, the sum reached -2 and ``lost`` was set, so auto-recover calibrated a healthy loop. A locked loop puts
   FB4 edges on REF edges, so a sum of +-1 at lock left no room for the one-count ambiguity. The sum now
   starts again from zero when lock is asserted (the model bench at ss, run after the change, locks at all
   three references).

Early register writes dropped.
   A write in the first two REF cycles after reset completed on the bus but was lost, because the register
   block was still in its synchronised reset. The block now answers with wait states (pready low) until that
   reset ends.

A manual band write while locked kept lock asserted.
   In manual mode BAND and TRIM reach the outputs on the next REF edge, in LOCKED as well. A loop locked on
   band 6 at tt, 262.5 MHz and moved to band 7 pulls in over about 0.37 us, with vctrl going from 0.338 to
   0.399 V and DIV straying up to 511 ps from REF. That is under the two FB4 periods (952 ps each) that the
   detector takes for a loss, so ``lost`` was never set and ``lock`` stayed high through the pull-in (a
   scratch run of the logic bench case with the fix below taken out). A change of the driven band or trim
   while the loop is closed now sends the sequencer back to RELEASE, as after a calibration. The filter is
   forced for the settling wait, the lock detector starts from zero, and ``lock`` falls two REF edges after
   the write, without ``lost``. A write of the value already held changes no output and keeps lock. In the
   logic bench case (``signoff sim`` at tt, 71 cases, no failure) lock falls 5.7 ns after the band write ends
   and returns 0.52 us after it.

The controller fault read no value once the manual-write case was added.
   In the CI run at commit c8f9dbf the planted controller fault (the sum kept its value before lock) was not
   caught: lock never came, so the case that writes BAND while locked made none of its writes, its check
   raised on the missing transfers, and the logic bench stopped without a figure, which the faults check
   does not count as a miss. The check now records a failed expectation when the writes were not made.
   With the fault patched in a copy the logic bench reads 63 failures in 71 cases, and without it none
   (signoff sim of the logic bench at tt, folders build/logic-fault and build/logic-ok).

The cold start left 36 ns of the 3 us row.
   In the CI run at 0cbcaf3 the model with the RTL locked at ff, 250 MHz in 2.964 us in both variants. The
   fixed part of a cold start was about 677 REF cycles, 2.71 us at 250 MHz, and there the pull-in moved the
   running sum out of -1 to 1 in two windows, each of which cost 32 cycles. Lock can only be declared at a
   window's end, so one more window would have broken the row. The bias wait cannot give the time back
   without a faster bypass. With 64 cycles instead of 88 the start-up bench's window error reached 4432 ppm
   at ss, 125 C and 3149 ppm at ss, -40 C, against the 1000 ppm that the band search allows (scratch runs of
   commit 0cbcaf3 with the wait edited, schematic), because the diode needs about 300 ns there to bring
   Cflt within 0.1%. A 64-cycle gain count would halve the trim's resolution.

   Lock is now asserted after three windows within -1 to 1 instead of four. Before lock the sum and the tally
   still start again whenever the sum leaves -1 to 1, so a pull-in cannot be taken for lock, and the frequency
   is held within one FB4 period in 384 (0.26%) instead of 512. That takes 32 cycles, 128 ns at 250 MHz, out of
   every cold start and out of every relock after a retune (421 ns after a band write with REF at 250 MHz in
   the RTL test of manual writes). In ``make reference-sweep`` at commit 25778cc (model with the RTL on the
   block figures of the mended decks, 1 MHz steps from 250 to 275 MHz) the slowest cold start takes 2.708,
   2.766 and 2.697 us at tt, ss and ff with nominal wires and 2.708, 2.762 and 2.697 us with doubled wires, so
   at least 234 ns of the row are left. At ss the slowest point is at 271 MHz and is set by the phase error's
   settling within 20 ps, not by the tally. The ff point at 250 MHz, which had set the old figure, now locks in
   2.580 us, because on the new block figures its pull-in no longer restarts the tally. The logic bench (71
   cases, no failure, signoff sim at tt of the same tree) passes its cold starts over eight DIV phases, its
   false-lock checks and its one-cycle slip case.

The cold start on transistors agrees with the model's.
   The whole IP ran once at tt from power-up, with the controller's own RTL in ngspice's ``d_cosim`` under
   Icarus and REF at 262.5 MHz (``make cold-start``: a scratch run of the working tree at 4001875, whose
   files are those of commit 8b41c71 but for the record's header below, schematic). The supply ramps from
   zero over 10 ns, ``rst_n`` rises 44.4 ns in, the controller counts FB4 through input bridges of 20 ps,
   and each output reaches its pin through the routed controller's BUFx2 and 17.3 fF of route. The run
   stopped 2.827 us after the release, once 20 cycles after lock held within 20 ps and 1 ps of drift, and
   took 177.5 CPU minutes on one core for 1,314,839 time points at 2.2 ps, 3.7 CPU seconds a simulated
   nanosecond against the loop bench's 3.4 (it ran beside two CI runs for about 100 of its 178 minutes,
   with those niced).

   It chose band 6 and trim 3, as the model's cold start with the RTL at the same corner and reference did
   on the committed block figures at tt. Lock was asserted 2.580 us after the release against the model's
   2.579 us, and the phase error was within 20 ps from 2.467 us against 2.440 us, so the lock time is the
   same to 0.04%. Each of the six count windows read within one count of the model's count for the same
   band and force level, from -0.48% (band 4) to +0.35% (band 8), so the ring's bands and gain under the
   force buffer are those of the ring bench's table. Over the last 20 cycles the phase error averaged
   -0.11 ps and moved by 0.17 ps, with vctrl at 0.3258 V. The loop bench's run in lock at the same
   reference reads -0.40 ps, 0.57 ps of drift and 0.3261 V. The V2I's filtered mirror gate sits 10.8 uV
   lower in the cold start than in the loop bench, because 2.2 us after ``pon`` rose it is still on the
   filter's tail, while the loop bench solves it with ``pon`` high. At the 1850 ppm for 220 uV of the
   Oscillator notes that is about 90 ppm at OUT, and vctrl takes it up: 0.29 mV on the ring table's 1.85 GHz/V is about
   130 ppm. The 0.3 ps of offset is within the loop bench's own drift.

   When ``force`` fell, ``iref`` moved by -2.3 mV and ``ioff`` by -4.5 mV 1.9 ns later, and both were back
   within 0.01 mV 200 ns later. vctrl fell by up to 265 mV 11.5 ns after the release, and vc1 moved by 60 mV
   at most. That is the pull-in, not a kick of the switch: over the first five closed cycles the phase error
   grew from +0.42 to +1.79 ns, then DIV slipped one REF period, and the model's cold start slips in the
   same place (the plot). At the pins the 10 to 90% edges after the release read 105 ps
   (b3 falling), 115 ps (``pon`` rising) and 74 ps (``force`` falling), between the flow's fast and slow
   figures for the same buffers (102 to 239, 87 to 202 and 74 to 171 ps). The tables and the plot are in
   the datasheet's power-up section.

The bandwidth after trim spanned 7.77 to 11.97 MHz, and ff sat on trim code 0.
   Over the 1 MHz reference sweep (``make reference-sweep`` at 30b679e, model with the RTL on the schematic
   block figures) the bandwidth after trim read 9.69 to 10.98 MHz at tt (code 3), 7.77 to 11.97 MHz at ss
   (codes 5 and 6) and 8.76 to 11.30 MHz at ff (codes 0 and 1), against 8 to 12 MHz with no corner on an end
   code. The count difference D between vlo and vhi is the secant gain across the force span, while the loop
   follows the ring's gain where it locks. In band 1 at ss code 5 gives 7.84 MHz at 263 MHz, where the loop
   locks at 0.245 V, and 9.76 MHz at 271 MHz, at 0.355 V, with D near 46 and 45 counts. The pump's code steps
   are also not 1.21 but follow its fins (11, 13, 16, 19, 23, 29, 35 and 42), from 1.18 to 1.26.

   The two counts already tell where the lock voltage sits between vlo and vhi, so the trim table now takes
   D' = D + alpha * (T - (c_lo + c_hi) / 2) as the gain at the lock voltage, with T the window's target (512
   counts at 128 cycles) and alpha = 6/16, and its code limits sit at the midpoints of the fin counts. The
   sequence and its windows are those of before. alpha and TRIM_TARGET were fitted together on the model over
   the sweep at the three corners, from the bandwidth of every code at every point (scratch runs of the model
   at each code, checked against the cold starts' codes in Icarus). alpha = 6/16 with TRIM_TARGET = 130 keeps
   every corner off codes 0 and 7 with the most room to 8 to 12 MHz. With the block figures measured again at
   commit c4027df (``signoff sim`` of the model bench at tt, ss and ff, 15.3 CPU minutes) the reference sweep
   reads:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bandwidth (MHz)
        - Codes
        - Least phase margin (deg)
        - Slowest lock (us)
      * - tt
        - 9.69 to 10.98
        - 3
        - 68.8
        - 2.708
      * - ss
        - 8.98 to 11.80
        - 5, 6
        - 67.1
        - 2.766
      * - ff
        - 10.22 to 11.30
        - 1
        - 66.6
        - 2.697

   The slowest lock at each corner is that of before, so 234 ns of the 3 us row are still left at ss. With the
   vhi count forced one count high and one low (``make count-sweep`` on the same block figures) ss
   reads 8.92 to 11.46 and 8.98 to 11.80 MHz, and tt and ff keep their codes, so every forced point stays
   within 8 to 12 MHz.

   The least room, 1.7%, is at ss, 270 MHz. That point locks in band 1 near the middle of the force span, where
   alpha does nothing, and its counts give D = 44 (45.3 on the ring table), just below the limit of 44.69 at
   which code 5 (9.63 MHz) turns to code 6 (11.80 MHz). A lower TRIM_TARGET moves it to code 5, but ff's
   highest D', 116.5 at 260 MHz and also near the middle of the span, comes within a count of code 0 (its
   limit is 119.17 at 130). By the fins the limits into codes 1 and 6 lie 64/24 = 2.67 apart, and the two
   points are 2.65 apart. The settings that were tried and not taken:

   * alpha = 5/16, TRIM_TARGET = 129, which the fit on the ring table's fractional counts had chosen: ss read
     8.92 to 11.80 MHz on the sweep (scratch, working tree at 444160e with the table), because the integer
     counts put 258, 268 and 270 MHz on code 6 where the fit had code 5. With the count one high ss fell to
     8.10 MHz (the cold starts' codes in Icarus, scratch).
   * alpha = 6/16 with TRIM_TARGET = 128: 9.69 to 10.98, 8.92 to 11.46 and 10.22 to 11.30 MHz, 4.5% of room,
     but only because ss at 270 MHz reads D' = 44.00, exactly on its limit. The count one low puts it back
     on code 6 at 11.80 MHz, the count one high puts ff at 273 MHz on code 0, and 127 puts ff at 258 and
     273 MHz on code 0 without a forced count (the cold starts' codes in Icarus, scratch).
   * alpha = 0 (the secant alone) with the fin limits: on the fractional counts TRIM_TARGET from 137 to 142
     keeps 8 to 12 MHz with 0.2% of room, with all of ss on code 6 at 9.50 to 11.97 MHz (the highest at
     272 MHz), and every lower target leaves ss at 254 MHz on code 5 at 7.77 MHz.
   * Settings that leave ff on code 0, for up to 4.7% of room: alpha = 12/16 with TRIM_TARGET = 120 gives 8.38
     to 10.77 MHz at tt (codes 2 and 3), 8.92 to 10.66 MHz at ss and 9.11 to 10.60 MHz at ff (codes 0 and 1),
     alpha = 10/16 with 122 gives 8.38 to 10.98, 8.92 to 10.66 and 9.11 to 11.07 MHz, and alpha = 8/16 with
     124 gives 8.61 to 10.98, 8.92 to 10.66 and 9.11 to 11.30 MHz (the cold starts' codes in Icarus on the
     sweep's block figures, scratch).

   More room with every corner off the end codes needs a pump whose range starts about half a code lower, so
   that ff's best code (0.1 to 0.7 on the model) moves off the bottom, or a finer trim.

   The logic bench passes its 83 cases with the new table (``signoff sim`` at tt of commit f7a552c). The
   routed controller grows from 2975 cells and 340.8 µm² to 3583 cells and 409.7 µm², and its least setup
   slack at the slow corner moves from 38.1 to 35.7 ps, with 21.5 ps of hold slack at the fast corner (flow
   bench at commit c4027df, 14.5 CPU minutes).

Controller flow
---------------

The controller is placed and routed by the kit's stock OpenROAD flow with the files in ``flow/``. Synthesis
maps to the slow library, and repair sees the slow and the fast library together. Once the clock tree is
built the constraints are read again, so that every port budget counts from the mean clock arrival at the
registers, and setup and hold are repaired with 20 ps of margin. The flow bench then times the routed layout
in OpenSTA with one library loaded in each session, the flow's extracted parasitics and a 5% derate (0.95
early, 1.05 late) on cells and nets. The same derate is in the SDC, so the flow repairs against it.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay, max
     - Reason
   * - ref_clk
     - ref, 3636 ps
     -
     - the highest reference frequency, 275 MHz
   * - fb4
     - fb4, 500 ps
     -
     - calibration can drive the ring far above its lock frequency
   * - psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr
     - ref
     - 1454 ps
     - the APB master sits on the same REF tree, so each side gets 40% of the period
   * - band, trim, cp_en, force_en, vsel, pon, irq
     - ref
     - 1818 ps
     - static levels to the analog blocks and the SoC, with half a REF period for the wire
   * - lock
     - fb4
     - 250 ps
     - launched by an FB4 flop and synchronised by its receiver

REF and FB4 are asynchronous, but the SDC declares neither clock groups nor false paths between them,
because OpenSTA gives both precedence over set_max_delay and the crossings would lose their bounds. Every
crossing instead has a 500 ps set_max_delay with -ignore_clock_latency and no hold check. For the Gray count
the bound is what makes the sample right: the REF side reads a value within one count of the truth only if
every bit arrives within one FB4 period of the others. It is set on the D pins of the first synchroniser
stage, because synthesis merges the top Gray bit with the top counter bit. The REF/2 toggle, its echo, the
stall flag, the lock_ref clear of the FB4 lock flops and rst_n (which reaches only the reset synchronisers)
need only a prompt arrival and take the same bound.

The kit's slow Liberty is characterised at 0.63 V and 100 C, not at the IP's slow corner of 0.665 V and
125 C, and its fast Liberty at 0.77 V and 0 C rather than 0.735 V and -40 C. No library at the IP's own
corners was made. The lower voltage makes the slow figures pessimistic, while the effect of the 25 C
difference was not measured.

The FB4 counter missed 2 GHz with the kit's half-adder map.
   Synthesis built the counter's increment as a ripple of eleven half-adder cells, which missed the FB4
   period by 174 ps at the slow corner after the clock tree, beyond what repair recovers. The adders are now
   left to ABC (``ADDER_MAP_FILE`` empty), which misses by 36 ps before placement, and the flow repairs that.
   No RTL was changed. Both figures come from scratch flow runs made while designing (signoff sim of the
   flow bench and its synthesis alone), not from a sign-off run.

The flow stopped at its floorplan under make test.
   Run by hand, the flow bench passed, but under ``make test`` the flow's own make inherited the parent's
   MAKEFLAGS (two jobs and output sync) and MAKELEVEL, ran its steps out of order and stopped at once with
   no rule for ``2_1_floorplan.sdc``. The flow rows then had no figure in either variant, and the flow fault
   could catch nothing (``.ci/run`` at commit c00b1d7). The bench now starts the flow's make without the
   parent make's variables, and a test checks that they are dropped.

The flow bench takes more than its budget.
   Detailed routing of the roughly 3,000 cells needs four passes to reach no violation (615, 63, 10, 0).
   The whole bench took 26 CPU minutes in each release run at commit 194dcd2, on a loaded host, and 12.6
   to 15.5 in the CI runs at commits 6b55e5c and e33c42b, against the plan's 10. Two lighter placements
   saved too little to be taken (CI cost, below).

The flow bench failed on the power table's print rounding.
   In a CI run at fdb0a40, with the lock tally at three windows, the routed controller's power table read
   3.76e-04, 3.31e-04 and 2.70e-07 W of internal, switching and leakage power and a total of 7.08e-04 W.
   The parts sum to 7.073e-04 W, 0.10% below the total, and the bench required 0.1%, so it stopped without a
   figure in both variants, and the flow fault of the doubled run counted as not caught. OpenSTA prints each
   figure to three digits, so the four may disagree by the sum of their half units in the last digit, about
   0.2% here. The check now takes that sum as its bound, read from the printed digits, and still refuses a
   total that differs from its parts by more (tests with a total at twice and half its parts). Timing and
   routing were clean in that run (setup and hold slack 0.029 and 0.048 ns slow, 0.181 and 0.021 ns fast, no
   routing violation).

The analog controls were timed at a fraction of their load.
   The SDC set 4 fF on every output, and the datasheet's pin table still gave the band switches and pon's
   devices from before the ring and its feed were tripled: 2, 4, 8 and 16 fins a band switch where the
   netlists hold 6, 12, 24 and 48, and 112 fins on pon where it reaches 168. b3 alone reaches 288 fins across
   the ring's six nodes. The pin table is now generated from the netlists (``make pin-table``), and the SDC
   reads each analog output's load from it: the gate fins at the kit's gate capacitance per fin, plus 100 µm
   of route at the kit flow's 0.173 fF/µm. The gate capacitance comes from one charge deck on the BSIM-CMG
   cards at tt (``make gate-capacitance``), and is 42 to 52 aF a fin at 20 nm. The loads run from 17.5 fF on
   vsel to 25.9 fF on pon and 30.6 fF on b3, where the route is 17.3 fF of each. The bus outputs, lock and
   irq keep 4 fF.

   At these loads the flow's repair found nothing to mend. Every analog output already leaves through the
   BUFx2 output buffer that the flow places on each port, which drives b3 with a 238.5 ps edge at the slow
   Liberty against its 320 ps limit, and pon with 201.6 ps. The flow bench now counts the maximum-slew and
   maximum-capacitance violations at both libraries, 0 of each, and lists every analog output's driver.
   The other figures barely moved:

   .. list-table::
      :header-rows: 1

      * - Figure
        - 4 fF on every output
        - Loads of the pin table
      * - Route violations
        - 0
        - 0
      * - Derate
        - 5%
        - 5%
      * - Setup slack, slow / fast
        - 29.1 / 181.0 ps
        - 38.1 / 178.1 ps
      * - Hold slack, slow / fast
        - 47.5 / 20.6 ps
        - 44.7 / 20.5 ps
      * - Slew and capacitance violations, slow / fast
        - not counted
        - 0 / 0
      * - b3 and pon edge, slow / fast
        - not timed at their load
        - 238.5 / 102.0 ps and 201.6 / 86.7 ps
      * - Cells, area, power
        - 2975, 340.5 µm², 708 µW
        - 2975, 340.8 µm², 717 µW
      * - CPU
        - 11.8 minutes
        - 12.6 and 11.2 minutes

   Both columns are scratch runs of the flow bench on the working tree at commit 6895ecf, before and after
   the change, on a host loaded by another run. The run after the change was repeated and gave the same
   figures and drivers, so the difference in CPU is the host's load. The layout made at 4 fF also shows no
   slew or capacitance violation when it is timed at the new loads. The flow fault still applies to the
   changed SDC and is still caught, with a setup slack of -150 ps at the slow corner in a scratch run of a
   patched copy.

The controller's power was OpenSTA's vectorless estimate.
   The flow bench took the controller's power from ``report_power`` with FB4 declared at its lock
   frequency and every other net at OpenSTA's default activity, 717 µW at tt (scratch run of the flow bench
   at commit 444160e, ``build/flow-before``). That default toggles each input at a tenth of the fastest
   clock, 110 million transitions a second, and carries it through the logic, so the combinational cells
   took 512 µW of it, while in lock the REF-domain logic barely moves and the FB4 counter counts every
   cycle.

   The bench now runs the routed netlist (``6_final.v``) in Icarus with the kit's RVT cell models and the
   delays that OpenSTA writes as SDF at the typical library, and OpenSTA reads the dump of that run before
   a second ``report_power``. The testbench (``flow/power_tb.v``) clocks REF at 275 MHz, holds the APB
   idle and releases reset after eight cycles. A ring stand-in gives FB4 a frequency that falls by 5% a
   band code and moves by 8% at the low and high level selects, so the calibration passes, and once the
   loop is closed FB4 runs at exactly four times REF, its edges a sixteenth of a REF period after REF's.
   The controller locks 678 REF cycles after the reset release at band 7 and trim 2 (trim 3 once the trim
   table took the gain at the predicted lock voltage, see the Controller note on the trim), and the dump covers
   1024 REF cycles from 64 cycles after lock, one wrap of the 12-bit FB4 counter. In lock the stand-in
   plays no part beyond the band and trim it led to, which are static there. The figures are at the
   highest reference, so a 250 MHz reference gives less.

   .. list-table::
      :header-rows: 1

      * - Group
        - Vectorless
        - Dump, cells without delay
        - Dump, SDF delays
      * - Sequential
        - 112 µW
        - 139 µW
        - 139 µW
      * - Combinational
        - 512 µW
        - 42.8 µW
        - 99.7 µW
      * - Clock
        - 93.5 µW
        - 93.5 µW
        - 93.5 µW
      * - Total
        - 717 µW
        - 275 µW
        - 333 µW

   The last column is the bench's ``ctrl_power_uw`` (scratch run of the flow bench at commit 71f8f10,
   ``build/flow-after``), and the vectorless figure stays beside it as ``ctrl_power_vectorless_uw``. The
   middle column is a scratch run on the layout of ``build/flow-before`` (``build/try1``) with the kit's
   cells at zero delay and 10 ps on each flop output. The delays more than double the combinational power,
   because the glitches of unequal paths are then in the dump. The sequential power rises over the
   vectorless figure, because the FB4 counter, its Gray copy and the REF watchdog toggle far more often
   than the default gives them. Scratch runs on the layout of ``build/flow-after`` gave the same 333 µW
   with a dump of 256 cycles (``build/try5/d256``), and 334 µW with STATUS read every eight REF cycles,
   as the logic bench's bus master does (``build/try5/poll``).

   The dump annotates 2703 of the 2726 signal nets (99.16%, the bench's ``ctrl_power_dumped_nets_pct``).
   The other 23 are the clock tree (21 buffered clock nets and the two clock ports), where OpenSTA always
   takes the activity of the declared clocks, so the Clock group is the same in every column. Both clocks
   are declared at the run's own periods, and the bench fails on OpenSTA's warning (STA-1452) that a
   clock's period in the dump differs. VDD and VSS have no pins and are not counted. The bench also fails
   when the run does not lock, when the dump is missing or empty, when its time stamps do not match the
   run's window in lock, and when any other net has no activity from the dump, which is what a dump of
   another netlist or under another scope gives.

   Icarus needed four changes to run the kit's models with the SDF delays. It rejects ``ifnone`` on an
   edge-sensitive path, so in the run's copies of the models those paths become plain paths from the same
   pin. It reads the dots of an escaped instance name in an SDF file as hierarchy, so the 477 escaped
   instances are renamed in the simulated netlist and in the SDF, and their scopes get their names back in
   the dump before OpenSTA reads it. It takes no ``COND``, so each port pair keeps the largest of its
   conditional delays. With the cells in ns, the SDF's figures in ps acted as ns (the outputs took 200 ns
   to leave X after the reset), so the copies are set to ps. The timing checks of the models are not run.

   The gate-level run took 0.31 CPU minutes and the two power sessions 0.17, against 0.11 for the single
   session before, so the bench grew by 0.37 CPU minutes. The whole bench took 11.0 CPU minutes before the
   change and 15.0 after, but the flow's own steps went from 10.0 to 13.5 CPU minutes on the same input,
   with the host at a load of 8, so the rest of the difference is the host. The flow fault is still
   caught, with a setup slack of -150 ps at the slow corner in a scratch run of a patched copy
   (``build/flow-fault``), whose layout locks in the same cycles and gives 337 µW.

Model
-----

Reduced ring table at ss.
   The block bench measures every band at both ends of the control range and takes the curve's shape from
   band 0 at nine levels. At tt it matches a full sixteen-by-nine table within 0.19% (0.27% with its shorter
   windows). With the V2I filter and the new ring reference, the bands' shapes at ss part from band 0's by up
   to 0.36% (0.58% with the short windows), against the 0.3% aim. The test stays in as a listed miss. The
   transistor benches correct the lock voltage by their own held runs, so the miss moves only the model's
   lock voltage.

The oscillator gain at the ff lock voltage read 8.7% high.
   At ff the controller locks band 15 at trim 0 (250 MHz). The model's PCHIP curve through the block table
   gave 2.78 GHz/V at its lock voltage, while the step run fitted 2.55 GHz/V over its DIV periods. A ring
   run of band 15 alone at nine control voltages 10 mV apart (1.5 ns to settle, 2 ns windows) gives
   2.56 GHz/V where the band runs at 4 GHz (0.321 V), so the closed loop sees the static gain and the table
   was wrong. The shape taken from band 0 was not the cause either, because a full sixteen-by-nine table at
   ff, reduced to band 0's shape in the same way, gives 2.57 GHz/V.

   Every band of the block table read 0.25 to 0.34% low at 0.313 V, the level where the V2I's NMOS half
   starts to conduct. The step onto that level leaves about 40% of its frequency step to a tail of about
   0.5 ns, because the half's mirror diode starts from almost no current, and the shape band was read
   0.7 ns after each step. Band 0 read 0.26% low there (0.21% at tt at 0.30 V and 0.08% at ss), and every
   band took the error from its shape. The shape band now waits 2 ns after each vctrl step. The table below
   gives the lock voltage and the gain at 250 MHz against the band's own ring run.

   ======  ====  ========================  ========================  ========================
   Corner  Band  Ring run                  Block table, 0.7 ns       Block table, 2 ns
   ======  ====  ========================  ========================  ========================
   tt      8     0.3688 V, 1.871 GHz/V     0.3678 V, 1.851 (-1.1%)   0.3684 V, 1.867 (-0.2%)
   ss      3     0.3570 V, 1.197 GHz/V     0.3559 V, 1.203 (+0.6%)   0.3558 V, 1.182 (-1.2%)
   ff      15    0.3211 V, 2.559 GHz/V     0.3250 V, 2.782 (+8.7%)   0.3207 V, 2.578 (+0.8%)
   ======  ====  ========================  ========================  ========================

   The error was largest where a lock voltage falls between the low level and the next. At tt and
   262.5 MHz the controller locks band 6 near 0.339 V, and the old table gave 2.12 GHz/V against
   1.879 GHz/V from the band's ring run (+13.1%). The new table gives 1.862 GHz/V (-0.9%).

   Near the lock voltage the block table and the ring runs now agree within 0.035% at every corner.
   Against the full table at ff, read again with the mended full-table bench (next note), the block table's
   largest error fell from 0.32% to 0.07%, and the full table gives band 15 2.57 GHz/V at 0.3212 V.

   The block bench's ring run grew from 20,213 to 22,813 time points at ff (13%). Run side by side at ff,
   the whole bench took 2.44 and 2.95 CPU minutes and its ring run 1.71 and 2.09, but the unchanged pump and
   charge runs also differed by 18 to 21% on the shared host, so the time points are the steadier figure.
   The model, loop and step benches each pay it once.

   The model bench at ff moved as follows (model). The codes, the lock times and the static phase offsets
   did not change, and the settled times moved by at most 4 ns. Bands 14 and 12 lock near 0.37 V, where
   the slope had also taken the low point at 0.313 V. The jitter estimate at 250 MHz rose from 3.09 to
   3.27 ps with the lower bandwidth.

   =========  ====  ====  ================  ================  ==================
   REF (MHz)  Band  Trim  Lock voltage (V)  Bandwidth (MHz)   Phase margin (deg)
   =========  ====  ====  ================  ================  ==================
   250        15    0     0.3250 to 0.3207  9.620 to 8.964    66.07 to 65.50
   262.5      14    1     0.3649 to 0.3647  11.697 to 11.050  67.20 to 67.00
   275        12    1     0.3703 to 0.3702  11.884 to 11.464  67.42 to 67.28
   =========  ====  ====  ================  ================  ==================

   At tt and ss the model bench's bandwidths moved by up to 13% at the references whose lock voltage lies
   near the low level. The codes and the lock times did not change, the phase margins moved by at most
   0.6 degrees, and the jitter estimates stayed within 0.01 ps (2.49 ps at both corners).

   ======  =========  =====  ================  ==================
   Corner  REF (MHz)  Band   Lock voltage (V)  Bandwidth (MHz)
   ======  =========  =====  ================  ==================
   tt      250        8      0.3678 to 0.3684  10.270 to 10.369
   tt      262.5      6      0.3393 to 0.3385  11.895 to 10.317
   tt      275        5      0.3715 to 0.3722  11.165 to 11.347
   ss      250        3      0.3559 to 0.3558  9.509 to 9.328
   ss      262.5      1      0.2704 to 0.2675  8.496 to 8.477
   ss      275        0      0.3053 to 0.3033  10.159 to 9.602
   ======  =========  =====  ================  ==================

   Runs (schematic unless named): ``signoff sim ... blocks`` in ``build/model-blocks-ff-before`` and
   ``build/model-blocks-{tt,ss,ff}``, with the recorded case files (``build/cases-{tt,ss}``, the same
   netlists) for tt and ss before, the side-by-side pair ``build/model-blocks-ff-pair-before`` and
   ``build/model-blocks-ff-pair``, the model bench in ``build/model-model-{tt,ss,ff}-before`` and
   ``build/model-model-{tt,ss,ff}`` (model), the ring runs in ``build/study/local-{tt,ss,ff}-*``, the
   settling runs in ``build/study/step-{tt,ss,ff}-b0``, and the full tables in ``build/model-rt-ff``,
   ``build/model-rt-ff-fixed`` and ``build/model-rt-ss-fixed``. The runs named before ran from a checkout
   at commit 7e33dba.

The full ring table read its first segments low and its odd bands high.
   The full-table bench read each run's first segment 0.8 ns after the operating point, which left band 0
   and band 8 at vlo 0.13 to 0.58% low against the block table. It also ran the odd bands down through the
   levels, and the steps onto the lower levels, where the NMOS half turns off, read 0.05 to 0.09% high at
   ff. Every band now runs up through the levels, and its first segment gets 4 ns after the operating
   point or the step down from vhi (about 0.015% left at ff, band 0, ``build/study/down-ff-b0``). The
   bench also averages the four edge series, as the block bench does. Band 0's shape now reproduces the
   mended full table within 0.03% at ss (``build/model-rt-ss-fixed``) and within 0.07% at ff, so the
   0.36% miss at ss in the note above came from the full table's own points. The test of the reduced
   table still reads the full tables of the earlier bench, and the miss stays listed until they are
   read again.

Jitter estimate
---------------

Nothing checked the jitter estimate against noise in the time domain.
   Every jitter figure comes from the model bench's estimate, which turns the ring's impulse sensitivity,
   the ``.noise`` of its devices and the ``.noise`` of its feed into phase noise. A wrong sign in a transfer
   or a missed source would have gone unseen. ``make noise-check`` now runs the ring with its V2I and bias
   in a transient with seeded noise and holds the phase noise of its edges against the estimate's
   free-running spectra for the same sources. The deck is the estimate's own kick deck
   (``benches/jitter_isf.sp``) with its kicks and current steps at zero, at the model bench's tt lock state
   (band 8, vctrl held at 0.3551 V, the 250 MHz reference), with the sources of ``benches/jitter_noise.sp``
   placed before it. The sources are sized from the estimate's own ``.noise`` runs at that state:

   * the feed, as the sum of every feed group's current density into iring (white and 1/f, held flat
     below 10 kHz and above 100 MHz), shaped by a seeded FFT filter into a PWL current into iring
   * the ring devices' white noise, as a ``trrandom`` Gaussian current into each of the six stage nodes,
     sized to the white density into p1 summed over the ring's devices and averaged over the cycle
     (2.19e-22 A^2/Hz), with each value held for 24 ps and seeded by ``setseed`` in the control block

   The ring's flicker noise is left out. In the estimate it lies 18 dB below the feed at 1 MHz and 21 dB
   below at 10 MHz. The feed holds 73% of the estimate's free-running phase noise at 1 MHz and 38% at
   10 MHz, and the two sources together hold 99%.

   The estimate for exactly these sources comes from the estimate's own functions (``jitter.free_running``,
   which the model bench's estimate now calls for its spectra before the loop's transfer). The feed goes
   through the ring's current-to-frequency gain. A stationary source cannot follow the cycle, so the ring's
   white part is formed again by the estimate's ``ring_phase_noise`` with each device's density held at its
   mean over the cycle, which reads 1.1 dB above the estimate's cyclostationary figure. A value held for
   24 ps has the density of white noise times sinc^2(f 24 ps), and weighted by the impulse sensitivity's
   harmonics it passes 97.5% of the phase noise. The estimate for the transient includes that loss.

   The check reads the rising edges of p2 after 20 ns. Their period errors are cut into Hann segments,
   and each segment's periodogram is divided by ``|2 sin(pi f T)|^2``. This undoes the difference, so the
   phase's random walk leaks nothing into the offsets read. The first bin of each segment is left out,
   because the window's lobe there reaches the mean that the segment loses, and it reads white noise 16%
   low (a synthetic edge train). The densities are averaged over the segments of all seeds, and each
   figure is the mean of f^2 S_phi over an octave either side of its offset, referred to the offset. The
   estimate is read in the same way on the same frequencies, and the standard error comes from the spread
   of the segments.

   The transient and the estimate agree within 0.9 dB at 1 MHz and 0.5 dB at 10 MHz, inside the 2 dB
   asked, and both differences lie within about one standard error of the transient's reading. In
   1.25 us segments the only bin within an octave of 1 MHz is 1.6 MHz, so the 1 MHz figures are both read
   there and referred to 1 MHz (the estimate's own value at 1 MHz is -85.40 dBc/Hz). The feed and ring
   columns give the estimate at the offset itself.

   ============  ================  =================  ==========  ==========  ===========
   Offset (MHz)  Transient         Estimate, same     Difference  Feed alone  Ring white
                 (dBc/Hz)          sources (dBc/Hz)   (dB)        (dBc/Hz)    (dBc/Hz)
   ============  ================  =================  ==========  ==========  ===========
   1             -88.04 +- 0.85    -87.17             -0.87       -86.97      -90.59
   10            -109.33 +- 0.38   -108.85            -0.48       -113.66     -110.59
   ============  ================  =================  ==========  ==========  ===========

   In half-octave bands centred from 2 to 64 MHz the differences lie between -0.8 and +0.7 dB, of both
   signs and each within 2.3 standard errors, so no trend with offset shows. The ring runs at 3.9993 GHz
   in the transients and at 4.0009 GHz in the estimate's kick run.

   The three runs (seeds 1 to 3, asked for 5 us each, 4.8 ps steps) stopped at 3.816 us on a time step of
   6e-24 s, where a 1 ns point of the feed's PWL coincides with a change of the held values. Every seed took
   the same 1,279,637 time points, 335,000 a microsecond to the end, so the breakpoints alone set the step
   pattern and the stop comes at the same time in every run. Feed points moved midway between the changes
   left the held values at their first value: a 0.6 us run of the check (``build/noise-check-mid-hold``,
   commit 8ab791b) took one time point a step and read the feed alone, and a 20 ns scratch deck with one
   held source changed it once instead of 834 times. The points therefore stay at 1 ns, the runs now end
   at 3.8 us, and a run that takes under 1.3 time points a step fails. The figures above are read from the
   three waveforms up to the stop with the check's own functions, in its 1.25 us segments (three a run,
   nine in all). In 1.6 us and 1.89 us segments (two a run) the differences are -0.30 +- 1.13 and
   -0.12 +- 1.21 dB at 1 MHz and -1.02 +- 0.32 and -0.88 +- 0.33 dB at 10 MHz. With the first bins kept,
   the 1.25 us reading at 1 MHz was -1.26 +- 1.28 dB.

   A 0.6 us run of the check's present deck (``build/noise-check``, commit 0e1d9f3, three seeds) ran
   from end to end in 8.0 CPU minutes a run, with its held values changing (1.6 time points a step). Its
   0.5 us segments read +1.22 +- 0.51 dB at 10 MHz and are too short for 1 MHz.

   The three runs to 3.816 us took about 58 CPU minutes each and 65 to 66 minutes of wall time side by
   side, on a host whose load rose from 5 to 22, and the estimate's decks took 1.2 CPU minutes. In 20 ns scratch runs of the
   same deck (``build/scratch/cost``) the held values cost 1.6 times the time points of a quiet ring and
   1.2 times its CPU, while values held for one step cost 4.5 times the points.

   Runs (schematic): the model bench at tt in ``build/noise-check-model`` (the working tree of commit
   ea26d5d, jitter 1.21035 ps as before ``jitter.free_running`` was split out), and the check's runs in
   ``build/noise-check-stopped`` (``make noise-check`` at commit ea26d5d, read by a scratch script with
   the check's functions at commit a86c2d3).

   The present deck then ran end to end at its defaults (``make noise-check`` at commit 78dbb86 on the model
   bench run of ``make reference-sweep`` at 28b07e4, run folder ``build/noise-check``, schematic), three
   seeds of 3.8 us in 49.9 to 50.1 CPU minutes each, with the estimate's decks in 1.0. It agrees more closely
   than the stopped runs:

   ============  ================  =================  ==========
   Offset (MHz)  Transient         Estimate, same     Difference
                 (dBc/Hz)          sources (dBc/Hz)   (dB)
   ============  ================  =================  ==========
   1             -86.99 +- 1.48    -87.17             +0.17
   10            -108.76 +- 0.43   -108.85            +0.09
   ============  ================  =================  ==========

   The whole estimate, with the cyclostationary ring and every source, reads -85.62 and -109.46 dBc/Hz at
   the same offsets.

Mismatch
--------

Misalignment just over the row.
   With the LVT steering pairs the mismatch bench read 3.97 ps (the absolute mean plus 3 sigma of the rising
   edges), but those pairs missed ``detector_skew``. The RVT pairs meet ``detector_skew`` and leave a
   systematic -1.86 ps on the falling edges at VDD/2 (UP current falls before DN), so the bench reads 4.08 ps
   (falling edges, mean -1.72 ps, sigma 0.79 ps) against 4 ps. A 24-fin DN pair halved that offset at tt but
   gave 6.84 ps of ``detector_skew`` at ss, 125 C, and was taken out. Sizing the steering pairs moves the rise
   edges along with the fall edges, so the remedy probably lies in where the identical drivers' outputs cross.
   The row stayed open until the reset order of the Detector notes centred the falling edges.

An UP hold-down moved only the falling edge, and the rising edges then set the figure.
   The UP and DN currents follow mainly their vctrl-side gates (upn and dnp) at both edges, while a load on
   upn moves both UP edges alike and the output inverters' ratio moves the rising edge more than the falling
   one. A 3-fin NMOS from upn to ground, gated by upp, was therefore tried in the pump. It fights the UP
   driver's pull-up until upp falls, and it delayed the UP turn-off by 0.83 ps at tt while moving the turn-on
   by -0.03 ps. With nominal wires the mismatch bench then read 3.98 ps, set by the rising edges (mean +0.58
   ps, sigma 1.13 ps), and the detector bench read at worst 3.46 ps (ff, 125 C). With doubled wires the
   mismatch bench read 4.22 ps, again from the rising edges (mean +0.51 ps, sigma 1.24 ps), so the hold-down
   was taken out. The unchanged design with doubled wires reads 4.25 ps on its falling edges and already 4.19
   ps on its rising edges (mean +0.55 ps, sigma 1.22 ps), so no change to the falling edges alone can meet the
   row. Over the detector bench's points the rising edges run from -3.50 ps (ff, 125 C) to +2.01 ps (ss, -40
   C), which leaves them about 0.5 ps of room toward negative before ``detector_skew`` fails with nominal
   wires, and 0.29 ps with doubled wires (3.72 ps there). All of these are schematic runs made while designing
   (signoff sim, run folders misalign-1 and misalign-1-double, 40 seeds), not sign-off runs, and with the
   hold-down in place the weak pull-down fault read 3.77 ps at ss, -40 C and would have escaped.

The mismatch bench drew two pumps where the IP has one.
   The bench times UP on one pump copy and DN on another, and each copy drew its own offsets, including its
   own 4-fin reference diode and its own replica amplifier. In the IP both currents come from one diode and
   one replica, so a diode offset moves UP and DN together. The bench now draws the pump and the replica
   once, and both copies instantiate that one mismatched subcircuit, while the detector (converters,
   latches, AND, mux, reset amplifier and both pump drivers) keeps its own draw. The detector is drawn
   first, so each of the seeds 1 to 40 keeps its detector offsets and only the pump's offsets change. The
   circuit is the same in every run below (schematic, tt, VDD/2).

   ================================================  ========  =========  ==========  =========  ==========
   Run                                               Misalign  Rise mean  Rise sigma  Fall mean  Fall sigma
   ================================================  ========  =========  ==========  =========  ==========
   two draws (build/mis-before)                      4.084 ps  +0.616 ps  1.114 ps    -1.719 ps  0.788 ps
   one draw (build/mis-after)                        4.084 ps  +0.617 ps  1.142 ps    -1.722 ps  0.787 ps
   one draw, doubled wires (build/mis-after-double)  4.256 ps  +0.546 ps  1.237 ps    -1.637 ps  0.871 ps
   ================================================  ========  =========  ==========  =========  ==========

   Seed by seed (the two runs' mismatch.csv), the single draw moved the rising skew by 0.27 ps rms and the
   falling skew by only 0.008 ps. The pump's draw thus moves the rising edges and hardly the falling ones,
   and against the detector's own spread the change does not show in either sigma. The nominal figure stays
   at 4.08 ps, set by the falling edges. With doubled wires the rising edges now set it at 4.256 ps, just
   above the falling edges' 4.249 ps.

The pump drivers hold most of the rising and falling spread.
   Each of the 218 devices of the converters, latches, AND, mux, reset amplifier, pump drivers, pump and
   replica was offset alone by +1 sigma (``delvtrand`` of 15 mV/sqrt(fins)) at tt and VDD/2 with nominal
   wires, and the change of the mean UP-minus-DN skew from the nominal (+0.408 ps rising, -1.864 ps
   falling) was taken. A pump or replica device moves in both copies alike. The largest twenty, by the
   larger of their two changes (``make contributions JOBS=2``, schematic, run folder
   build/contributions-nominal/spec/contributions/tt, where contributions.csv lists every device):

   ====  ==========================  ====  =======  ========
   Rank  Device                      Fins  Rising   Falling
   ====  ==========================  ====  =======  ========
   1     xdetector.xupdrive.nlb      1     +0.207   -0.439
   2     xdetector.xdndrive.nla      1     +0.315   -0.192
   3     xdetector.xdndrive.npn      4     -0.313   +0.221
   4     xdetector.xdndrive.nfap     5     -0.037   +0.281
   5     xdetector.xupdrive.nfbp     5     -0.263   +0.043
   6     xdetector.xupdrive.npn      4     +0.259   -0.090
   7     xdetector.xupdrive.npp      4     -0.252   +0.087
   8     xdetector.xups.nlp          2     -0.226   +0.016
   9     xdetector.xupdrive.nfbn     4     +0.030   -0.207
   10    xdetector.xdndrive.nfan     4     +0.195   -0.031
   11    xdetector.xdns.ncp          6     +0.190   -0.020
   12    xdetector.xdiv.nlp          2     +0.180   -0.003
   13    xdetector.xdndrive.npp      4     +0.167   -0.033
   14    xdetector.xdiv.ninv         2     +0.167   -0.002
   15    xdetector.xamp.no1n         1     +0.000   -0.166
   16    xdetector.xups.ncp          6     -0.162   +0.017
   17    xdetector.xref.ninv         2     -0.162   +0.005
   18    xdetector.xref.nlp          2     -0.159   +0.006
   19    xdetector.xdns.nln          2     -0.129   +0.153
   20    xdetector.xdns.nlp          2     +0.147   -0.001
   ====  ==========================  ====  =======  ========

   Changes are in ps. A path names the instance in the detector and the device in its leaf cell, and
   ``xpump`` and ``xreplica`` stand for both copies. The study sums them by block and over every device
   (contributions.txt in the run folder):

   =================================================  ======  =======
   Devices                                            Rising  Falling
   =================================================  ======  =======
   UP pump driver (16)                                0.533   0.512
   DN pump driver (16)                                0.532   0.436
   latches (40)                                       0.467   0.249
   converters (18)                                    0.389   0.010
   reset amplifier (16)                               0.000   0.237
   replica amplifier (21)                             0.172   0.002
   mux (8)                                            0.004   0.072
   pump (73)                                          0.045   0.009
   AND (10)                                           0.021   0.021
   all 218, root sum of squares                       0.985   0.759
   sigma over seeds 1 to 40, one pump draw, same run  1.141   0.787
   =================================================  ======  =======

   The study's 40 seeds reproduce build/mis-after to the last printed digit. The sums come to 0.86 and 0.96
   of the 40-seed sigmas, within 20%. The rising sum falls 14% short, little more than the 11% standard
   error of a 40-seed sigma, so the offsets add up nearly linearly. The two pump drivers give 58% of the
   rising variance and 78% of the falling, mostly through the pre-amplifier's 1-fin loads (Nla, Nlb), its
   4-fin input pair and the 5-fin first inverters. The latches' 2-fin loads and 6-fin clock pairs and the
   converters' 2-fin devices make up most of the rest of the rising spread. The study runs 259 decks
   (nominal, 218 devices and the 40 seeds). It took 37.9 and 43.2 CPU minutes in two runs with the same
   results, about 20 minutes each on two cores.

The detector bench printed one skew for both edges.
   ``skew_ps`` is the worst distance between an UP edge and its DN edge over both edges and the three vctrl
   levels, so it does not say which edge sets it. The bench now also prints the signed UP-minus-DN offset
   of the rising and of the falling edges at each level (``rise_low_ps``, ``rise_mid_ps``,
   ``rise_high_ps``, and ``fall_low_ps`` and so on), each from the timed pulse of the largest magnitude,
   and the worst magnitude of each edge over the levels (``rise_skew_ps``, ``fall_skew_ps``), the larger
   of which is ``skew_ps``. A positive offset means that UP is late. At the nine points (schematic, run
   folders build/pfd-edges and build/pfd-edges-double), in ps:

   =========  ========  ========  =========  ========  ========  =========  =============  =============
   Point      Rise low  Rise mid  Rise high  Fall low  Fall mid  Fall high  Rise, doubled  Fall, doubled
   =========  ========  ========  =========  ========  ========  =========  =============  =============
   tt, -40 C  +1.31     +1.14     +0.46      -3.24     -2.67     -2.22      1.35           3.36
   tt, 25 C   +0.47     +0.41     +0.29      -2.39     -1.86     -1.36      0.89           2.50
   tt, 125 C  -0.35     -0.67     -0.37      -1.75     -1.05     -0.22      0.82           1.64
   ss, -40 C  +2.02     +1.12     +0.23      -3.55     -3.07     -2.66      2.02           3.59
   ss, 25 C   +1.40     +0.27     -0.24      -2.58     -2.01     -1.48      1.42           2.45
   ss, 125 C  +0.41     -0.99     -0.90      -1.57     -0.88     -0.03      1.34           1.23
   ff, -40 C  +0.26     +1.03     +0.91      -2.95     -2.32     -1.73      1.02           2.99
   ff, 25 C   -1.09     +0.55     +0.85      -2.39     -1.71     -1.11      1.25           2.49
   ff, 125 C  -3.50     -0.44     +0.25      -1.89     -0.95     -0.13      3.72           1.78
   =========  ========  ========  =========  ========  ========  =========  =============  =============

   The levels are vctrl at 0.15 V (low), VDD/2 (mid) and VDD - 0.15 V (high), and the last two columns give
   each edge's worst magnitude with doubled wires. With nominal wires every falling offset is negative (UP
   turns off first), and the falling edges set ``skew_ps`` at eight points. The rising edges set it at ff,
   125 C, and with doubled wires also at ss, 125 C (1.34 ps against 1.23 ps). The circuit is unchanged, and
   ``skew_ps`` reads as before (3.55 ps at ss, -40 C with nominal wires, 3.72 ps at ff, 125 C doubled).

Misalignment met with the private devices doubled and the reset order.
   With the detector of the Detector notes (devices that UP or DN owns alone at twice their size, the
   reset reaching qn before qp, and a 4-fin cross-coupled pair in the pump drivers), the mismatch bench
   reads as below (schematic, tt, 40 seeds). The first rows are the sizing before the reset pulse was
   lengthened (run folders ``det-mis-2`` and ``det-mis-2-double``), the last two the design as it stands
   (``det-mis-4`` and ``det-mis-4-double``). The bench still drew two independent pumps for these runs.
   The rising sigma fell by a factor of 1.6, a little more than the square root of 2, probably because
   the cross-coupled pair grew fourfold and the fixed wire loads weigh less on the larger devices. The
   135 nm rstp inverter delays qp and moves the falling mean by about +0.4 ps.

   .. list-table::
      :header-rows: 1

      * - Run
        - Misalignment (ps)
        - Rising (ps)
        - Falling (ps)
        - Nominal rising (ps)
        - Nominal falling (ps)
      * - det-mis-2, nominal wires
        - 2.78
        - +0.70 +- 0.70
        - -0.15 +- 0.49
        - +0.51
        - -0.25
      * - det-mis-2, doubled wires
        - 2.98
        - +0.71 +- 0.76
        - -0.02 +- 0.53
        - +0.55
        - -0.14
      * - det-mis-4, nominal wires
        - 2.78
        - +0.70 +- 0.69
        - +0.27 +- 0.53
        - +0.51
        - +0.14
      * - det-mis-4, doubled wires
        - 2.98
        - +0.71 +- 0.76
        - +0.39 +- 0.59
        - +0.56
        - +0.26

Contributions after the redesign.
   The same study on the design with the detector and the replica amplifier as they now stand (make
   contributions JOBS=6, schematic, tt, VDD/2, commit 5bbb5b4, 33.2 CPU minutes) puts the root sum of
   squares at 0.68 ps rising and 0.51 ps falling, against 40-seed sigmas of 0.72 and 0.53 ps. The pump
   drivers still lead (0.39 and 0.33 ps rising for UP and DN), then the latches (0.31 ps) and the
   converters (0.27 ps). The largest single device is the UP driver's 8-fin pre-amplifier input (+0.24 ps
   rising), and no device moves either edge by more than 0.24 ps. With the pump and its replica drawn once
   the mismatch bench reads 2.86 ps with nominal wires (rising +0.70 +- 0.72 ps, falling +0.27 +- 0.53 ps)
   and 3.09 ps with doubled wires (rising +0.71 +- 0.79 ps, falling +0.38 +- 0.59 ps), schematic, 40 seeds,
   at commit 72c067b.

Misalignment at the slow corner's higher trim codes.
   The mismatch bench ran at trim 4 alone, a code that the controller picks at no corner. Run at the codes
   that it does pick (3 at tt, 5 and 6 at ss, 1 at ff over 250 to 275 MHz), it read 7.12 ps at ss and trim 6
   against 4 ps (falling edges +4.38 +- 0.92 ps, +4.51 ps with no mismatch) and 3.79 ps at trim 5 (mismatch
   bench at 52efa4d, schematic, 40 seeds).

   At turn-off each pump current at vctrl is the channel current of its vctrl-side device plus the
   feedthrough of that device's gate edge (channel charge and gate-drain capacitance). The DN device
   conducts only in the top 0.1 V of dnp's swing, and dnp is the driver's falling output, which leaves the
   rail first. So DN's channel cuts about 4.5 ps before UP's at ss, 125 C, and the feedthrough of dnp's
   fall then carries the DN current at a nearly constant 31 uA until dnp has fallen, which ends within
   1.6 ps of upn's rise. Half of Icp therefore meets the channel cut when it lies above that plateau and
   the end of the feedthrough when it lies below it. At ss the falling offset read +1.6 ps at trims 0 to 5
   and +4.5 ps at trim 6 (33 uA), and at tt the same jump showed between 35 and 49 uA (trim 5 at 50 and 70%
   of Icp). The plateau is an absolute current that follows the device's size: 16 fins halve it, and
   48 fins lift it to between 40 and 46 uA at ss (scratch runs of the bench's decks, schematic, offsets timed at 30, 50 and 70% of Icp
   at every code).

   Three remedies were run before the one in the design, each at the four points of the row with 40 seeds
   in scratch runs of the bench's decks (schematic, nominal wires).

   * Drivers whose outputs switch together. A 10-fin cross-coupled pair, with an LVT DN pair, makes the two
     outputs of each driver cross at once, and the falling offsets become nearly the same at every code
     (-1.2 to -1.9 ps). But the latch
     then sets the switching instant, and the rising sigma grew from 1.00 to 1.72 ps at ss (6.17 ps at trim 5,
     with UP's driver at a lower output crossing to centre the edges). A 6-fin pair gave 1.18 ps rising sigma
     and 4.72 ps at ss and trim 6.
   * The feedthrough cancelled. A 16-fin dummy on vctrl beside each vctrl-side device, gated by the other
     output, holds the falling offset at +2.8 ps at every code at ss. The channel alone then shows the
     drivers' lead at turn-on, and a dummy's charge arrives ahead of the channel current at ff: rising
     -3.3 ps, 4.99 ps at ff and trim 1.
   * An SLVT DN pair. DN's channel then cuts under its own feedthrough as UP's does, with no jump (+1.2 to
     +1.8 ps at ss), but DN turns on earlier in dnp's rise. The rising sigma grew to 0.96 ps at tt and
     1.02 ps at ff with the latches' rn device in LVT, which read 4.11 ps at ss and trim 6, and the rising
     offset at vctrl 0.15 V reached -3.4 ps at ff, 125 C.

   The design keeps the drivers and the RVT pairs, and gives every steering device 44 fins, which lifts
   the plateau to about 40 uA at ss, above half of Icp at every code up to 6 at every corner. Half of Icp
   then meets the end of the gate edge for UP and DN alike, and the falling offset moves by under 0.4 ps
   from code 0 to 6 at ss (scratch). The offset there was +1.5 to +1.7 ps, so the reset now reaches qn less early: a
   2-fin rstn pull-up in the reset amplifier (4 before) and an LVT rn device in the latches (SLVT before)
   move the falling edges by -1.0, -0.5 and -0.6 ps at ss, tt and ff. The mismatch bench then read 3.34 and
   3.31 ps at ss (trims 5 and 6), 3.22 ps at tt and 3.26 ps at ff, and 3.49, 3.43, 3.18 and 3.17 ps with
   doubled wires (CI run at da0ba87, schematic; the datasheet gives the edges at each code).

   It costs margin elsewhere. The larger source nodes move the turn-on at the ends of the control range
   apart, so ``detector_skew`` reads 3.49 ps at ff, 125 C and vctrl 0.15 V, where it read 2.39 ps, and
   48 fins gave 3.7 ps. The eased reset order lengthens the reset pulse at ss, and the larger pairs shorten
   it at ff, so it spans 35.6 to 83.2 ps against its 36 to 80 ps target (the open items list it). The pump's
   jitter at ss, which its on-time gates, rose with the pulse from 0.491 to 0.520 ps, over its 0.5 ps
   budget, and the static phase error at ss grew from 0.22 to 1.53 ps, whose split between charge mismatch
   and edge offset was not taken (CI run at da0ba87).

Benches
-------

The ring bench read its bands before they settled.
   The first ring bench stepped vctrl at every other band with 0.4 ns to settle, and read band 0 at vhi in
   the first nanosecond after the operating point from OUT's rising edges alone, while the restoring
   inverters were still finding their bias. Against the same bench run with 3 ns and 2 ns of settling, every
   even band's f_low read 0.12 to 0.32% high, band 0 at vhi read 0.15% low at tt and 0.29% low at ss, 125 C,
   and the fine range read 0.5 points low. The bench now runs up through the bands at vlo, steps vctrl up
   once (a step down still reads 0.19% high after 1 ns) and runs back down at vhi, and it averages the
   rising and falling edges of both outputs. f_low and f_high now read within 0.06% of the settled runs and
   every band within 0.16%, and the worst overlap at ss, 125 C reads 5.95% where it read 5.63%.

The ring bench cost 4.2 to 5.4 CPU minutes a point.
   Its two runs held 37,000 to 42,000 time points, and the 17 divider periods at the fastest band were a
   third of them. The divider is now counted over 3 whole periods, after it has run since the start of the
   run, the windows are two periods of a ring slower than the slowest corner, and the step limit is 4.5 ps
   (50 steps a cycle at 4.4 GHz, 0.07% low at 6.8 GHz against 4 ps). The bench holds 11,300 to 12,300 time
   points and took 1.5 to 1.9 CPU minutes a point in the check run at commit 10eb657. With the ring held at
   one frequency the divider repeats itself, so 3 periods show a steady miscount, but a slip rarer than one
   period in three would not be seen.

A detector deck opened by hand stopped at the clock edges.
   The detector bench holds the time step near 3 ps after pon and after every rising clock edge through the
   breakpoints of two dummy PWL sources, which the script wrote. A plain deck without them stopped with
   "timestep too small" at pon and at the second rising edge. ``benches/pfd.sp`` now holds the windows in its
   own defaults, and the script still writes them from its step settings.

Trim codes stepped in one deck lost their operating point.
   Folding the eight held trim-code runs into one deck with ``alter`` failed the operating point of code 0
   at ff, -40 C, solved from the state that code 7 left. A ``reset`` before each code solves it afresh and
   gives the same currents as separate decks.

The cold start on transistors stopped at 44 ns.
   The first run of the cold-start deck, with each bridge output straight onto the gate of its buffer,
   stopped with "timestep too small" on a bridge's branch at 44.4 ns, the REF fall before the release of
   ``rst_n``, while the controller's outputs held still. Its control block then resumed the aborted
   transient again and again, so the run never ended. Each bridge output now reaches its buffer
   through 100 ohm, and the same deck runs through the release (scratch runs of the deck to 46 ns,
   schematic). The 100 ohm and the buffer's 2-fin gate make a pole far above any edge that the bridge or the
   buffer gives. The control block now ends when a chunk ends where the one before it ended.

The cold start's stop check deleted the wrong breakpoints.
   The cold-start deck runs its transient in chunks of 20 REF cycles, each ended by a ``stop when`` that the
   control block deletes before it sets the next. ngspice numbers its breakpoints in one count with the
   deck's saved vectors, one number a vector, and the first chunk's stop is set ahead of the point bound
   that the benches place right before the tran line. The first version deleted from 2 on, which a unit
   test showed to be the bound, so the first full run was stopped 5 minutes in and started again with the
   deletions from 1 on. With the deck's 15 saved vectors the first stop was 16 and the bound 17, so
   in the run below the first 15 deletions took out saves, which no longer mattered once the run had
   started, the 17th took out the point bound at about 1.58 us, and each chunk's end was met about four
   times by stops set in earlier chunks. The transient itself went on through every pause, and after the
   bound was gone it was still bounded by its 4 us stop. The control block now counts the saves (a small
   deck with three saves puts its first stop at 4 and its bound at 5, and deletes 4 before it sets 6).

   The benches' log check also read every chunk's pause ("doAnalyses: pause requested") as a failed run. It
   now takes out a pause that follows a deck's own ``stop when`` and nothing else, so an aborted transient
   still fails. That mend came after the run below had started, so its bench ended on the old check once
   ngspice had written the rawfile. The mended check passes its log, and the run's settings file, which
   the bench writes after ngspice ends, was written from the deck's settings with the CPU time of the
   ngspice process read every 5 s while it ran.

The controller's record gave its times in fs under a ps label.
   Icarus prints ``%t`` in the simulation's precision, 1 fs, unless ``$timeformat`` is set, and the
   wrapper's header named ps. The report read every time a thousand times too late and found no fall of
   ``force`` inside the run. The wrapper now sets ``$timeformat`` to fs and names it, the report requires
   that header, and the header of the run below was corrected to fs, which its REF period of 3809524 units
   confirms.

A supply step up read the ring's fast pushing low.
   The ring bench's first pushing runs took the fast part from a 10 mV step up of every supply at 4 ns, with
   the ring timed over 2 to 8 ns after the step against 1.5 to 4 ns before it. At tt, 25 C (band 6, vctrl
   0.3267 V, schematic, commit 620e489) that read +0.301 MHz/mV, and the composed pushing 0.355 MHz/mV at
   1 MHz and 0.301 at 10 MHz, while ``make supply-tone`` read 0.451 and 0.409 MHz/mV from 5 and 2 mV tones on
   every supply, 27 and 36% more. Scratch step runs from the same operating point read +0.25 and +0.30
   MHz/mV for steps up of 2 and 10 mV and +0.53 and +0.51 for steps down, and a 60 ns run after the step up
   read +0.29 to +0.31 over 4 ns windows from 6 to 20 ns, so the window missed no slower fast part. Whichever
   way it goes, a step lowers the ring by about 1 MHz at 10 mV and 0.28 MHz at 2 mV, and a tone does not
   show that part. The bench now steps up and down from the same operating point and takes half the
   difference, which reads +0.404 MHz/mV at that point (schematic, commit 11b0057) and a composed 0.446 and
   0.404 MHz/mV at 1 and 10 MHz. ``make supply-tone`` at the same commit reads 0.451 and 0.409 MHz/mV, within
   1.1% of the composition, at 27.3 and 6.4 degrees against 26.6 and 2.8 (26.9 CPU minutes, of which the
   ring bench's point takes about 1.2). The pushing's four ring runs and its AC run add 0.25 to 0.55 CPU minutes a
   point, and the bench takes 1.05 to 1.27 CPU minutes a point against 0.66 to 0.85 before (all nine
   points, commits 11b0057 and b1368b0).

   At ss and ff the same target (``make supply-tone CORNER=ss`` and ``CORNER=ff`` on the working tree at
   444160e, schematic, run folders ``build/supply-tone-ss`` and ``build/supply-tone-ff``) agrees as well.

   .. list-table:: Supply tones against the composed pushing at ss and ff (schematic, 444160e)
      :header-rows: 1

      * - Point
        - Tone
        - Tone run (MHz/mV, degrees)
        - Composed (MHz/mV, degrees)
        - Ratio
      * - ss, 125 C, band 2, vctrl 0.3798 V
        - 1 MHz, 5 mV
        - 2.6933 at 2.3
        - 2.6941 at 2.2
        - 1.000
      * - ss, 125 C, band 2, vctrl 0.3798 V
        - 10 MHz, 2 mV
        - 2.6937 at 0.4
        - 2.6939 at 0.2
        - 1.000
      * - ff, -40 C, band 14, vctrl 0.3602 V
        - 1 MHz, 5 mV
        - 0.4699 at 123.3
        - 0.4668 at 124.9
        - 1.007
      * - ff, -40 C, band 14, vctrl 0.3602 V
        - 10 MHz, 2 mV
        - 0.2501 at 164.4
        - 0.2544 at 171.3
        - 0.983

   The runs took 33.4 and 36.4 CPU minutes. At ss the fast part rules at both tones, so the phase stays near
   zero. At ff the DC and fast parts have opposite signs, and the 10 MHz tone's phase sits 6.9 degrees from
   the composition's, which the magnitude does not show (1.7% apart).

CI cost
-------

A CI run failed on a wall-clock time-out with no design fault.
   The step run and the run in lock each had a 45-minute limit, and the flow's make had its own, so a CI
   run that shared its machine with two other sign-off runs stopped the step bench at 45 minutes for a run
   of about 40 CPU minutes (``.ci/run`` at commit c00b1d7). No bench now sets a time limit. Every
   transient gets ``stop after N`` in front of its ``tran`` line, with N three times the points that its
   stop time and step limit allow plus 20,000, and a run that reaches N fails. Detailed routing is bounded
   by 20 passes (it needs four), and signoff's ``minutes`` for each bench are at least twice its CPU. A
   test scans the bench code for a time-out on any process call.

The CPU minutes of the release runs followed the load on the host.
   The release runs recorded 37 to 41 CPU minutes a step bench, 20 to 21 a loop bench and 26 for the flow,
   with three sign-off runs sharing eight cores. On a quieter host, in scratch runs of ``signoff sim``, the
   step bench at 2.5 ps took 11.3 to 18.8 CPU minutes over the three corners, the loop bench at 1.65 ps took
   8.3 at tt, and the flow bench 8.8 to 13.5. A 5 ns held deck at tt took 19.1 CPU seconds alone, 21.0 each
   as eight runs on eight cores and 22.3 each as sixteen, so sharing the cores costs little, and most of the
   excess came from the host. Two CI runs alone on eight cores, at commits 6b55e5c and e33c42b, took 364 and
   427 CPU minutes and 54.7 and 64.2 minutes of wall time with the same benches and steps, against 671 CPU
   minutes for the release runs.
   The CPU figures of ``doc/bench_times.rst`` are therefore those of one run on one machine.

Faults that cannot reach the doubled wire loads ran twice.
   The controller, ring and flow faults patch files that the doubled wire loads do not touch, so in the
   doubled run their decks and figures were those of the nominal run, for about 44 CPU minutes. Each
   variant now includes its own fault list (``signoff/faults-nominal.toml`` and
   ``signoff/faults-double.toml``), and the doubled run keeps the detector and pump faults. A test checks
   that the doubled list holds exactly the faults whose patches touch a block with the ``cwire_dp`` load.

KLU saved almost nothing on the whole IP.
   KLU solves the operating point of the held and locked decks at tt, ss and ff, and its singular trial
   matrices all fall inside a gmin or source stepping that completes. Its saving is in that operating point,
   2 to 5 s a deck: a 100 ns locked run at tt took 274.5 against 282.7 CPU seconds, and 30 ns runs at ss and
   ff moved by -0.2% to 1.6%, because the BSIM-CMG evaluation takes nearly all of the time. The early
   estimate of a fifth came from a 2 ns run, where the operating point is most of the work. The decks keep
   the default solver (scratch runs in ``build/klu``).

The loop bench may not use a coarser step.
   At tt the loop bench at 3.3 ps against 1.65 ps moved the static phase error by 0.41 ps (0.53 against
   0.94 ps) and the spur by 5.7 dB (-87.5 against -93.3 dBc), over the 0.3 ps and 0.5 dB allowed, and at ff
   the 3.3 ps run failed its own 1 ps drift check (-1.26 ps). The bench stays at 2.2 ps (scratch runs of
   ``signoff sim`` with the step edited in a copy of the project).

The step bench could use 2.5 ps, but it would buy little.
   At tt the step bench at 2.5 ps against 1.25 ps moved the lock error by 0.13 ps (8.04 against 7.92 ps) and
   the model agreement by 0.07 points, within the 0.3 ps allowed. The step run took 14.4 CPU minutes at
   2.5 ps and 21.8 at 1.25 ps, so its cost follows the count of points only as about its 0.6th power, and
   2.5 ps would save about 7% of it against 2.2 ps. At ff the 2.5 ps run read 19.79% of model agreement
   against 19.68% at 2.2 ps in the release run, which leaves 0.21 points to the 20% row. The step bench
   stays at 2.2 ps until the pump's UP current after a long pulse is mended (scratch runs with the step
   edited in a copy of the project; ss read 7.37 ps and 8.63% at 2.5 ps).

Coarser steps break the step bench's held runs.
   With the step bench's own step at 3.3 or 4.4 ps (held runs and step run alike), the held runs no longer
   converge on 16 times REF, because the simulated ring's frequency then moves with vctrl by more than the
   30 ppm aim in a way that is not monotonic. At tt and 3.3 ps four held runs read -2313, +691, -535 and
   -264 ppm, and at ff -3362, +57, -97 and -64 ppm, so both runs failed on their preset. At ff and 4.4 ps
   the second and third runs read -47.7 and -92.5 ppm for 0.08 mV more vctrl, a negative oscillator gain, and
   the bench failed. tt and ss at 4.4 ps reached -10.1 and -6.1 ppm in three and two runs. At the same vctrl
   the ring read 290 ppm (3.3 ps) and 740 ppm (4.4 ps) slower than at 2.2 ps at tt. A held run took 1.2 to 1.7
   CPU minutes at the coarser steps against 1.5 to 1.8 at 2.2 ps, beside other runs, so the held runs would
   buy little even where they converge. The step bench stays at 2.2 ps (scratch runs of ``signoff sim`` with
   the step edited in copies of the project at commit da6e181; the step runs at tt and ss at 4.4 ps were
   stopped unfinished once ff had failed).

The flow bench kept its configuration.
   The unchanged layout needs four detailed-route passes (615, 63, 10 and then no violations), and the bench
   took 8.8 to 13.5 CPU minutes with the host's load. A one-site cell pad with signals up to M5 at a
   placement density of 0.65 cut pin access from about 42 to 11 s and saved 2.1 of 9.4 CPU minutes against
   the unchanged flow run beside it, and a density of 0.45 saved 1.3 minutes. Neither met the 5-minute
   aim, so the configuration stands (scratch runs of the flow bench, flow-now, flow-now2, flow-try,
   flow-try2, flow-try2-paired and flow-base-paired). The flow fault was still caught on the first
   candidate (setup slack -0.150 ns slow and -0.067 ns fast).

One transient for the loop and the step bench was not built.
   A run that starts in lock, gives its 20 steady cycles and then takes the step would drop the step bench's
   own calibration, held runs and lead-in. The locked rows, however, name their figures by bench
   (``loop.static_phase_error_ps`` and ``step.lock_error_ps``), and signoff takes a figure from the bench of
   that name, so one bench cannot serve both rows without running its transient twice. The two benches
   stay apart, and each repeats the calibration and the held runs, about 5 CPU minutes a corner.

Block figures could outlive their netlists.
   The logic bench reads block figures from ``tests/cases``, generated from the netlists of one commit, and
   nothing tied them to today's ``ip/``. Each file now records the SHA-256 of the SPICE lines of every
   netlist that the blocks bench included, with comments and spacing left out, and a test fails when
   today's ``ip/`` gives another digest. A copy of ``ip/`` with one fin changed fails the same check. The
   regenerated files hold the same figures as before, within 1e-13.

One fit is not a safe spur floor.
   At ff the loop bench's floor at 1.5 times REF reads -85.6 dBc against a spur of -78.0 dBc, but the phase
   error of the run in lock still swings between 0.61 and 1.41 ps over its 20 cycles, at roughly a
   fifteenth of REF, and that slow wander leaks into the fit at any frequency. The same fit at 0.5 times
   REF reads -76.6 dBc, above the spur, so the ff spur is the wander and not a tone (a scratch ``signoff sim``
   of the loop bench at ff at commit 38fe721). The floor is not mended
   yet. Taking it as the largest fit over several frequencies between the harmonics (0.5, 1.5 and 2.5 times
   REF), or removing the wander before the fit, would show the ff spur as under its floor. The spur row is
   judged at ss.

CI's fault run waited on the flow fault alone.
   The CI run at a5f770f took 120 minutes in the nominal variant, of which the fault run took 31, and the
   doubled variant's fault run ended after 12 of them. From there the nominal run had only its five faults
   left, and the flow fault, one single-threaded flow of about 27 CPU minutes (18 of them in detailed
   routing), set its end while most cores stood idle. The flow now runs on four threads. A scratch run of
   the flow bench gave the same routed slacks to the picosecond as the CI run on one thread (setup 0.033
   and 0.181 ns, hold 0.043 and 0.021 ns, slow and fast), 26.3 CPU minutes, and 13 minutes of wall time
   against about 45 in that CI run, where the host was shared with both variants.


CI's run at 156d932 overran on the project's CI machine.
   Here that run took 108 minutes. Its spec check took 81 of them and was bound by CPU: 628 CPU minutes for
   both variants on eight cores. The nominal fault check took 24, set by the pump fault alone. signoff gives
   each of a run's faults an equal share of its jobs, which is one job each for five faults on eight cores,
   and the pump fault's row reruns the model bench at its three corners one after another, about 8 minutes
   each. On CI's machine the run reached its 120-minute limit in that fault check. Three changes shorten the
   wall time and leave every deck and figure as it was:

   - The faults that cannot reach the wire loads are split between the runs: the ring fault stays in the
     nominal run, and the controller and flow faults move to the doubled run. Three and four faults get
     two jobs each, so the pump fault's model benches run two corners at a time.
   - Within a bench point, runs that share no input run side by side, one ngspice process each: the block
     benches' pump and charge chain, filter, ring table and V2I; the model bench's three cold starts; and
     the detector bench's transient beside its held currents and slow REF run. The figures are the same to
     the last printed digit: scratch runs of the model bench at tt and of the detector bench at tt at its
     three temperatures, against the CI run at 156d932. Beside six other runs, the model bench at tt took
     7.7 minutes of wall time, against 17 in that CI run, and a detector point took 68 s.
   - The unit tests run beside the sign-off runs instead of before them.
   - The loop and step benches take their block figures from ``tests/cases`` when this run's netlists give
     the digest that the case file records, and run the block benches themselves otherwise, as in a copy
     with a planted fault. ``make cases`` now also writes the doubled-wire cases at tt, ss and ff. The block
     benches took about 5.6 CPU minutes a point in the CI run at 156d932, so the twelve points of the two
     benches save about 67 of the spec check's 628 CPU minutes. The calibration is the same: the held runs
     at tt start from the same vctrl and read the same -2022.0 ppm as in that CI run (scratch run of the
     loop bench at tt). The model bench still runs its own block benches, because its rows are the model's
     figures on them.

   A first CI run of this arrangement ran four block benches at once. While the model, loop and step
   benches ran their block benches, about 30 processes shared the eight cores, and the mismatch bench, one
   process of about 10 CPU minutes, read one seed a minute, on course for about 37 minutes against its 30.
   That run was stopped after 18 minutes. The ring table takes about as long as the other block benches
   one after another, so two processes give the same wall time as four, and the blocks now run in two. The
   mismatch and loop benches, one process each, got signoff minutes of 45 and 120, four times their CPU.

   The CI run at a1d84f3 took 97 minutes, with the same figures as at 156d932 to the last printed digit.
   Its spec checks took 79 and 76 minutes for 522 CPU minutes of both variants, against 628, and its fault
   checks 18 and 20, still set by the pump fault's model benches, two corners at a time and then the third.
   The spec check no longer waits on the CPU alone: it ends with the six step benches on a half-idle host.
   They start after the ring and detector points, about ten minutes into the run, and take 65 to 69 minutes
   of wall time for 30 to 34 CPU minutes, so the step bench's own CPU is now what sets CI's time. No coarser
   step is open to it (above).


Two DIV edges read a held run's ring to within 120 ppm at 4.4 ps.
   The held runs read the ring from the two DIV edges of one DIV period, and at coarse steps those edges
   carry the numerical timing noise of the simulated divider. Eight held runs at tt, 0.5 mV of vctrl apart
   (scratch runs of the loop bench's held deck), scatter about their fitted line by 7.2, 18.8 and 59.4 ppm
   rms at 2.2, 3.3 and 4.4 ps, up to 123 ppm, and at 4.4 ps one pair of neighbours gives a gain of
   -17 ppm/mV against the line's 441. That is why the held runs of the earlier study at 3.3 and 4.4 ps did
   not converge, or stopped on a negative gain. A held run now reads the mean frequency over every run of 16
   OUT periods after 7.2 ns (``measure.span_frequency``). Each run spans a whole DIV period, so the
   divider's 100 ppm pattern drops out, and the seven runs of a held run average the edge noise: the same
   eight runs scatter by 0.8, 3.6 and 6.7 ppm rms, and the least gain between neighbours is 459, 451 and
   422 ppm/mV. The held runs of every point in the study below reached 30 ppm in two or three runs.

The held runs' first move of vctrl came from the table's gradient between levels.
   The first held run reads OUT 740 to 2190 ppm off 16 times REF, and its move towards the target took the
   ring table's gradient between the two levels around the lock voltage, which belongs to their midpoint.
   In the CI run at commit adde173 the second held run then landed at +31.2 ppm at tt and -35.4 ppm at ff,
   just outside the 30 ppm preset, so six of the twelve loop and step points (the loop bench at tt and ff
   and the step bench at ff, in both variants) took a third held run, 35,643 time points in all. The slope now comes from a cubic spline through the table, which
   reads band 8 at tt 1.0% steeper and band 15 at ff 0.45% flatter than the gradient, both towards the held
   runs' own secant. The second held run then lands at +17.5 ppm at tt and -26.7 ppm at ff (scratch runs of
   the loop bench, schematic).

The step limits come from a convergence study.
   ``make step-study`` runs, at tt, ss and ff, the loop bench's held runs, its run in lock with 20 cycles of
   lead-in, and the step bench's step run from the same held runs, at each step limit in its own process.
   The loop run is read again over the 20 cycles after lead-ins of 5, 10 and 15 cycles, which the same run
   holds. The bounds are those that the step must keep against half of it: 0.3 ps of static phase error,
   0.5 dB of spur, 0.5 ps of lock error and 1 point of model agreement. The runs at 1.1 to 4.4 ps with
   nominal wires, the loop runs with doubled wires at the steps chosen, and a check at ff with the held runs
   taken to 3 ppm are in the tables at the end of this section (schematic, scratch runs with the bench code
   of commit adde173, whose first move of vctrl still took the table's gradient). What they show, corner by
   corner:

   - tt: 2.2 ps is within every bound against 1.1 ps for the loop bench (static phase error +0.02 ps, spur
     -0.04 dB). 2.75 ps moves the static phase error by 0.39 ps, 3.3 ps the spur by 0.68 dB, and 4.4 ps the
     static phase error by 0.52 ps. The step bench at 4.4 ps moves its lock error by 0.05 ps and the
     agreement by 0.06 points against 2.2 ps.
   - ss: 3.3 ps is within the bounds for both benches against 1.65 ps (static phase error +0.05 ps, spur
     +0.09 dB, lock error -0.10 ps). With doubled wires the loop bench moves by +0.14 ps and -0.47 dB. At
     4.4 ps the spur moves by 0.87 dB and the lock error by 0.56 ps.
   - ff: no studied step meets every bound against half of it. 2.2 ps moves the loop bench's static phase
     error by 0.41 ps and its spur by 3.9 dB against 1.1 ps, and the step bench's lock error by 0.62 ps.
     At 3.3 and 4.4 ps OUT carries a tone of -82.6 and -80.3 dBc at REF, where 1.65 and 2.2 ps read -104.6
     and -105.0 dBc, and 4.4 ps reads a lock error of 13.1 ps against 8.9 ps.

   The benches therefore take their step by corner: the loop bench 2.2, 3.3 and 2.2 ps and the step bench
   4.4, 3.3 and 2.2 ps at tt, ss and ff. At ff both stay at the step that they had, and the misses against
   1.1 ps stand on the open-items list. Most of the loop bench's miss at ff is the start of its run in
   lock (below), while the step bench's is the step's own: with the held runs taken to 3 ppm its lock error
   at 1.65 ps reads 9.515 ps against 9.524 ps from 30 ppm, where 2.2 ps reads 8.882 ps either way.

The run in lock at ff carries its start into the static phase error.
   The loop bench's held runs stop within 30 ppm, and the run in lock then takes out what is left with one
   more move of vctrl and vc1. At ff the runs that stopped 27 to 29 ppm off read static phase errors of
   0.32 to 0.70 ps at steps of 1.1 to 1.65 ps, while the one that stopped 0.2 ppm off read 0.29 ps at
   2.2 ps, and at 1.1 ps the error still climbs by 0.25 ps over the 40 cycles. With the held runs taken to
   3 ppm at ff, 1.65 and 2.2 ps read 0.328 and 0.285 ps. Read from OUT over its first DIV periods, the ring
   in the run in lock starts -2 to +10 ppm off 16 times REF at ff, +9.8 ppm even after the held run that
   stopped 0.2 ppm off, so the run starts on a slow tail whose size follows the held runs' last error. At
   tt every step from 1.1 to 2.2 ps reads within 0.04 ps, from held runs 2 or 28 ppm off alike. Held runs
   taken to a few ppm would cost a third held run at most points. The start is left to the work on the
   ring bench's load, which aims to put the first held run within 300 ppm.

The lead-in follows the gap between the model's offset and the loop's.
   The run in lock starts at the model's static offset and settles to the loop's own. The gap is about
   1.7 ps at ss and under 0.3 ps at tt and ff, so a lead-in cut to the same length everywhere is set by ss.
   ``phase_swing`` must keep half of its margin at the chosen lead-in against 20 cycles. At ss and 3.3 ps,
   10 cycles leave a detrended swing of 0.131 ps with nominal wires and 0.141 ps with doubled wires, against
   0.112 and 0.108 ps allowed, and 15 cycles leave 0.057 and 0.046 ps. At tt and ff, 5 cycles leave at most
   0.067 ps against at least 0.101 ps allowed, in both variants. The loop bench's lead-in is therefore 15
   cycles at ss and 5 at tt and ff. Its drift check holds too: the largest drift over the measured cycles
   at those lead-ins is 0.32 ps.

Crowding costs a third of a point's CPU at two processes a core.
   ``make crowding`` runs the reference deck, a 3 ns held run of the whole IP at tt, alone and as 8 and 16
   copies at once on the eight cores here. A deck took 11.36, 12.03 and 14.74 CPU seconds. Up to one
   process a core the crowding costs 6%, and at two it costs 30%. CI runs both variants with ``-j`` set to
   the cores, so the load goes to about two processes a core while the spec checks run, and every bench
   point takes about 30% more CPU than alone. No point waits for a slot inside itself, so signoff's
   minutes still hold the point's own time.

The CI run at commit a1fae66 read the loop and step figures of b9ba946 within the study's bounds but one.
   With the steps, lead-ins and held runs above, both variants ended ``SIGNOFF PASS`` with every spec row
   met and every fault caught, in 37 minutes and 260 CPU minutes against 76 minutes and 531 CPU minutes at
   b9ba946 (``doc/bench_times.rst``). The whole-IP time points fell from about 1.32 million to 899,379. The
   figures against the CI run at b9ba946, nominal and doubled wires (schematic, and model for the
   agreement):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Point
        - b9ba946
        - a1fae66
        - Bound of the study
      * - ``lock_error_ps``
        - tt / ss / ff
        - 8.15 / 7.01 / 8.79 ps, doubled 8.62 / 7.35 / 10.17 ps
        - 8.11 / 6.91 / 8.88 ps, doubled 8.65 / 7.33 / 10.31 ps
        - 0.5 ps
      * - ``step_deviation_pct``
        - tt / ss / ff
        - 1.85 / 3.76 / 3.11%, doubled 1.87 / 4.29 / 3.55%
        - 1.87 / 3.81 / 2.74%, doubled 2.24 / 4.16 / 2.93%
        - 1 point
      * - ``static_phase_error_ps``
        - tt / ss / ff
        - 0.351 / 0.482 / 0.434 ps, doubled 0.214 / 0.754 / 0.120 ps
        - 0.233 / 0.480 / 0.244 ps, doubled 0.130 / 0.851 / 0.119 ps
        - 0.3 ps
      * - ``spur_dbc``
        - ss
        - -86.75 dBc, doubled -86.04 dBc
        - -86.99 dBc, doubled -87.01 dBc
        - 0.5 dB
      * - ``power_mw``
        - tt
        - 2.75 mW, doubled 2.751 mW
        - 2.75 mW, doubled 2.751 mW
        -
      * - ``bias_pp_uv``
        - tt / ss / ff
        - 3.2 to 12.3 uV
        - 5.80 / 12.64 / 3.08 uV, doubled 5.44 / 12.42 / 3.38 uV
        -
      * - ``phase_pp_detrended_ps``
        - tt / ss / ff
        - not printed
        - 0.071 / 0.057 / 0.028 ps, doubled 0.060 / 0.046 / 0.056 ps
        -

   The spur at ss with doubled wires moved by 0.97 dB, over the 0.5 dB bound. Its measured cycles now
   start five cycles earlier, and the settling's slow wander leaks into the spur's fit: in the study's
   doubled runs at ss the spur read 0.49 dB (3.3 ps) and 0.62 dB (1.65 ps) lower after 15 cycles than after
   20, and 3.3 ps read 0.47 dB lower than 1.65 ps after 20. The static phase error at ff moved by 0.19 ps,
   the start's share that the note above describes. The model agreement at ff with doubled wires moved by
   0.61 points, within its bound.

The step study's runs, with the time points and CPU minutes of each step's held runs and long runs:

.. include:: step_study.rst


Behavioural view
----------------

The view of the analog macro (``views/pudix_analog.sv``) runs the loop model's equations in Icarus on one
corner's block figures, and ``views/pudix_pll.sv`` joins it to the controller as an SoC would. Its cold
starts at tt, ss and ff and at 250, 262.5 and 275 MHz choose the model's band and trim at every point, and
lock at the model's lock time to within 1 ns (view and model, each with the RTL as the controller, scratch
runs of the nine points at commit f452c5e).

The view's ring started before the first REF edge.
   The wake-up process compares a scheduled tag with the latest one, and both start at 0, so the process
   woke at time zero and ran the ring for one reference period before the first REF edge, where the model
   starts it. At tt and 275 MHz every DIV edge then came 3.53 ns off the model's. Bands and trims still
   agreed, but lock came one lock window away from the model's at three of the nine points: 2.233 against
   2.350 µs at tt and 275 MHz, 2.456 against 2.584 µs at ss and 250 MHz, and 2.623 against 2.505 µs at ss and
   275 MHz (scratch runs before the fix). These are within the test's 10%, so the test alone did not show
   the fault. The wake-ups now wait for the first REF edge. DIV edges then agree with the model's within
   0.002 ps through the band search. The steps to vlo and vhi add up to 5.1 ps (at ss), because the model
   linearises the ring over 0.5 ns sub-steps and the view at every half cycle, and the closed loop takes
   that out again, to within 0.24 ps from 0.3 µs after it closes. No count changes.

The pins ``ref`` and ``force`` are SystemVerilog keywords.
   The macro's pin names from the netlist can't be declared as they stand under ``-g2012``, so the view
   declares them as escaped identifiers (``\ref`` and ``\force``, each ended by a space), and an instance
   connects them as ``.\ref  (ref_clk)``.

The controller's outputs change in the same time step as the REF edge.
   The model applies the outputs that a REF edge clocks from that edge on, while a view that read REF in
   the same time step would see the old ones. At the first cycle with ``pon`` high it would ignore the REF
   edge, and the detector would then pair each DIV edge with the next REF edge instead of the last. The view
   therefore takes every REF edge 1 fs late.

Integration
-----------

A slow REF edge clocks the detector on its falling edge as well.
   The reference-input runs of the detector at tt (schematic, ``make integration-figures``, run folder
   ``build/integration-reference``) give the same offsets and reset pulse at 40%, 50% and 60% duty with
   20 ps edges, and with 50 ps edges the rising offset grows from +0.51 to +3.85 ps. With 75 ps and with
   100 ps edges, at every duty tried, UP rises again about 90 ps after REF starts to fall and stays on until
   the next rising edge resets it (2.04 ns at 50% duty and 75 ps), so the pump adds a long UP pulse every
   cycle. The converter and latch nodes were not saved, so the cause inside the detector is not isolated,
   and the detector is unchanged. Until it is, REF must have edges of at most 50 ps (0 to 100%), which the
   reference-input table states.

The ring's supply pushing leaves little room for supply noise.
   With vctrl held at the model's lock voltage, the ring (with its V2I and bias) falls by 7.2 MHz for every
   millivolt of supply at tt, 3.9 MHz at ss and 10.2 MHz at ff (run folder ``build/integration-push``). The
   loop suppresses this only below its bandwidth, so a flat supply noise of about 8 nV/sqrt(Hz) at tt
   already adds 10% to the jitter estimate. Which of the bias generator, V2I and ring sets the pushing was
   not taken apart, and nothing is changed yet. The supply table gives the figures at every corner.

The supply table took the DC pushing for the pushing in the loop's band.
   The tolerated supply noise of 4.0, 6.8 and 2.8 nV/sqrt(Hz) at tt, ss and ff came from the DC pushing of
   -6.60, -4.02 and -10.23 MHz/mV, but most of that is the bias generator's ring current, which reaches the
   ring through the V2I's mirror-gate filter and stays below the loop's band. The supply_push bench now
   takes the pushing apart by block and composes it at each frequency from the DC runs, the steps up and
   down and the pole of an AC run of the generator and V2I with iring held (supply_push runs at commit
   c8e015f, schematic, at the model bench's lock states). The generator's supply gives -8.10, -7.73 and
   -10.23 MHz/mV at DC but at most 0.003 MHz/mV within 8 ns of a step, and the gate's pole sits at 25.9,
   18.0 and 40.5 kHz. Every supply together gives a fast part of +0.60, +2.37 and -0.81 MHz/mV, and the V2I
   and ring supply sets all of it. Through K(f) the jitter estimate grows by 10% at 44.2, 11.5 and 35.5
   nV/sqrt(Hz), and a 20 mV drift after calibration moves the ring by -3.30, -1.83 and -5.12%.

A pulse that rose in a rising edge's window was taken as that edge's pulse.
   In the detector bench's 400 ps REF run at tt, -40 °C (scratch run of this branch, schematic), UP rises
   on REF's first falling edge and stays on until the next DIV edge resets it. That reset ends while REF
   is still ramping, and UP rises again 117 ps after DN and stays on until the following DIV edge. A
   pairing by rise time alone took that pulse for the edge's own and read a rising offset of +116 ps. A
   pulse now pairs with an edge only when it rises and falls again within the edge's ramp and the 250 ps
   after it, and a pulse still on when the run ends counts as unpaired, so that point reads 2 unpaired UP
   pulses. The same re-firing during the ramp is the whole failure at ff with 400 ps edges, where UP rises
   again 52 ps after the first reset and no pulse starts on a falling edge. The detector is unchanged, and
   the input squaring stage is the fix for the double clocking itself.

Fine windows over the whole slow ramp doubled the detector bench's cost.
   The first 400 ps REF run held the 3 ps breakpoints from the start of each REF ramp, rising and falling,
   for the ramp and 200 ps more, over three cycles. It took 4711 time points against 1359 for one of the
   bench's held vctrl transients. The converter begins to switch only near the crossing, so each window now
   starts a quarter of the extra ramp time late and ends as long after the crossing as the bench's own, and
   the run times two cycles, which still show a pulse on the falling edge and the rising edge that it
   leaves without one. In a split run at tt, 25 °C (scratch run of this branch), the slow run took 0.27 CPU
   minutes against 0.22 for one held vctrl transient, 0.76 for the bench's three and 0.27 for its held
   pump-current runs. The reference-input runs use the same windows and two cycles, 2.9 to 4.3 CPU minutes
   a corner for the twelve cases.

At 200 ps REF edges the mismatch bench stops at its nominal run.
   With ``PUDIX_REF_EDGE=200e-12`` at tt (scratch run of this branch, schematic, run folder
   ``build/ref-edge-mismatch``), UP rises on REF's falling edge and stays on until the next DIV edge, so
   the second UP pulse does not overlap its DN pulse and the bench fails before the first seed, with one
   unpaired UP pulse on one of one falling edges. This is the double clocking of the reference-input table,
   and the bench gives no misalignment at 200 ps until the input squaring stage is in.

A slow REF edge moves the rising offset of the pulses that still pair.
   The reference-input runs on this branch give the first pulse's rising offset +5.68, +7.64 and +9.26 ps
   from its 20 ps value at 100, 200 and 400 ps edges at tt, +7.69 ps at 100 ps at ss (where every pulse
   pairs) and +16.1 ps at 400 ps, and +3.3 to +4.0 ps at ff, all without mismatch. The detector bench's 400
   ps run reads +7.66 to +9.73 ps at tt, +14.8 to +16.2 ps at ss and +3.3 to +5.7 ps at ff. The converter's
   delay follows its input slope, and DIV keeps its 20 ps edge, so the offset is REF's alone. The same
   squaring stage on REF and on DIV must take it out, beside the trip-point offset that the design review's
   R46 estimates.

REF edges of 200 ps on the squaring stages.
   ``make ref-edge-runs`` at commit a5f770f (schematic, nominal wires, on a host shared with the CI run)
   gives ``misalign_3sigma_ps`` of 10.03 ps at tt with 200 ps REF edges, against the 4 ps of the row and
   2.86 ps with 20 ps edges, and a static phase error of 8.95 ps at ss, within the 10 ps of the row but above
   the 3 ps aim (0.20 ps with 20 ps edges), with a spur of -79.5 dBc and 0.33 ps of phase-error peak to peak.
   Every pulse pairs, and the mean offset is the squaring stage's delay, which grows with REF's edge (Detector).
   The 200 ps figures stay an open item.

