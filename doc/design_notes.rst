Design notes
============

Each note is a design failure met while building the first loop, with its cause and its fix. The figures are
from the schematic, in the scratch and bench runs named.

Loop bring-up
-------------

We closed the loop first on behavioural blocks (``benches/behavioural``: an XSPICE oscillator and divider, a
flip-flop detector with a delayed AND, and a current-source pump) around the real loop filter, at tt with a
250 MHz reference. It settled from a 100 ps error to -3 ps in 60 reference cycles. The transistor blocks were
then put in one at a time, oscillator first (bias, V2I and ring), then the divider, the pump and the detector.

The whole IP has no operating point.
   ngspice found no operating point for the full deck (gmin and source stepping both failed), although each
   block bench converges on its own. The loop bench therefore starts from zero (``uic``) with the filter
   preset and one ring stage kicked, and gives the bias generator and the ring 10 ns before the detector is
   released. The held runs that align REF start the same way, so the alignment still holds.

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
   within 0.01 ps. Equal 16-fin pairs bring the worst to 5.04 ps (ss, 25 C). The rest moves with vctrl
   (about 3 ps between its ends), so the ``detector_skew`` row is still open.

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

Loop settling
-------------

Lock error of 23 ps after 20 settling cycles.
   From a 100 ps step the error crossed zero after seven cycles and undershot to -23 ps, then recovered at
   about 0.6 ps a cycle. The undershoot is the charge that C1 gathered during the step, which leaves with the
   filter zero (R1 C1 = 108 ns, 27 cycles). With 20 settling cycles the peak of the last 20 was 23.2 ps and
   the mean 19.2 ps (a scratch run of the loop bench at tt, with the earlier 24-fin UP steering pair). The
   bench now waits 40 cycles, and the tt run of ``signoff run`` at commit a8a1462 reads 11.7 ps peak and
   6.7 ps mean.

Slow-corner preset outside the control range.
   At ss, 125 C the held run gave 4.23 GHz for band 4 at vctrl 0.378 V, 5.7% above what the ring bench
   measures for the same band and voltage, so the corrected preset (0.115 V) fell below 0.15 V and the bench
   stopped. The cause is not found yet. The ring bench starts from an operating point, while the loop bench
   starts from zero, where the bias generator needs up to 36 ns to settle at ss against the 10 ns the bench
   allows.
