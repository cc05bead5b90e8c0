# PUDIX

PUDIX is a 4 GHz integer-N clock multiplier that gives a data converter its sampling clock. It takes a 250 to
275 MHz reference, multiplies it by 16 and delivers 4.0 to 4.4 GHz into 20 fF. It is a type-II, third-order
charge-pump PLL on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -40 to 125 °C, and it is a pre-layout
design: every figure here comes from the schematic.

Its detector is a fully differential current-mode-logic phase-frequency detector. UP and DN pass through
identical gates and reach the pump through identical drivers, so the detector adds no systematic UP/DN
misalignment, and its reset pulses are short and concurrent. A start-up multiplexer in the reset path holds the
detector in reset until `pon` rises. At 0.7 V the latches are tailless: a resistor tail feeds a two-level stack
of clock and data pairs under PMOS loads.

```
 REF ─► cmos_to_cml ─┐                                    ┌──► clkbuf ─► OUT (20 fF)
                     ├► CML PFD ═UP/DN═► cp ─► lpf ─► v2i ─► ring (3-stage, 4-bit band bank)
 DIV ─► cmos_to_cml ─┘   (mux, amps)        ▲              │
  ▲                                          │              ▼
  └──────────── div16 (4 × tspc_div2) ◄──────┼───────────── ring outputs
                    │ FB4 (VCO/4)            │
                    ▼                        │
              controller (not built yet): band, trim, cp_en, force, vsel, pon, lock
                                             │
                                bias: pump reference, ring current, buffered force levels
```

## Results

Every figure below comes from the schematic (no layout is drawn on ASAP7), with nominal wire loads, from the
benches named in the last column, as `signoff run signoff/pudix.toml` ran them in a fresh clone at commit a8a1462
(the loop's REF at 250 MHz, from a 100 ps phase error, figures over the last 20 reference cycles). Rows not listed are open: `signoff/pending` says why.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| lowest reachable output | at most 4.0 GHz | 3.78 GHz | ff, 125 °C | ring bench, nine points |
| highest reachable output | at least 4.4 GHz | 4.65 GHz | ss, -40 °C | ring bench, nine points |
| band overlap across 4.0 to 4.4 GHz | at least 3% | 4.9% | ss, 125 °C | ring bench, nine points |
| divider slips at the fastest band | 0 | 0 | every point | ring bench, nine points |
| UP/DN skew of the pump currents | at most 4 ps | 5.04 ps (open) | ss, 25 °C | pfd bench, nine points |
| reset pulse | 30 to 80 ps (plan) | 32.4 to 66.4 ps | ff -40 °C, ss 125 °C | pfd bench, nine points |
| force level error 8 cycles after a step | 2 mV (plan) | 1.05 mV | ss | filter bench through `signoff sim` (it has no locked row, so `signoff run` skips it) |
| lock at tt, peak error of the last 20 cycles | at most 20 ps | 11.7 ps | tt | loop bench |
| lock at every corner | at most 20 ps | 13.5 ps at ff; ss open | ff (ss stops at its preset) | loop bench |
| static phase error | at most 10 ps | 7.7 ps at ff, 6.7 ps at tt; ss open | ff | loop bench |
| power in lock | at most 12 mW | 1.38 mW | tt | loop bench |
The loop filter (R1 6 kΩ, C1 18 pF, C2 0.6 pF) was sized for a 10 MHz closed-loop bandwidth and 64° from
2.0 GHz/V, the gain of the first ring, and 55 µA at trim code 4. The final ring bench measures 1.68 GHz/V in
band 8 at tt (1.0 to 2.7 GHz/V over the nine points), which with 53 µA gives 8.0 MHz and 64° by hand
calculation, inside the 7 to 13 MHz row but below the 10 MHz aim. The model that judges bandwidth and
phase margin is not built yet.


## Tools

The project needs these on the machine. Only `make setup` installs anything (the Python packages).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 with OSDI | every simulation |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/ngspice/7nm_*.pm`, `models/osdi/bsimcmg.osdi`) |
| Python 3 with numpy, scipy, matplotlib, pytest | bench scripts, measurements, plots, tests (`requirements.txt`) |

## Use

Two commands do all the set-up on a fresh machine:

    make lock-plot    # the transistor loop at tt, and doc/plots/lock_tt.png
    make test         # unit tests, the open items, then signoff run on signoff/pudix.toml

`make ring`, `make pfd`, `make loop` and `make filter` run one bench at one corner (`CORNER=ss`, say) through
`signoff sim`. `make tuning-plot` redraws the ring's tuning curves. CI runs `.ci/run`, which installs the Python
packages and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| ip/ | the blocks, one subcircuit a file, and the wire and junction estimates they share |
| benches/ | behavioural oscillator, divider, detector and pump for the loop's bring-up and its settling run |
| pudix/ | the bench scripts (`pudix/bench`), the measurements, the plots |
| tests/ | pytest tests of the measurements and bench scripts |
| signoff/ | the configuration, the locked limits, and `pending`, the list of what is not met or not built |
| doc/ | the datasheet notes, the design review, design notes and plots |
