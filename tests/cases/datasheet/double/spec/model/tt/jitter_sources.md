Random jitter 1.560 ps rms, 10 kHz to 100 MHz at 3.9909 GHz (test case written by hand).

| Source | Shaping | Jitter (ps rms) | Share of the variance |
|---|---|---|---|
| ring devices, white (ISF, 6 stage nodes) | 1 - H | 1.210 | 60.1% |
| mirror gate filter resistor (v2i Rflt) into iring | Kring / f, 1 - H | 0.900 | 33.3% |
| R1 thermal noise | filter, Kvco / f, 1 - H | 0.400 | 6.6% |
| pump, gated by 1.3% on-time | filter, Kvco / f, 1 - H | 0.100 | 0.5% |
| reference | none | 0 (noiseless, not estimated) | |
