Random jitter 1.396 ps rms, 10 kHz to 100 MHz at 3.9909 GHz (test case written by hand).

| Source | Shaping | Jitter (ps rms) | Share of the variance |
|---|---|---|---|
| ring devices, white (ISF, 6 stage nodes) | 1 - H | 1.100 | 62.1% |
| mirror gate filter resistor (v2i Rflt) into iring | Kring / f, 1 - H | 0.700 | 25.1% |
| R1 thermal noise | filter, Kvco / f, 1 - H | 0.500 | 12.8% |
| pump, gated by 1.95% on-time | filter, Kvco / f, 1 - H | 0.100 | 0.5% |
| reference | none | 0 (noiseless, not estimated) | |
