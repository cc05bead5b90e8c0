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
          └──► ref_clk         pudix_ctrl: sequencer, band search, trim, lock detector ──► lock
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
       -40, 25 and 125 °C at every process corner for the oscillator, divider and detector rows
   * - Calibration
     - 16 oscillator bands by binary search on an FB4 count, and eight pump-current codes chosen from a gain count
   * - Lock detection
     - running sum of FB4 count errors over 32-cycle windows, with loss-of-lock and clock-stall detection
   * - Register interface
     - APB3, 16-bit data, 4-bit address, clocked by REF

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
     - pump-current trim, t0 least significant. Each code raises the pump current by about 1.21 times.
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

Register map
------------

Every register is 16 bits wide. An access to addresses 7 to 15 answers PSLVERR, reads 0 and changes nothing.
``doc/controller.rst`` describes the controller in more depth.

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
values in the registers. It holds ``pon`` low for 25 reference cycles while the bias generator settles. It then
opens the loop (``cp_en`` low), forces the C1 node to vmid and finds the band by a binary search on 32-cycle
counts of FB4, most significant bit first. It keeps whichever of the last two bands counts nearer 128, the
count of a ring at 16 times REF. Two 128-cycle counts at vlo and vhi then give the oscillator gain, and the controller picks the trim code
whose pump current brings the loop gain nearest its design value. Calibration fails (``cal_fail``) when the two
counts do not bracket the target.

The controller then releases the force switch, enables the pump and watches a running sum of (window count -
128) over 32-cycle windows. Lock is asserted once the sum has stayed within ±1 for four windows. After lock the
phase is checked at every reference cycle, and a phase of ±2 FB4 periods (the sum plus the count so far in the
window), a stopped REF or a silent FB4 sets ``lost``, and ``lock`` falls. With auto-recover set the controller
then calibrates again, and without it the loop stays closed and the lock detector starts over. A first
acquisition that has not locked within 24 windows ends in ``cal_fail``, so a reference outside the range ends in
lock or in ``cal_fail``.

In manual mode the controller drives the band and trim written to BAND and TRIM and closes the loop after the
bias wait, with no calibration. Clearing enable returns the controller to OFF with ``pon`` low.

Electrical characteristics
--------------------------

The sign-off status of these figures and the CPU time of each bench are in PUDIX verification.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

.. include:: datasheet_figures.rst
   :start-after: .. begin rows
   :end-before: .. end rows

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

.. image:: plots/reference_sweep.png

Loss-of-lock recovery
---------------------

A reference step that the locked band cannot follow shows how fast ``lock`` falls, ``lost`` is set, and the
loop locks again with auto-recover.

.. include:: recovery.rst

.. image:: plots/recovery.png

Temperature drift
-----------------

.. include:: datasheet_figures.rst
   :start-after: .. begin drift
   :end-before: .. end drift

Output clock
------------

.. include:: datasheet_figures.rst
   :start-after: .. begin output
   :end-before: .. end output

Random jitter by source
-----------------------

The jitter is a model estimate: ngspice has no periodic noise analysis, so the model bench takes the ring's
impulse sensitivity from charge kicks in one transient and each device's noise from ``.noise``, and shapes
each source by its own transfer to OUT. At ff most of the variance comes from the current that feeds the
ring, and the largest single source is the V2I's mirror-gate filter resistor (Rflt), not the loop filter's
R1. The table gives the model bench at ff, 250 MHz, with nominal wires, in the CI run at commit e33c42b
(model estimate on schematic blocks), which reads 3.09 ps in all.

.. list-table:: Jitter by source at ff, 250 MHz, 10 kHz to 100 MHz (model estimate)
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
     - Share of the variance
   * - mirror-gate filter resistor Rflt, into the ring current
     - 1.70
     - 30%
   * - ring devices, white noise
     - 1.34
     - 19%
   * - bias generator, ioff output
     - 1.25
     - 16%
   * - V2I PMOS half and its mirror
     - 1.20
     - 15%
   * - ring mirror (240 fins)
     - 0.92
     - 9%
   * - V2I NMOS half and its mirror
     - 0.69
     - 5%
   * - pump, gated by its on-time
     - 0.54
     - 3%
   * - loop filter R1
     - 0.46
     - 2%
   * - ring flicker, ioff diode and bypass switch
     - 0.15
     - 0.2%

Reference spur
--------------

.. include:: datasheet_figures.rst
   :start-after: .. begin spur
   :end-before: .. end spur

A floor read at one frequency can be too low. At ff the phase error of the run in lock still wanders by
about 0.8 ps over its 20 cycles (1.41 ps at most, 0.61 ps at least), at roughly a fifteenth of REF, and that
wander leaks into every fit: at 0.5, 1.0, 1.5 and 2.0 times REF it reads -76.6, -78.0, -85.6 and -87.9 dBc
(a scratch ``signoff sim`` of the loop bench at ff, commit 38fe721, schematic, whose figures equal the CI
run's). The ff spur of -78 dBc is therefore the settling wander and not a reference tone. The spur row is
judged at ss, where the floor reads -134 dBc.

Controller implementation
-------------------------

The controller's RTL is synthesised, placed and routed by the kit's stock OpenROAD flow with the script and
constraints in ``flow/``. The constraints time REF at 275 MHz and FB4 at 2 GHz, because calibration can drive
the ring well above its lock frequency. Note that the kit's slow Liberty is characterised at 0.63 V and 100 °C,
not at the IP's 0.665 V and 125 °C, so the slow-corner slack below is that of the kit's corner.

.. image:: plots/ctrl_layout.png

.. include:: datasheet_figures.rst
   :start-after: .. begin controller
   :end-before: .. end controller

What is not modelled
--------------------

* Reference noise. The reference is taken as noiseless, so the jitter estimate holds only the IP's own noise.
* Supply noise. Every run has an ideal supply, and no supply rejection is given.
* Extraction. Every figure is on the schematic with the estimated wire loads of ``ip/wires/`` (doubled on the
  detector and pump in the second run), and no layout of the analog macro is drawn or extracted.
* Random noise in transient. ngspice's devices are silent in transient, so random jitter is a model estimate
  from the ring's impulse sensitivity and ``.noise``, and the spur comes from a noiseless run.
* Mismatch beyond the detector. The fixed-seed mismatch run covers the detector and pump alone.
