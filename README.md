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

RESULTS_TABLE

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
