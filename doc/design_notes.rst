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

Loop settling
-------------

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
   * - band, trim, cp_en, force_en, vsel, pon
     - ref
     - 1818 ps
     - static levels to the analog blocks, with half a REF period for the wire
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

Model
-----

Reduced ring table at ss.
   The block bench measures every band at both ends of the control range and takes the curve's shape from
   band 0 at nine levels. At tt it matches a full sixteen-by-nine table within 0.19% (0.27% with its shorter
   windows). With the V2I filter and the new ring reference, the bands' shapes at ss part from band 0's by up
   to 0.36% (0.58% with the short windows), against the 0.3% aim. The test stays in as a listed miss. The
   transistor benches correct the lock voltage by their own held runs, so the miss moves only the model's
   lock voltage.

Mismatch
--------

Misalignment just over the row.
   With the LVT steering pairs the mismatch bench read 3.97 ps (the absolute mean plus 3 sigma of the rising
   edges), but those pairs missed ``detector_skew``. The RVT pairs meet ``detector_skew`` and leave a
   systematic -1.86 ps on the falling edges at VDD/2 (UP current falls before DN), so the bench reads 4.08 ps
   (falling edges, mean -1.72 ps, sigma 0.79 ps) against 4 ps. A 24-fin DN pair halved that offset at tt but
   gave 6.84 ps of ``detector_skew`` at ss, 125 C, and was taken out. Sizing the steering pairs moves the rise
   edges along with the fall edges, so the remedy probably lies in where the identical drivers' outputs cross.
   The row is open.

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
   of the loop bench at ff at commit 38fe721, whose figures equal the CI run's). The floor is not mended
   yet. Taking it as the largest fit over several frequencies between the harmonics (0.5, 1.5 and 2.5 times
   REF), or removing the wander before the fit, would show the ff spur as under its floor. The spur row is
   judged at ss, where the floor reads -134 dBc.

