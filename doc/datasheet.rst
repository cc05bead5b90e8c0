PUDIX datasheet
===============

PUDIX is a 4 GHz integer-N clock multiplier that gives a data converter its sampling clock on an ASAP7 chip. It
multiplies a 250 to 275 MHz reference by 16 and drives 4.0 to 4.4 GHz into 20 fF. It is a type-II, third-order
charge-pump PLL with a fully differential current-mode-logic phase-frequency detector, in which UP and DN pass
through identical gates and identical pump drivers. The IP comes in two parts: the analog
macro ``pudix`` (hand-written SPICE in ``ip/``) and the controller ``pudix_ctrl`` (SystemVerilog in ``rtl/``),
which calibrates the oscillator band and the pump current after reset, watches lock and holds the registers.
PUDIX is a pre-layout design on the kit's predictive models: every figure in this datasheet comes from the
schematic, the loop model or the RTL.

Block diagram
-------------

Above the dashed line is the analog macro, below it the controller. The divider's FB4 tap (VCO/4) feeds the
controller's frequency counter, and DIV (VCO/16) closes the loop at the detector.

::

    REF ──┬──► cmos_to_cml ─┐                                          ┌──► clkbuf ──► OUT (20 fF)
          │                 ├─► CML PFD ═UP/DN═► cp ─► lpf ─► v2i ─► ring (3 stages, 4-bit band bank)
          │    cmos_to_cml ─┘   (mux, amps)      ▲      ▲      ▲       │
          │         ▲ DIV                     cp_amp  vref   ioff      │
          │         └────────── div16 (4 × tspc_div2) ◄────────────────┘
          │                          │ FB4     bias: pump reference, ring current, force levels
     ─ ─ ─│─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ │─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─
          │                          ▼          ▲ b0..b3, t0..t2, cp_en, force, vsel0, vsel1, pon
          └──► ref_clk         pudix_ctrl: sequencer, band search, trim, lock detector ──► lock, irq
                     APB3 ◄──► register block (APB3 slave, pclk is REF)

Features and operating conditions
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Value
   * - Process
     - ASAP7 predictive FinFET PDK (BSIM-CMG models), pre-layout
   * - Reference (REF)
     - 250 to 275 MHz, single-ended CMOS levels, converted to CML inside the macro
   * - Multiplication
     - 16, integer-N (four divide-by-2 stages)
   * - Output (OUT)
     - 4.0 to 4.4 GHz, single-ended CMOS levels, 20 fF load
   * - Supply (vdd)
     - 0.7 V ±5% (0.665 to 0.735 V)
   * - Temperature
     - -40 to 125 °C
   * - Corners
     - tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%), ff (0.735 V, -40 °C, R and C -20%), with
       -40, 25 and 125 °C at every process corner for the oscillator, divider and detector rows, and the
       oscillator and divider rows also at 0.665, 0.7 and 0.735 V at every process corner and temperature
   * - Calibration
     - 16 oscillator bands by binary search on an FB4 count, and eight pump-current codes chosen from a gain count
   * - Lock detection
     - running sum of FB4 count errors over 32-cycle windows, with loss-of-lock and clock-stall detection
   * - Register interface
     - APB3, 16-bit data, 4-bit address, clocked by REF
   * - Interrupt
     - level output ``irq`` on a loss of lock or ``cal_fail``, enabled by CTRL bit 3

Ports
-----

The analog macro's pins follow ``ip/pudix.sp``. Its control inputs are static CMOS levels that the controller
sets between calibration steps.

.. list-table:: Analog macro ``pudix``
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - ref
     - in
     - reference clock, 250 to 275 MHz
   * - out
     - out
     - output clock, 16 times REF, into 20 fF
   * - b0 to b3
     - in
     - oscillator band, b0 least significant. A higher code adds capacitance and lowers the frequency.
   * - t0 to t2
     - in
     - pump-current trim, t0 least significant. Each code raises the pump current by 1.18 to 1.26 times.
   * - cp_en
     - in
     - pump enable, low while the controller counts the oscillator with the loop open
   * - force
     - in
     - high connects the filter's C1 node and vctrl to the buffered force level
   * - vsel0, vsel1
     - in
     - force level, {vsel1, vsel0}: 00 vmid (VDD/2), 01 vlo (VDD/4), 10 vhi (3VDD/4)
   * - pon
     - in
     - low holds the detector in reset and bypasses the V2I mirror filter while the bias settles
   * - fb4
     - out
     - ring frequency divided by 4, to the controller's counter
   * - div
     - out
     - ring frequency divided by 16, the detector's feedback input
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

.. list-table:: Controller ``pudix_ctrl``
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ref_clk
     - in
     - REF, the controller's clock and the APB clock (pclk)
   * - rst_n
     - in
     - asynchronous reset, active low, synchronised inside each clock domain
   * - fb4
     - in
     - from the macro's fb4
   * - psel, penable, pwrite
     - in
     - APB3 control
   * - paddr[3:0], pwdata[15:0]
     - in
     - APB3 address and write data
   * - prdata[15:0], pready, pslverr
     - out
     - APB3 read data, ready (low while the synchronised reset is asserted) and error (addresses 7 to 15)
   * - band[3:0]
     - out
     - to b3 to b0
   * - trim[2:0]
     - out
     - to t2 to t0
   * - cp_en, force_en, vsel[1:0], pon
     - out
     - to cp_en, force, vsel1 and vsel0, and pon
   * - lock
     - out
     - high in lock. It leaves a flop clocked by FB4, so a receiver in another domain must synchronise it.
   * - irq
     - out
     - interrupt, high while ``lost`` or ``cal_fail`` is set and CTRL bit 3 (``irq_enable``) is set. It
       comes from REF-domain flags.

Pin loads and drive
-------------------

Every input of the macro ends on transistor gates, all of them 20 nm long. The table gives the gate fins
that each pin between the macro and the controller reaches, with the devices named as in the netlists of
``ip/`` (the instance inside ``pudix``, then the device), and the load at which the controller's flow
times each of its outputs. It is generated from the netlists. The transistor benches drive each input
from an ideal level through 200 Ω.

.. include:: pin_loads.rst

b3, pon and b2 are the heaviest outputs, with 288, 168 and 144 fins, and the route is most of every other
load. The gate figure holds drain and source still, so an inverter's input (the squaring inverters on pon
and REF) sees somewhat more while its output swings against it. REF and DIV each end on a CMOS-to-CML
converter of their own, ``Xdetector.Xref`` and ``Xdetector.Xdiv``, which squares its input first in an
inverter of 36 NMOS and 48 PMOS SLVT fins, sized so that its trip-point mismatch stays small at slow REF
edges. Reference input gives the capacitance of both pins.

The three outputs are driven by inverters inside the macro, and each expects the load in the table.

.. list-table:: Outputs of ``pudix``
   :header-rows: 1
   :widths: 10 50 40

   * - Pin
     - Driven by
     - Load
   * - out
     - ``Xbuffer``, the last of four tapered inverters: Nn4 (32 NMOS LVT fins) and Np4 (44 PMOS LVT fins)
     - 20 fF, the converter's clock input. Output clock gives the edges and duty cycle into it.
   * - fb4
     - ``Xdivider.Xs2``, the output inverter Np5 and Nn6 (2 RVT fins each). The same net clocks the third
       divider stage, ``Xdivider.Xs3``, inside the macro.
     - 1 fF, the controller's FB4 input, as in every bench
   * - div
     - ``Xdivider.Xdivbuf``, the last of four tapered inverters after the divider's last stage: Nn4 (32
       NMOS LVT fins) and Np4 (44 PMOS LVT fins). The same net is the detector's feedback input inside the
       macro.
     - none. The benches leave it unconnected.

A load on FB4 beyond the benches' 1 fF slows the edges that clock both the controller's counter and the
divider's third stage. The controller's fb4 port is the root of its FB4 clock tree, so the controller is
placed beside the macro, with the wire and the first buffer of that tree near 1 fF. DIV is for
observation only, because a load on it slows the detector's feedback edge and moves OUT against REF.

Supply
------

The macro has one supply pin, vdd, and one ground, vss, for every block inside it: the detector, the pump
and its replica amplifier, the filter switches, the bias generator, the V2I, the ring, the divider and the
output buffer. There is no separate analog supply and no power-down. The bias generator runs whenever vdd
is up, and the ring oscillates even while ``pon`` is low. The control inputs swing between vss and vdd, so
the controller runs from the same 0.7 V as the macro, or its outputs pass level shifters.

The tables give the supply current of each block, the ring's supply pushing by block, and the flat
supply-noise density that adds 10% to the random jitter. Supply noise is not modelled otherwise, and every
other figure in this datasheet comes from a run with an ideal supply. Power gives the same blocks in mW.

The ring follows the supply along two paths. The V2I and the ring follow it within a few nanoseconds, and
that part is not filtered. The bias generator's ring current, which falls with vdd by design, reaches the
ring through the V2I's mirror gate filter, whose pole near 18 to 41 kHz keeps it out of the loop's band. The
pushing at a supply frequency is therefore the fast part plus the slow part through that pole, and the
tolerated density is taken through it. At ss the fast part (+2.2 MHz/mV) sets it, and about 12.4 nV/rtHz of
flat noise from 10 kHz to 100 MHz adds 10% to the jitter there. vdd must therefore come from a filtered or
regulated supply of its own, which an SoC's shared digital rail does not give.

The DC pushing matters for a calibrated loop. The controller calibrates once, and the loop must then hold
its band over the temperature range while the supply drifts. The least room of the band that the controller
chooses, before any drift, is about 0.67% at ss, 4.5% at tt and 9.4% at ff (the temperature room table below,
at the 1 MHz/mV bound, with that bound's 0.46 to 0.48% added back), and the DC pushing of -4.09, -7.79 and
-9.56 MHz/mV moves the ring by 0.097, 0.185 and 0.239% for each millivolt. A calibrated loop therefore holds
about 7 mV of drift after calibration at ss, 24 mV at tt and 39 mV at ff over the whole temperature range. A
larger drift needs a new calibration (a write of CTRL, or auto-recover after ``lost``). The band bank spans
the whole supply range at every process, so a calibration at any supply in 0.665 to 0.735 V finds a band
(Behaviour across the supply range). The target of at most 1 MHz/mV at DC and at the tones is not met in
this release.

.. include:: supply.rst

Reference input
---------------

REF is a single-ended CMOS clock from 250 to 275 MHz. It has two loads: the macro's ref pin, where a
CMOS-to-CML converter of its own (``Xdetector.Xref``) makes the detector's differential clock, and the
controller's ref_clk, which clocks the sequencer and the APB registers. Both are fed from one source, so
that the controller counts the same reference that the loop locks to.

The table gives the duty cycle and the edge rates that REF must keep, the capacitance of the REF and DIV
pins from the netlist, and what the noiseless reference of every run means in numbers. The random jitter
in this datasheet is that of the IP alone, and the phase noise of the reference adds to it.

.. include:: reference_input.rst

The benches judge the IP with 20 ps REF edges, and the tables below give what a slower edge costs. The first inverter of REF's converter stays near its trip point for longer on a slow edge, so the
converter's delay grows with the edge while DIV's converter keeps its fast edge. The loop lines up the two
converters' outputs, so REF's pin then leads DIV and OUT by that growth. The offset is the same in every
part, and the locked loop holds it with no net pump charge, so it moves REF against OUT but leaves the UP and
DN pulses aligned and the spur where it was. What does vary from part to part is the first inverter's trip
point, whose offset becomes a timing offset in proportion to the edge time. The trip point also follows vdd,
so a slow edge turns supply noise into jitter, while the 20 ps edge of DIV's converter gives almost none.

.. include:: ref_edge.rst

The controller has no time base other than REF, so it cannot tell a wrong reference from a right one, and
it locks to any REF that some band reaches at 16 times. The logic bench's cold starts at 240 and 290 MHz at
tt, ss and ff end in lock or in ``cal_fail`` and never in a false lock (RTL against the model, CI run at
commit 16140a8).

Register map
------------

Every register is 16 bits wide. An access to addresses 7 to 15 answers PSLVERR, reads 0 and changes nothing.
The Controller document describes the sequencer, the lock detector and the registers in more depth.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 8 10 54

   * - Address
     - Register
     - Bits
     - Access
     - Reset
     - Field
   * - 0
     - CTRL
     - 0
     - RW
     - 1
     - enable
   * - 0
     - CTRL
     - 1
     - RW
     - 1
     - auto-recover: calibrate again after loss of lock
   * - 0
     - CTRL
     - 2
     - RW
     - 0
     - manual: drive BAND and TRIM as written, with no calibration
   * - 0
     - CTRL
     - 3
     - RW
     - 0
     - irq_enable: drive ``irq`` while ``lost`` or ``cal_fail`` is set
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
     - 0
     - RO
     - 0
     - lock
   * - 3
     - STATUS
     - 1
     - W1C
     - 0
     - lost, sticky
   * - 3
     - STATUS
     - 2
     - RO
     - 0
     - cal_fail
   * - 3
     - STATUS
     - 3
     - W1C
     - 0
     - timeout, sticky: a count whose FB4 echo did not return
   * - 3
     - STATUS
     - 7:4
     - RO
     - 0
     - sequencer state: 0 OFF, 1 BIAS, 2 SEARCH, 3 GAIN_LOW, 4 GAIN_HIGH, 5 RELEASE, 6 TRACK, 7 LOCKED, 8 FAIL
   * - 3
     - STATUS
     - 11:8
     - RO
     - 0
     - running sum of the lock detector, two's complement
   * - 3
     - STATUS
     - 14:12
     - RO
     - 0
     - windows held since the last restart of the sum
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
     - 3:0
     - RW
     - 5
     - log2 of the band-search window in REF cycles, held to 4 to 8
   * - 6
     - WINDOW
     - 7:4
     - RW
     - 7
     - log2 of the gain window, held to 4 to 8
   * - 6
     - WINDOW
     - 11:8
     - RW
     - 5
     - log2 of the lock window, held to 4 to 8
   * - 6
     - WINDOW
     - 15:12
     - RW
     - 8
     - settling wait before each count, in REF cycles (a write of 0 gives 1)

Operation
---------

After ``rst_n`` is released the controller runs a cold start by itself, with REF running and the reset
values in the registers. It holds ``pon`` low for 88 reference cycles while the bias generator and the V2I filter settle. It then
opens the loop (``cp_en`` low), forces the C1 node to vmid and finds the band by a binary search on 32-cycle
counts of FB4, most significant bit first. It keeps whichever of the last two bands counts nearer 128, the
count of a ring at 16 times REF. Two 128-cycle counts at vlo and vhi then give the oscillator gain, and the controller picks the trim code
whose pump current brings the loop gain nearest its design value. Because the gain rises with vctrl, the
difference of the two counts (D) is corrected to the gain where the counts predict that the loop will lock:
D + 6/16 (512 - (c_lo + c_hi)/2), with 512 the count of a ring at 16 times REF in 128 cycles. For example
counts of 480 and 526 (D = 46) predict a lock above the middle of the span and give 49.375. Calibration fails (``cal_fail``) when the two
counts do not bracket the target.

The controller then releases the force switch, enables the pump and watches a running sum of (window count -
128) over 32-cycle windows. Lock is asserted once the sum has stayed within ±1 for three windows. After lock the
phase is checked at every reference cycle, and a phase of ±2 FB4 periods (the sum plus the count so far in the
window), a stopped REF or a silent FB4 sets ``lost``, and ``lock`` falls. With auto-recover set the controller
then calibrates again, and without it the loop stays closed and the lock detector starts over. A first
acquisition that has not locked within 24 windows ends in ``cal_fail``, so a reference outside the range ends in
lock or in ``cal_fail``.

In manual mode the controller drives the band and trim written to BAND and TRIM and closes the loop after the
bias wait, with no calibration. Clearing enable returns the controller to OFF with ``pon`` low.

Power-up and reset
------------------

The macro has no enable of its own, and the controller holds it in a safe state while ``rst_n`` is low.
The IP is brought up in this order.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Step
     - Condition
     - Why
   * - 1
     - vdd within 0.665 to 0.735 V, with ``rst_n`` low
     - The bias generator and the ring start with the supply, and the reset holds the pump off with the C1
       node forced to vmid.
   * - 2
     - REF running within 250 to 275 MHz
     - REF clocks the controller and is the loop's reference.
   * - 3
     - ``rst_n`` high, after at least two REF cycles low
     - The cold start begins by itself with the reset values of the registers.

While ``rst_n`` is low the controller drives band 8, trim 4, ``cp_en`` low, ``force`` high with vsel at
vmid, and ``pon`` low. The ring then runs open loop at band 8 with the C1 node at VDD/2, the detector is
held in reset, and ``lock`` is low.

``rst_n`` is asynchronous, and its fall clears every flop at once without a clock. Each clock domain has a
two-flop reset synchroniser that releases on the second edge of its own clock after ``rst_n`` rises (REF
for the sequencer and the registers, FB4 for the counter). The shortest ``rst_n`` pulse is two REF cycles
(8 ns at 250 MHz), the depth of the REF synchroniser. Until the second REF edge after the release the
register block answers with wait states (``pready`` low), so an early access is held, not dropped.

The cold start then runs as in Operation. In the CI run at commit 16140a8 (model with the RTL, nominal
wires) lock was asserted, with the phase error within 20 ps, 2.34 to 2.58 µs after the release at tt, ss and
ff and at 250, 262.5 and 275 MHz. The ``lock_time`` row allows 3 µs.

The same cold start has been run once on transistors. The whole IP at tt starts from power-up, with the
supply ramped from zero over 10 ns and REF at 262.5 MHz. The controller's own RTL runs in ngspice's
``d_cosim`` under Icarus, clocked by REF and counting FB4 through input bridges of 20 ps, and each of its
outputs reaches its pin through the routed controller's buffer (BUFx2) and 17.3 fF of route. The run goes
on after ``lock`` rises until the phase error has stayed within 20 ps and moved by at most 1 ps over 20
REF cycles. It chose the model's band and trim, asserted lock 2.580 µs after the release against the
model's 2.579 µs, and read every count within one FB4 edge of the model's. The tables compare it with the
model's cold start with the RTL at the same corner and reference, and its last 20 cycles with the loop
bench's run in lock at the same reference. That run was made on the band bank before the present one, with
a 5.1 fF unit and a 46.5 fF fixed load, and it has not been repeated on the present bank.

.. include:: cold_start.rst

.. figure:: plots/cold_start_tt.png

   Cold start at tt with a 262.5 MHz reference: vctrl, the band code, force and lock, and the phase error
   once the loop is closed, on transistors against the model. make cold-start, scratch run of the working
   tree at 4001875, nominal wires (schematic with the RTL, and the model with the RTL).

A missing or wrong clock ends in a known state. The REF-cycle counts below follow from the RTL with the
reset value of WINDOW, and are counted from the release.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Condition
     - What the controller does
     - STATUS
   * - REF absent at the release
     - The REF synchroniser does not release, so the controller stays in reset and OUT runs open loop at
       band 8. The APB does not answer, since its clock is REF. The cold start begins at the second REF
       edge once REF starts.
     - not readable
   * - REF outside 250 to 275 MHz
     - The search ends at band 0 or 15, and the gain counts at vlo and vhi do not bracket the target. When
       a band does reach 16 times REF, the loop locks there instead.
     - ``cal_fail`` within about 520 REF cycles (2.1 µs at 250 MHz), or lock
   * - REF in range, no lock
     - A first acquisition that has not locked within 24 lock windows gives up, with the loop open.
     - ``cal_fail`` within about 1300 REF cycles (5.2 µs at 250 MHz)
   * - FB4 silent from the release
     - Each count whose FB4 echo does not return within 8 cycles reads 0 and sets ``timeout``, so the gain
       counts cannot bracket the target. The logic bench's case with FB4 held low from reset reaches
       ``cal_fail`` within 3 µs and never asserts lock.
     - ``timeout`` and ``cal_fail``
   * - REF stopping after lock
     - The FB4 watchdog drops ``lock``. Once REF runs again the REF domain sees the stall and sets ``lost``,
       and with auto-recover the controller calibrates again. The logic bench's case with REF stopped for
       1 µs drops ``lock`` within 100 ns and locks again within 3 µs of the restart.
     - ``lost``

Output before lock
------------------

OUT runs whenever vdd is up, and it is a clock for the converter only while ``lock`` is high. Before lock it
follows the calibration. It runs at band 8 with the C1 node at vmid during reset and the bias wait, at each
trial band of the search at vmid, at the chosen band with C1 at vlo and then at vhi for the gain counts,
and then through the pull-in of the closed loop. After a loss of lock with auto-recover it goes through the
same search again. The table gives the range that OUT sweeps during the band search at every corner.

.. include:: output_before_lock.rst

The tuning curves at tt show where each band lies against the output range.

.. figure:: plots/tuning_tt.png

   Ring frequency against vctrl for each of the 16 bands at tt, 25 °C, with the 4.0 to 4.4 GHz output
   range shaded. Ring bench tuning table at tt, 25 °C and 0.7 V in the nominal sign-off run of the CI run
   at commit 8c348df (schematic).

The SoC passes OUT to the converter through a glitch-free clock gate of its own, such as an integrated
clock-gating cell, whose enable is ``lock`` synchronised to the gated clock. ``lock`` leaves a flop clocked
by FB4 inside the controller, so it is asynchronous to the SoC's OUT tree and needs two flops on the gate's
side. When ``lock`` falls the gate closes two OUT cycles later, after the synchroniser. By then OUT may already
be off frequency, because a slip is seen only once the phase has moved by two FB4 periods (Loss-of-lock
recovery gives how soon ``lock`` falls).

::

        pudix (analog macro)                      SoC
       ┌────────────────────┐ out           ┌─────────────────────┐
       │                    ├────────┬─────►│ CK              GCK ├──► converter clock
       └────────────────────┘        │      │  glitch-free gate   │
                                     │  ┌──►│ EN                  │
                                     │  │   └─────────────────────┘
                                    ┌▼──┴────────────┐
       ┌────────────────────┐       │ two flops      │
       │ pudix_ctrl         ├─lock─►│ clocked by out │
       └────────────────────┘       └────────────────┘

Programming
-----------

Software runs PUDIX through the APB registers. Each sequence below lists its accesses in order, with values
in hexadecimal, and a read names the bits that it waits for. Every sequence keeps WINDOW at its reset value.

Cold start
~~~~~~~~~~

The cold start needs no access at all, since it begins by itself at the release of ``rst_n``. Software
only enables the interrupt and waits for the result.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Access
     - Register
     - Value
     - Why
   * - write
     - CTRL
     - 0x000B
     - keeps enable and auto-recover and sets ``irq_enable``. The calibration that is running goes on.
   * - read
     - STATUS
     - until bit 0 (lock) or bit 2 (``cal_fail``)
     - lock comes within 3 µs, and ``cal_fail`` within about 1300 REF cycles
   * - read
     - BAND, TRIM, GAIN
     -
     - the band and trim that the calibration chose, and the count difference vhi - vlo from which, with the
       counts' mean, the trim was chosen

Manual band and trim
~~~~~~~~~~~~~~~~~~~~

Manual mode drives the band and trim written to BAND and TRIM and closes the loop with no calibration. A
read of BAND or TRIM returns the code driven now, so it shows a written code only once manual is set.
Manual mode is entered from a stopped loop.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Access
     - Register
     - Value
     - Why
   * - write
     - CTRL
     - 0x0000
     - stops the loop. The sequencer goes to OFF, ``pon`` falls and the C1 node is forced to vmid.
   * - write
     - BAND
     - band, 0 to 15
     - stored, and driven once manual is set
   * - write
     - TRIM
     - trim, 0 to 7
     - stored, and driven once manual is set
   * - write
     - CTRL
     - 0x0005
     - enable and manual. After the bias wait the C1 node is held at vmid for the settling wait, and the
       loop then closes at the written codes.
   * - read
     - STATUS
     - until bit 0 (lock)
     - Manual mode has no acquisition limit and never sets ``cal_fail``, so software bounds the wait. The
       24 lock windows of the automatic mode (3.07 µs at 250 MHz) are a good bound.

A manual band or trim change while the loop is locked is driven at once. It clears ``lock``, forces the C1
node again for the settling wait and restarts the lock detector, as after a calibration, and ``lock`` returns
when the loop has pulled in at the new code (0.52 µs after a one-band step at tt, 262.5 MHz, in the logic
bench, model with the RTL). It does not set ``lost``, so ``irq`` stays low. Writing the code already driven
changes nothing. A
step of one band moves OUT by 2.7 to 6.7% (the band ranges under Temperature drift), which the loop pulls in.
A band that does not reach 16 times REF never locks.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Access
     - Register
     - Value
     - Why
   * - write
     - BAND or TRIM
     - new code
     - driven at once. ``lock`` falls and the lock detector starts over.
   * - read
     - STATUS
     - until bit 0 (lock)
     - ``lock`` returns once the loop has pulled in

Recovery from cal_fail
~~~~~~~~~~~~~~~~~~~~~~

After ``cal_fail`` the sequencer stays in FAIL with the loop open, at the band that the search found and
with the C1 node at vmid. It leaves FAIL only when enable is cleared or on a reset.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Access
     - Register
     - Value
     - Why
   * - read
     - STATUS, BAND
     - bit 2 (``cal_fail``), bits 7:4 at 8 (FAIL)
     - A band of 0 or 15 points to a reference outside the ring's reach, and ``timeout`` (bit 3) to an
       FB4 that did not run.
   * - write
     - CTRL
     - 0x0000
     - back to OFF, which clears ``cal_fail``
   * - write
     - STATUS
     - 0x000A
     - clears ``lost`` and ``timeout``
   * - write
     - CTRL
     - 0x000B
     - a new cold start, once REF is in range
   * - read
     - STATUS
     - until bit 0 (lock) or bit 2 (``cal_fail``)
     - as for the cold start

A pulse on ``rst_n`` does the same, with every register back at its reset value.

Loss of lock
~~~~~~~~~~~~

With auto-recover (CTRL bit 1, the reset value) the controller calibrates again by itself after a loss of
lock.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Access
     - Register
     - Value
     - Why
   * - read
     - STATUS
     - bit 1 (``lost``), on ``irq`` or by polling
     - ``lock`` has fallen, and the controller is calibrating again
   * - read
     - STATUS
     - until bit 0 (lock)
     - In the Loss-of-lock recovery table lock is asserted again 1.77 to 2.16 µs after the reference step.
   * - write
     - STATUS
     - 0x0002
     - clears ``lost``, and ``irq`` falls

Without auto-recover (CTRL at 0x0001 or 0x0009) the loop stays closed at the same band and trim, and the
lock detector starts over. Lock returns when the band still reaches 16 times REF. Otherwise software starts
a new cold start.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Access
     - Register
     - Value
     - Why
   * - read
     - STATUS
     - bit 1 (``lost``), on ``irq`` or by polling
     - ``lock`` has fallen, and the loop is tracking at the same codes
   * - read
     - STATUS
     - bit 0 (lock), for up to 24 lock windows
     - lock returns if the band still holds the loop
   * - write
     - CTRL
     - 0x0000, then 0x0009
     - a new cold start when lock has not returned. In the Loss-of-lock recovery table the loop without
       auto-recover stays in TRACK with vctrl at a rail.
   * - write
     - STATUS
     - 0x0002
     - clears ``lost``, and ``irq`` falls

A new loss of lock in the same cycle as a clear of ``lost`` wins, so the flag stays set.

Interrupt
---------

The controller has one interrupt output, ``irq``. It is a level, high while the sticky ``lost`` flag or
``cal_fail`` is set and CTRL bit 3 (``irq_enable``) is set. ``irq_enable`` resets to 0, so ``irq`` stays
low until software sets it. ``irq`` falls when ``lost`` has been cleared and ``cal_fail`` is gone, or when
``irq_enable`` is cleared. It is made from REF-domain flags, so an interrupt controller on another clock
synchronises it.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cause
     - Set by
     - Cleared by
   * - ``lost`` (STATUS bit 1)
     - a loss of lock after ``lock`` was asserted: a phase of two FB4 periods, a stopped REF or a silent FB4
     - a write of 1 to STATUS bit 1
   * - ``cal_fail`` (STATUS bit 2)
     - gain counts that do not bracket the target, or no lock within 24 windows of a first acquisition
     - a write of 0 to CTRL bit 0 (enable), or ``rst_n``

``timeout`` (STATUS bit 3) does not drive ``irq``. A silent FB4 during calibration ends in ``cal_fail``,
which does.

Electrical characteristics
--------------------------

The sign-off status of these figures and the CPU time of each bench are in PUDIX verification.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

.. include:: datasheet_figures.rst
   :start-after: .. begin rows
   :end-before: .. end rows

.. include:: datasheet_figures.rst
   :start-after: .. begin detector
   :end-before: .. end detector

The lock transient shows the loop on transistors and the model pulling in a 100 ps phase step.

.. figure:: plots/lock_tt.png

   Phase error after a 100 ps phase step at tt with a 250 MHz reference, transistors against the model,
   and vctrl of the transistor run. Step bench at tt in the nominal sign-off run of the CI run at commit
   da0ba87 (schematic and model).

Power
-----

.. include:: datasheet_figures.rst
   :start-after: .. begin power
   :end-before: .. end power

Behaviour across the reference range
------------------------------------

The controller's own cold starts over the whole reference range show the band and trim that it chooses and the
loop that results at each point.

.. include:: reference_sweep.rst

The trim must also hold when a gain count reads one FB4 edge off. The table below repeats the 1 MHz sweep
with the vhi count forced one count high and one count low.

.. include:: count_sweep.rst

.. figure:: plots/reference_sweep.png

   Cold starts over the reference range at tt, ss and ff: band and trim, lock voltage, lock time,
   bandwidth, phase margin and random jitter. Model bench's block figures and noise spectra in make
   reference-sweep at commit 563340e, nominal wires (model with the RTL, jitter an estimate).

Behaviour across the supply range
---------------------------------

The bias generator's ring current falls as vdd rises (Supply), so the whole band bank moves by about a fifth
at ff between 0.665 and 0.735 V. The ring bench's range, overlap and divider rows hold at 0.665, 0.7 and
0.735 V at every process and temperature (Electrical characteristics), and the controller's cold starts at
both ends of the supply range follow. A supply that moves after calibration is a separate matter, which
Supply and Temperature drift cover.

.. include:: supply_sweep.rst

At ss and 0.735 V the cold starts come closest to the lock-time row. There the phase error settles within
20 ps well after ``lock`` is asserted: at 125 °C and 250 and 251 MHz, ``lock`` rises at 2.752 and 2.869 µs
and the error settles at 2.834 and 2.998 µs (the same block figures, model with the RTL).

Loss-of-lock recovery
---------------------

A reference step that the locked band cannot follow shows how fast ``lock`` falls, ``lost`` is set, and the
loop locks again with auto-recover.

.. include:: recovery.rst

.. figure:: plots/recovery.png

   Reference step from 250 to 310 MHz at tt, with and without auto-recover: vctrl, band and trim, lock and
   ``lost``. Block figures of the logic bench at tt, by ``make recovery`` at commit 317a7c4 (model with the
   RTL).

Temperature drift
-----------------

.. include:: datasheet_figures.rst
   :start-after: .. begin drift
   :end-before: .. end drift

The table above takes the band with the most room at each output frequency. The controller's own choice
can hold less, so the logic bench replays it: the RTL calibrates at one end of the temperature range, the
model's blocks move to the other end while the loop is locked, and the supply then drifts by 20 mV either
way at the 1 MHz/mV pushing target. The table below gives the least room of the band that the controller
chose over 250 to 275 MHz in 1 MHz steps. The measured DC pushing is larger than that bound, and Supply
gives the drift that a calibrated loop holds with it.

.. include:: temperature_room.rst

Output clock
------------

.. include:: datasheet_figures.rst
   :start-after: .. begin output
   :end-before: .. end output

Random jitter by source
-----------------------

.. include:: datasheet_figures.rst
   :start-after: .. begin jitter
   :end-before: .. end jitter

The phase noise by source at ff gives the same sources against offset frequency. Below about 1 MHz the bias
generator, Rflt and the pump set it; around the loop's bandwidth the ring's own devices and its mirror do.

.. figure:: plots/phase_noise_ff.png

   Locked phase noise at ff, -40 °C, by source. Model bench at ff in the nominal sign-off run of the CI run
   at commit da0ba87 (model estimate from the ISF and ``.noise``, reference noiseless). The same plot at ss
   is ``plots/phase_noise_ss.png``, from the same run.

Reference spur
--------------

.. include:: datasheet_figures.rst
   :start-after: .. begin spur
   :end-before: .. end spur

A floor read at one frequency can be too low. In a scratch ``signoff sim`` of the loop bench at ff at commit
38fe721 (schematic), the phase error of the run in lock still wandered by about 0.8 ps over its 20 cycles
(1.41 ps at most, 0.61 ps at least), at roughly a fifteenth of REF, and that wander leaked into every fit:
at 0.5, 1.0, 1.5 and 2.0 times REF it read -76.6, -78.0, -85.6 and -87.9 dBc, so the ff spur of -78 dBc
was the settling wander and not a reference tone. In the CI run at da0ba87 the phase error at ff drifts by
0.33 and 0.44 ps over the 20 cycles with nominal and doubled wires, and the spur reads -99.0 and -96.9 dBc
over floors of -108.7 and -104.3 dBc. The spur row is judged at ss, where it reads -82.2 and -82.6 dBc over
floors of -105.2 and -103.8 dBc, 23 and 21 dB under the spur.

Controller implementation
-------------------------

The controller's RTL is synthesised, placed and routed by the kit's stock OpenROAD flow with the script and
constraints in ``flow/``. The constraints time REF at 275 MHz and FB4 at 2 GHz, because calibration can drive
the ring well above its lock frequency. Note that the kit's slow Liberty is characterised at 0.63 V and 100 °C,
not at the IP's 0.665 V and 125 °C, so the slow-corner slack below is that of the kit's corner.

.. figure:: plots/ctrl_layout.png

   Routed controller on the kit's ASAP7 cells. Flow bench in the nominal sign-off run of the CI run at
   commit c8f9dbf (RTL placed and routed by OpenROAD, drawn by ``flow/plot_layout.py``).

.. include:: datasheet_figures.rst
   :start-after: .. begin controller
   :end-before: .. end controller

Views
-----

An SoC team gets these views of PUDIX.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - View
     - Where
     - Contents
   * - transistor netlists
     - ``ip/``
     - hand-written SPICE of every block, one subcircuit a file, with ``pudix`` in ``ip/pudix.sp`` and
       the wire estimates in ``ip/wires/``, for ngspice with the kit's BSIM-CMG models
   * - controller RTL
     - ``rtl/``
     - SystemVerilog, with ``pudix_ctrl`` as the top level
   * - behavioural model of the analog macro
     - ``views/pudix_analog.sv``
     - SystemVerilog model of ``pudix`` for top-level simulation, with ``views/pudix_pll.sv`` as the top
       level
   * - routed controller
     - the flow bench's run folder (``make flow``)
     - the layout on the kit's ASAP7 cells (``6_final.gds`` and ``6_final.odb``) and its extracted
       parasitics (``6_final.spef``), built from ``rtl/`` and ``flow/``

PUDIX is pre-layout, so some views do not exist yet. There is no GDS of the analog macro, no netlist
extracted from a layout of it, and no Liberty model of the macro. The SoC's timing and floorplan take the
macro's pins from Pin loads and drive.

What is not modelled
--------------------

* Reference noise. The reference is taken as noiseless, so the jitter estimate holds only the IP's own noise.
  Reference input gives the assumption in numbers.
* Supply noise. Every sign-off run has an ideal supply. Supply gives the pushing and the noise density that
  adds 10% to the jitter, and supply noise is not modelled beyond that.
* Extraction. Every figure is on the schematic with the estimated wire loads of ``ip/wires/`` (doubled on the
  detector and pump in the second run), and no layout of the analog macro is drawn or extracted.
* Random noise in transient. ngspice's devices are silent in transient, so random jitter is a model estimate
  from the ring's impulse sensitivity and ``.noise``, and the spur comes from a noiseless run.
* Mismatch beyond the detector. The fixed-seed mismatch run covers the detector and pump alone.
