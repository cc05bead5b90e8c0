# PUDIX

PUDIX is a 4 GHz integer-N clock multiplier that gives a data converter its sampling clock. It takes a 250 to
275 MHz reference, multiplies it by 16 and delivers 4.0 to 4.4 GHz into 20 fF. It is a type-II, third-order
charge-pump PLL on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -40 to 125 °C, and it is a pre-layout
design: every figure here comes from the schematic or from the loop model.

Its detector is a fully differential current-mode-logic phase-frequency detector. UP and DN pass through
identical gates and reach the pump through identical drivers, and its reset pulses are short and concurrent.
The pump is not symmetric in the same way: its UP pair is PMOS and its DN pair NMOS, and the DN current
used to hand over later than UP at the falling edges. The reset now reaches each slave latch's qn output
before its qp output, which centres the falling edges (+0.14 ps at tt and VDD/2, schematic, the detector
notes in the design notes), and the devices that UP or DN owns alone are twice as wide at the same current
density, which narrows the mismatch. A start-up multiplexer in the reset path holds the detector in reset
until `pon` rises. At 0.7 V the latches are tailless: a resistor tail feeds a two-level stack of clock and
data pairs under PMOS loads.

Each input converter squares its own input with two inverters ahead of its differential pair, the same
cell on REF and on DIV, so a REF edge of up to 400 ps (0 to 100%) no longer clocks the detector on its
falling edge. The first inverter (36 and 48 SLVT fins) is sized so that its trip-point mismatch stays
small at a slow edge, and the divider drives DIV through a copy of the output buffer, so that REF and DIV
reach their converters with like edges. The bias generator's force buffer runs only while `force` is high,
and `vref` is held at VDD/2 while it is off, because with the force switch open the buffer used to
oscillate at 4 to 5.5 GHz and its tone reached the pump currents. A 500 fF bypass on the pump's reference
line takes up the charge that the DN edges couple into their mirror gates, so that line holds within 11 µV
in lock (loop bench, schematic, CI run at 156d932).

```
 REF ─► cmos_to_cml ─┐                                    ┌──► clkbuf ─► OUT (20 fF)
                     ├► CML PFD ═UP/DN═► cp ─► lpf ─► v2i ─► ring (3-stage, 4-bit band bank)
 DIV ─► cmos_to_cml ─┘   (mux, amps)        ▲              │
  ▲                                          │              ▼
  └──── div16 (4 × tspc_div2, DIV buffer) ◄──┼───────────── ring outputs
                    │ FB4 (VCO/4)            │
                    ▼                        │
              pudix_ctrl (SystemVerilog, REF clock): band, trim, cp_en, force, vsel, pon, lock
                                             │
                                bias: pump reference, ring current, buffered force levels
```

The controller `rtl/pudix_ctrl.sv` runs the cold start by itself after reset: 88 reference cycles with `pon`
low for the bias, a binary band search by FB4 count with the C1 node forced to VDD/2, a gain count at VDD/4 and
3VDD/4 that picks the pump trim for the gain where the two counts predict lock (codes in steps of 1.18 to
1.26), then it closes the loop and watches lock with a
running sum of count errors, checked at every reference cycle once locked. An APB3 register block gives
manual band and trim, auto-recover, the status and a level interrupt (`irq`) on `lost` or `cal_fail`.
`views/pudix_analog.sv` is a behavioural SystemVerilog view of the analog macro for top-level simulation,
and `doc/datasheet.rst` is written for the engineer who integrates the IP.

## Results

Each figure below names its bench and says whether it comes from the schematic (ngspice on the transistor
netlists) or from the model (the edge-by-edge loop model on block figures that the same bench measured on the
schematic at that corner, with the RTL as the controller). They come from the two sign-off runs of a CI run
(`.ci/run`, which runs `make test`) in a fresh clone at commit da0ba87 with an empty HOME, with nominal wire
loads and with the detector and pump wire loads doubled (`-D wires=double`). The tt, ss and ff columns hold
the nominal run, and the last column the doubled run's worst point. `doc/datasheet.rst` gives every point of
both runs, and `doc/wire_margins.rst` gives the margin of each point in both.

| Row | Limit | tt | ss | ff | Doubled wires, worst | Bench, source |
|---|---|---|---|---|---|---|
| lowest reachable output | at most 4.0 GHz | 2.33 to 2.86 GHz | 1.85 to 2.23 GHz | 3.11 to 3.87 GHz | 3.87 GHz (ff, 0.665 V, 125 °C) | ring, schematic, at -40, 25 and 125 °C and at 0.665, 0.7 and 0.735 V |
| highest reachable output | at least 4.4 GHz | 5.43 to 5.85 GHz | 4.56 to 4.80 GHz | 6.68 to 7.30 GHz | 4.56 GHz (ss, 0.735 V, 125 °C) | ring, schematic, nine points a corner |
| least band overlap | at least 3% | 8.17 to 20.4% | 4.09 to 15.8% | 10.8 to 26.0% | 4.09% (ss, 0.665 V, 125 °C) | ring, schematic, nine points a corner |
| divider slips at band 0, top of vctrl | 0 | 0 | 0 | 0 | 0 | ring, schematic, nine points a corner, up to 7.30 GHz |
| UP/DN skew of the pump currents | at most 4 ps | 1.24 to 2.83 ps | 1.29 to 1.98 ps | 3.03 to 3.49 ps | 3.47 ps (ff, 125 °C) | pfd, schematic, three temperatures, trim 4, vctrl at 0.15 V, VDD/2 and VDD-0.15 V |
| misalignment, mean + 3σ of 40 seeds, at the controller's trim codes | at most 4 ps | 3.22 ps (trim 3) | 3.34 ps (trim 5; 3.31 ps at trim 6) | 3.26 ps (trim 1) | 3.49 ps (ss, trim 5) | mismatch, schematic, vctrl at VDD/2 |
| UP pulses unpaired with 400 ps REF edges | 0 | 0 | 0 | 0 | 0 | pfd, schematic, three temperatures |
| closed-loop bandwidth, after trim | 7 to 13 MHz | 9.64 to 10.8 MHz | 9.70 to 9.83 MHz | 10.7 to 11.5 MHz | 9.55 MHz (tt) and 11.4 MHz (ff) | model, at 250, 262.5 and 275 MHz |
| phase margin | at least 55° | 68.8 to 68.9° | 68.3 to 68.4° | 66.8 to 67.5° | 66.7° (ff) | model, three references |
| cold start to lock | at most 3 µs | 2.46 to 2.71 µs | 2.60 to 2.71 µs | 2.46 to 2.58 µs | 2.71 µs (tt and ss) | model with the RTL, three references |
| random jitter, 10 kHz to 100 MHz | at most 5 ps at ss (stretch 4 ps) and 1.5 ps at every corner (stretch 1.0 ps) | 1.25 ps | 1.22 ps | 1.24 ps | 1.24 ps at ss, 1.26 ps at tt | model estimate from the ISF and `.noise`, with the detector's and divider's edge noise |
| lock after a 100 ps step, last 20 of 60 cycles | at most 20 ps | 8.42 ps | 6.25 ps | 5.65 ps | 8.87 ps (tt) | step, schematic |
| static phase error, run started in lock | at most 10 ps | 0.58 ps | 1.53 ps | 0.44 ps | 1.52 ps (ss) | loop, schematic |
| detrended peak-to-peak phase error in lock | at most 0.2 ps | 0.144 ps | 0.150 ps | 0.076 ps | 0.185 ps (ss) | loop, schematic |
| bias generator outputs in lock, peak to peak | at most 20 µV | 4.56 µV | 7.52 µV | 3.06 µV | 7.54 µV (ss) | loop, schematic |
| reference spur, with the run's floor | at most -35 dBc (stretch -40) | -87.5 dBc, floor -96 (not a row) | -82.2 dBc, floor -105 | -99.0 dBc, floor -109 (not a row) | -82.6 dBc, floor -104 (ss) | loop, schematic, noiseless run |
| power of the analog blocks in lock | at most 12 mW | 2.76 mW | 2.30 mW (not a row) | 3.50 mW (not a row) | 2.77 mW (tt) | loop, schematic |
| step response, model against transistors | at most 20% | 2.79% | 6.37% | 2.40% | 7.33% (ss) | step, schematic and model |
| logic bench failures, cases, unknown outputs | 0, at least 6, 0 | 0, 89, 0 | | | 0, 89, 0 | logic, RTL against the model on every corner's block figures and at both supply ends |
| controller flow: routing violations, derate | 0, at least 5% | 0, 5% | | | the same | flow, OpenROAD on the RTL |
| controller setup and hold slack, slow and fast Liberty | at least 0 | 0.036 and 0.051 ns slow, 0.183 and 0.022 ns fast | | | the same | flow, OpenSTA on the routed layout with its extracted parasitics |

Both runs meet every spec row, 33 of 33 with the controller's four slew and capacitance rows, and ended
`SIGNOFF PASS` with their planted faults caught: four in the nominal run (detector, pump, ring and input
squaring) and five in the doubled run (detector, pump, input squaring, the controller's lock fault and the
flow fault). The lock check passes in both. `misalignment` now holds at each pump trim code that the
controller picks at the corner (3 at tt, 5 and 6 at ss, 1 at ff over 250 to 275 MHz). The stretch rows `jitter_stretch` and `spur_stretch` are met, and
`jitter_next` (1.0 ps at every corner) is missed at every corner. Both runs are made without `--release`,
because `signoff/pending` still lists open items, so PUDIX is not released: the reset pulse's design window,
the ring's supply pushing (-7.79, -4.09 and -9.56 MHz/mV at DC at tt, ss and ff at the lock states, and
2.2 MHz/mV at ss at 1 and 10 MHz supply tones, against 1 MHz/mV, with four recorded attempts at a
supply-independent ring reference and one at the V2I's fast pushing, none in the design), the temperature and
supply room of a calibrated loop at the measured pushing, the `jitter_next` row, R1's jitter budget at ff,
the V2I and ring power budget, the step limit at ff, where no coarser step met the convergence study's
bounds, the benches' CPU budgets, the CI run's CPU against its aim, the ring reference's mismatch and the
fine range at ss.

The pump's steering pairs have 44 RVT fins a device. At turn-off the DN current's channel cuts in the top of
dnp's fall, about 4.5 ps ahead of UP's at ss, and the feedthrough of each vctrl-side gate edge then carries
the current's lower part until the edge ends. At 44 fins that feedthrough stays above half of Icp at every
trim code up to 6 at every corner (about 40 µA at ss), so the UP and DN currents cross half of Icp at the
ends of their gate edges at every code that the controller picks, and the reset reaches qn a little ahead of
qp (a 2-fin rstn pull-up in the reset amplifier and an LVT rn device in the latches), which centres the
falling edges. The pairs' source nodes set the turn-on at the ends of the control range, where
`detector_skew` reads 3.49 ps at ff, 125 °C and vctrl 0.15 V (design notes, Mismatch).

The CI run at da0ba87 took 60 minutes and 427 CPU minutes on eight cores, and its reference deck took 16.0 CPU
seconds against 15.5 in the CI run at 8c348df (64 minutes and 442 CPU minutes). The mismatch bench runs a
second trim code at ss, 8.8 CPU minutes at that point against 4.6 to 4.9 at tt and ff. The CI run at 8c348df
had grown from the CI run at e19634e (43 minutes and 285 CPU minutes) with the work that the locked limits ask
for: the ring rows at three supplies (27 points a variant against 9, and the ring fault at all 27) and
`misalignment` at three corners.
`doc/bench_times.rst` gives the CPU minutes and the whole-IP time points of every point.
The loop and step benches take their step limit by corner from a recorded convergence study (2.2, 3.3 and
2.2 ps for the loop bench and 4.4, 3.3 and 2.2 ps for the step bench at tt, ss and ff), the loop bench's
lead-in is 5, 15 and 5 cycles, and the held runs read the ring from every run of 16 OUT periods, so that
every point needs two held runs. Together these cut the whole-IP time points from about 1.32 million to
899,379 (design notes, CI cost). The ring decks now run at the whole IP's 10 Gohm shunts and the held runs
start with `pon` high, so the first held run reads +558, +204 and -100 ppm at tt, ss and ff in the loop
bench, against -1347 to -2193 ppm before, and the second within 16 ppm everywhere (design notes,
Oscillator).

The ring and its feed run at three times the current of the CI run at a1d84f3, with the V2I's tuning halves at
a mirror of 4.125 and a mirror gate filter of 100 kohm and 60 pF, which took the jitter estimate from 2.50,
2.54 and 3.28 ps to 1.20, 1.15 and 1.39 ps at tt, ss and ff (CI run at a1fae66; 1.20, 1.23 and 1.38 ps in this
run) and the analog power at tt from 1.73 to 2.75 mW (design notes, Oscillator). The controller's bias wait
grew from 25 to 88 reference cycles for the larger filter, and lock is now asserted after three lock windows
instead of four, so the slowest cold start over 250 to 275 MHz in 1 MHz steps takes 2.795 µs (ss, 271 MHz), at
least 205 ns inside the 3 µs row (`make reference-sweep` at commit 7848a6d, model with the RTL; design notes,
Controller).

The ring's band bank reaches 4.0 to 4.4 GHz at both ends of the supply range. The bias generator's ring
current falls as vdd rises, and at ff that lifts the whole bank by about a fifth from 0.735 to 0.665 V, so
the bank's unit is 7.4 fF (5.1 fF before) and its fixed load 45 fF (46.5 fF). At ff, 0.665 V and 125 °C
band 15 now reaches down to 3.87 GHz, where it reached no output of the range at all, and the widest band
step is 6.7% (ss, 0.7 V, -40 °C). The controller's cold starts over 250 to 275 MHz at 0.665 and 0.735 V at
every process and at -40, 25 and 125 °C all lock within 3 µs, the slowest at 2.998 µs (ss, 0.735 V, 125 °C,
251 MHz; `make supply-sweep` at commit 563340e, model with the RTL on block figures of the schematic at each
point). The wider steps cost room over temperature at ss: the least room of the controller's band there is
0.19% against 1.36% before, at the 1 MHz/mV drift bound (`make temperature-sweep` at 8c348df; design notes,
Oscillator).

The wire loads reach only the detector and pump, so the ring rows are the same in both runs. The detector's
reset pulse, which is not a row, spans 35.6 ps (ff, -40 °C, nominal) to 83.2 ps (ss, 125 °C, doubled wires)
against the 36 to 80 ps of its design target, which the open items list. The static phase error, 3.03, 4.80 and 0.39 ps at tt, ss and
ff in the CI run at c8f9dbf before the squaring stages, is 0.58, 1.53 and 0.44 ps in this run, and the phase
error no longer swings at ff, where the force buffer's tone used to beat with REF's harmonics.

The pfd bench's run with 400 ps REF edges (0 to 100%, 40% duty) pairs every UP pulse with a REF rising edge
at all nine points in both runs. The squaring stage's delay grows with REF's edge, so a slow REF edge moves
REF against DIV at the pins. That offset is the same for every part, and the locked loop takes it up with no
net pump charge, so `misalignment` and the static phase error are judged at the benches' 20 ps edge. The
datasheet's REF-edge table (`make ref-edge-table`, scratch runs of the working tree at 6895ecf, schematic)
gives what a slow edge costs: a REF-pin offset of +5.86, +8.42 and +3.85 ps at 200 ps against 20 ps at tt,
ss and ff, with a spread of 0.51 to 0.52 ps sigma over 40 seeds of the first inverter, a supply sensitivity
of 0.12 to 0.15 ps/mV, and at ss a spur of -89.3 dBc with a static phase error of 7.84 ps that is the
converter's offset, once the loop starts at it.

The controller's calibration has also been run once on transistors (`make cold-start`, a scratch run of the
working tree at 4001875, schematic with the RTL in ngspice's `d_cosim`): the whole IP at tt from power-up
with REF at 262.5 MHz and each controller output through the routed controller's buffer. It chose band 6
and trim 3 as the model did, asserted lock 2.580 µs after the release of `rst_n` against the model's
2.579 µs, read each of its six counts within one FB4 edge of the model's count for the same code, and over
its last 20 cycles held the phase error at -0.11 ps with 0.17 ps of drift (the loop bench's run in lock
at the same reference: -0.40 ps). It took 178 CPU minutes on one core. That run was made on the band bank
before the present one and has not been repeated.

In lock every output of the bias generator holds within 20 µV peak to peak at every corner in both runs:
the largest, `iref`, reads 3.8 to 10.5 µV (0.20 to 1.12 mV in the CI run at a5f770f, before the pump's
reference line had its bypass), and the V2I's filtered mirror gate moves by 0.46 to 0.99 µV. The phase
error's detrended peak to peak over the measured cycles (`phase_swing`) is 0.042 to 0.115 ps in both runs.
With the trend kept it is 0.11 to 0.49 ps, the largest at tt, where five cycles of lead-in leave the
settling's slow tail in the measured cycles, and the drift check (1 ps) holds at every point. The loop
bench places REF by the lag of its pin that each held run measures (about 1 to 1.4 ps behind its source)
and takes out the last held run's frequency error before the run in lock. What the figures still hold is
the loop settling from the model's offset to its own, which differ by up to 1.8 ps at ss (design notes,
Loop settling), and at ff a tail that follows the last held run's error (design notes, CI cost).

The model's block figures come from short block benches that the model bench runs on the schematic at the same
corner. The controller chose band 6, 4 and 4 at tt for 250, 262.5 and 275 MHz, all at trim code 3, and the
transistor benches take their codes from the same calibration at 250 MHz. The loop bench's run starts within
30 ppm of 16 times REF and, after its lead-in, drifts by at most 0.49 ps over its 20 measured cycles at
every corner in both runs. The jitter and the spur are estimates of a noiseless design: the
reference, the supply and the layout are not modelled (the datasheet gives the reference and supply noise
that would add 10% to the jitter).

The plots in `doc/plots/` are drawn from bench outputs. `tuning_tt.png` comes from the ring bench's tuning
table at tt, 25 °C and 0.7 V (schematic) in the nominal sign-off run of the CI run at commit 8c348df
(`python3 -m pudix.plots.tuning`), and `phase_noise_ff.png` and `phase_noise_ss.png` from the model bench at ff
and ss (model estimate) and `lock_tt.png` from the step bench at tt (schematic and model), in the nominal
sign-off run of the CI run at commit da0ba87 (`pudix.plots.phase_noise` and `pudix.plots.lock` on its folders).
`reference_sweep.png` comes from `make reference-sweep` at commit 7848a6d (model with the RTL, on the model
bench's block figures), `recovery.png` from the block figures of
`tests/cases` at tt, ss and ff by `make recovery` at commit 317a7c4 (model with the RTL), and `ctrl_layout.png`
from the flow bench's routed layout in the nominal sign-off run of the CI run at c8f9dbf.
`cold_start_tt.png` is the transistor cold start at tt of `make cold-start` at 4001875, on the band bank
before the present one.

## Tools

The project needs these on the machine. Only `make setup` installs anything (the Python packages).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 with OSDI | every circuit simulation |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/ngspice/7nm_*.pm`, `models/osdi/bsimcmg.osdi`) |
| Icarus Verilog 13 (`/usr/local/bin/iverilog`) | the controller under cocotb, its reset test, and the routed controller's gate-level run in lock for its power |
| Yosys with `read_slang` | the controller's synthesis check (no latch) |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and OpenSTA | the controller's layout on the kit's ASAP7 cells (`flow/`), and its timing at the slow and fast Liberty |
| `$PYTHON_EXE` with the klayout module | the picture of the routed controller (`flow/plot_layout.py`) |
| Python 3 with numpy, scipy, matplotlib, pytest, cocotb | bench scripts, the loop model, measurements, plots, tests (`requirements.txt`) |

## Use

On a fresh machine with the tools above, two commands do everything, the Python packages included (the
bench and plot targets run `make setup` first):

    make lock-plot    # the loop at tt on transistors after a 100 ps phase step, and its plot
    make test         # the open items, then the unit tests beside signoff run with nominal and with doubled wire loads

`make lock-plot` is the main job. It runs the step bench at tt (`signoff sim signoff/pudix.toml step
--corner tt`): the block figures of `tests/cases` (or the block benches, when the netlists no longer give
their digest) and the controller's cold start on the model give the band, trim and lock voltage, held runs
set vctrl, and the whole IP then runs 60 reference cycles on transistors after a 100 ps phase step. `pudix.plots.lock` draws the transistor and model responses and vctrl into
`build/plots/lock_tt.png`, from the run folder `build/signoff/pudix-nominal.sim.step`. The step bench at
tt runs at a 4.4 ps step limit and took 11.7 CPU minutes in the CI run at 8c348df.

`make test` took 60 minutes of wall time and 427 CPU minutes on eight cores in the CI run at commit
da0ba87 (Bench times, `doc/bench_times.rst`). It first runs a fixed reference deck alone (`make
reference-deck`, a 3 ns held run of the whole IP at tt) and prints its CPU seconds, which time the host. It
then runs the two sign-off runs side by side on one pool of
cores (`signoff run signoff/pudix.toml -D wires=nominal` and `-D wires=double`, each with `-j` of every
core), and fails when either fails, with the unit tests beside them. Both runs plant the detector, pump and
input squaring faults, since those blocks carry the doubled wire loads. The ring, controller and flow faults cannot reach the wire loads, so each is planted in one run: the
ring fault in the nominal run, the controller and flow faults in the doubled run, which gives every fault two
of signoff's jobs on eight cores. No bench sets a time limit: every transient is bounded by its count of time
points, and detailed routing by its passes. On 2 cores the same work needs at least 221 minutes. CI runs `.ci/run`, which installs the Python packages and runs
`make test`.

The bench targets run one bench at one corner through `signoff sim`, with the temperatures and supplies of its rows, and
leave it in `build/signoff/pudix-WIRES.sim.BENCH`. They take `CORNER` (`tt` by default, or a list such as
`CORNER=tt,ss`) and `WIRES` (`nominal` by default, or `double`). Both are checked before signoff starts,
because signoff empties the bench's run folder before it reads the corner. The corners are read from
`signoff/pudix.toml` and the files it includes, and the wire variants are the files in `ip/wires`. A wrong
name stops make at once with the valid names and leaves the last run's folder as it was:

    $ make pfd CORNER=nokit
    CORNER=nokit: signoff/pudix.toml has no corner 'nokit'. Its corners are tt, ss, ff.

signoff prints a bench's figures when the bench ends. While it runs, the long benches write a line as each
run starts to the point's `command.log`, which can be followed with, for example,
`tail -f build/signoff/pudix-nominal.sim.step/spec/step/tt/command.log`.

The plot targets draw into `build/plots`. `PLOTS=doc/plots` redraws the plots that the documents include
(`make lock-plot PLOTS=doc/plots`), and `make recovery PLOTS=doc/plots`, `make reference-sweep PLOTS=doc/plots` and
`make supply-sweep PLOTS=doc/plots` also rewrite their tables in `doc/`.

The times below are CPU minutes unless a wall time is given, from the CI run at commit 16140a8 (Bench
times) unless the last column names another source. A bench target runs the points of one corner, one ngspice process a point.

| Target | Runs | Time | Source of the time |
|---|---|---|---|
| `make setup` | `pip install -r requirements.txt` | 4 s of wall time with the packages installed | measured here |
| `make signoff-nominal` | `signoff run` with nominal wire loads and the detector, pump, input squaring and ring faults | 227, and 63 minutes of wall time | CI run at 8c348df, beside the doubled run |
| `make signoff-double` | `signoff run -D wires=double`, with the detector, pump, input squaring, controller and flow faults | 215, and 60 minutes of wall time | CI run at 8c348df, beside the nominal run |
| `make signoff` | both sign-off runs | 442 | CI run at 8c348df |
| `make pending` | prints the open items of `signoff/pending` | none | |
| `make check-args` | checks `CORNER` and `WIRES` alone | 0.5 s of wall time | measured here |
| `make ring` | oscillator bench: every band at both ends of vctrl and divider slips at -40, 25 and 125 °C and at 0.665, 0.7 and 0.735 V, and at the corner's own supply the supply pushing at the band nearest 4.2 GHz (DC, fast from a 10 mV step up and down, the mirror gate's pole, and K at 1 and 10 MHz composed from them) | 1.38 to 1.66 a point at the corner's own supply and 0.84 to 1.08 at the others, 9 points | CI run at 8c348df, both variants |
| `make pfd` | detector bench: UP and DN pump current pulses and their skew | 0.72 to 1.22 a point, 3 points | |
| `make mismatch` | 40 mismatch seeds of the detector and pump at VDD/2, at each trim code that the controller picks at the corner (3 at tt, 5 and 6 at ss, 1 at ff) | 4.6 to 8.8, the most at ss with two codes | CI run at da0ba87 |
| `make model` | block benches, cold starts at three references, loop figures, jitter | 5.1 to 5.9 | CI run at 8c348df |
| `make loop` | the IP on transistors started in lock: static phase error, spur, power, bias ripple, phase swing | 9.4 to 10.3 | CI run at 8c348df |
| `make step` | the IP on transistors after a 100 ps step, against the model | 11.6 to 19.6 | CI run at 8c348df |
| `make blocks` | the block figures that the model reads | 3.25 at tt | measured here, commit e68c8d3 |
| `make filter` | force levels on the loop filter | 1.4 at tt, ss and ff, and 84 s of wall time | measured here, working tree at 0cbcaf3 with the cells as loads |
| `make generator` | the bias generator from power-up, with the pump, replica amplifier and V2I as its loads, with `force` high and low at three temperatures, every internal node, and the force buffer's loop margin at each level | 7.6 to 7.8 at tt, ss and ff | measured here, working tree at 0cbcaf3 |
| `make logic` | the controller's cocotb scenarios on the model (89 cases, with the temperature cases' supply drift and room and the cold starts at both supply ends), and the Icarus reset test | 1.61 to 1.63 | CI run at 8c348df |
| `make flow` | the controller's OpenROAD flow and OpenSTA at the slow and fast Liberty, and its power at the typical Liberty with the activity of a gate-level Icarus run of the routed netlist in lock | 15.0 | measured here, commit 71f8f10, with the host at a load of 8 |
| `make ctrl-layout` | draws the routed controller that `make flow` leaves | none | |
| `make cases` | the block bench at the twelve points of `tests/cases` (nine with nominal wires, two of them at the far supply ends, and tt, ss and ff with doubled wires), side by side | twelve `make blocks` | |
| `make tuning-plot` | `make ring` at tt, 25 °C and 0.7 V, then `tuning_tt.png` | as one point of `make ring` | |
| `make lock-plot` | `make step` at tt, then `lock_tt.png` | as `make step` at tt, 11.7 | CI run at 8c348df |
| `make phase-noise-plot` | `make model` at ss, then `phase_noise_ss.png` | as `make model` | |
| `make plots` | the three plots above | the sum of the three | |
| `make reference-sweep` | cold starts over the reference range at every corner, on the model bench's figures | the model bench at three corners, then 6.3 for the sweep | measured here, commit 563340e |
| `make supply-sweep` | the block bench at 0.665 and 0.735 V at every process and at -40, 25 and 125 °C, then the controller's cold starts over 250 to 275 MHz in 1 MHz steps on each point's figures, into `doc/supply_sweep.rst` with `PLOTS=doc/plots` | 18 `make blocks` beside each other two at a time, then 22.5 for the 468 cold starts | measured here, commit 563340e |
| `make count-sweep` | the specification's reference range again at every corner with the vhi gain count forced one count high and one low beside each nominal cold start, into `doc/count_sweep.rst` with `PLOTS=doc/plots` | the reference sweep's model bench run when it is missing, then three cold starts a point, 5.73 | measured here, commit 563340e |
| `make noise-check` | the free-running ring with its V2I and bias at the model bench's tt lock state, with the feed's and the ring's white noise as seeded sources, against the jitter estimate's free-running phase noise for those sources at 1 and 10 MHz, into `build/noise_check.md` | 49.9 to 50.1 a run, three runs side by side | measured here, commit 78dbb86 |
| `make integration-figures` | the datasheet's reference-input, supply and OUT-before-lock tables: the detector with REF edges of 20 to 400 ps at 40 to 60% duty at tt, ss and ff, the ring's supply pushing by block at DC, after steps and composed at 1 and 10 MHz at three corners, and `make loop` at tt | 2.9 to 4.3 a corner for the reference inputs, 1.7 to 2.0 a corner for the pushing, about 17 for the loop bench, and the sweep first if it is missing | reference inputs measured on the branch that added them, pushing measured here at commit c8e015f, loop bench from Bench times |
| `make ref-edge-runs` | the mismatch bench at tt and the loop bench at ss with 200 ps REF edges (`PUDIX_REF_EDGE=200e-12`), in `build/ref-edge-mismatch` and `build/ref-edge-loop`, then their `misalign_3sigma_ps` and `static_phase_error_ps`; a figure that a run does not print fails the target | as `make mismatch` and `make loop` | |
| `make gate-capacitance RUN="..."` | the gate capacitance per fin of each device type on the kit's cards at tt, into `flow/gate_capacitance.json` | 0.02 | scratch run of the working tree at 6895ecf |
| `make pin-table` | the datasheet's pin table (`doc/pin_loads.rst`) and the controller's per-pin loads (`flow/pin_loads.sdc`), from the netlists in `ip/` and the gate capacitance | none | |
| `make ref-edge-table` | REF's converter alone at six REF edges and three duties, 40 first-inverter seeds and a 10 mV supply step each way at tt, ss and ff (`make ref-edge-converter`), the loop bench at ss with 200 ps REF edges (`make ref-edge-loop`) and the same loop started at the converter's offset (`make ref-edge-start`), then `doc/ref_edge.rst` | 5.6 to 5.7 a corner for the converter, 6.1 and 6.8 for the two loop runs | scratch runs of the working tree at 6895ecf, beside a CI run |
| `make cold-start RUN="..."` | the whole IP on transistors at tt from power-up with the controller's RTL in ngspice's `d_cosim` (Icarus), REF at 262.5 MHz, to 20 settled cycles after lock or 4 µs, beside the loop bench's run in lock at the same reference (`make cold-start-runs`), then `doc/cold_start.rst` and `cold_start_tt.png` against the model's cold start (`make cold-start-report`, with `PLOTS=doc/plots` for the committed ones) | 178 for the cold start on one core (3.7 CPU seconds a simulated nanosecond), 7.4 for the loop run | scratch run of the working tree at 4001875 |
| `make supply-tone` | the ring bench's pushing point at one corner (`CORNER`, tt by default), then 1 and 10 MHz tones of 5 and 2 mV on every supply for 2 µs from the operating point, read by a lock-in over the last microsecond against the composed pushing, into `build/supply_tone_CORNER.txt` | 26.9 at tt, 33.4 at ss, 36.4 at ff | measured here, commits 11b0057 (tt) and 444160e (ss, ff) |
| `make temperature-sweep` | the logic bench's temperature scenario over 250 to 275 MHz in 1 MHz steps at ss, tt and ff, calibrated at either end, moved to the other and its supply drifted by ±20 mV at the 1 MHz/mV pushing target, in `JOBS` Icarus sessions, then its room table (`doc/temperature_room.rst` with `PLOTS=doc/plots`) | 8.7 with `JOBS=1` | measured here, commit 8c348df, beside a CI run |
| `make recovery` | loss of lock after a reference step out of the band's reach, with and without auto-recover | 0.20 | measured here, commit 317a7c4 |
| `make reference-deck` | the fixed reference deck, a 3 ns held run of the whole IP at tt, alone; `make test` runs it first | 0.2, about 12 s of CPU | CI run at a1fae66 |
| `make crowding` | the reference deck alone, then as many copies at once as cores and twice that | 1 + 8 + 16 decks | measured here, with the deck of commit adde173 |
| `make step-study` | the loop and step benches at other step limits and the loop bench at lead-ins of 5 to 20 cycles, each step in its own process, with its table in `build/step_study.rst` | 150 to 160 a corner at the default steps, on a host shared by nine processes | scratch runs in the design notes, CI cost |
| `make contributions` | each detector, pump and replica device at +1 sigma alone, against the 40 seeds | 33.2 with `JOBS=6` | design notes, Mismatch, commit 5bbb5b4 |
| `make pump-train` | UP charge per pulse over pulse trains, pump and replica amplifier alone, at tt, ss and ff | 5.6 for the three corners | measured here, working tree at 0cbcaf3 |
| `make startup` | the bias generator, V2I, pump, replica amplifier and loop filter from a supply ramp at three temperatures: the ring current's largest error over the band search's first count window, at the controller's wait | 3.8 at tt, ss and ff | measured here, working tree at 0cbcaf3 |
| `make wire-margins RUN="..."` | `doc/wire_margins.rst` from both sign-off run folders | none | |
| `make bench-times RUN="..."` | `doc/bench_times.rst` from both sign-off run folders | none | |
| `make datasheet RUN="..."` | `doc/datasheet_figures.rst` from both sign-off run folders | none | |

## Files

| Folder | Contents |
|---|---|
| ip/ | the blocks, one subcircuit a file, and the wire and junction estimates they share |
| rtl/ | the controller: sequencer, band search, trim, lock detector, FB4 counter and register block |
| views/ | the behavioural SystemVerilog view of the analog macro, its block-figure includes for tt, ss and ff (generated by `python3 -m pudix.views`), and the PLL as an SoC instantiates it |
| benches/ | ngspice decks that the bench scripts complete, and the behavioural blocks of the first bring-up |
| pudix/ | the bench scripts (`pudix/bench`), the loop model, the cocotb harness, the jitter estimate, the measurements and the plots |
| tests/ | pytest tests, the logic bench's scenarios (`tests/logic`), block figures (`tests/cases`) and planted faults (`tests/faults`) |
| signoff/ | the configuration, the locked limits, and `pending`, the list of what is not met or not built |
| flow/ | the controller's OpenROAD configuration, its constraints, the OpenSTA script and the layout picture's script |
| doc/ | the datasheet, the design review, design notes, bench times and plots |
