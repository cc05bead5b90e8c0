* PUDIX: 4 GHz integer-N clock multiplier, reference times 16
.subckt pudix ref out b0 b1 b2 b3 t0 t1 t2 cp_en force vsel0 vsel1 pon fb4 div vdd vss

* Detector and pump
Xdetector ref div pon upp upn dnp dnn vdd vss pfd
Xpump upp upn dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd vss cp
Xreplica vctrl dump vbp iamp vdd vss cp_amp

* Filter
Xfilter vctrl vc1 vref force vdd vss lpf

* Bias
* The generator runs whenever the supply is up, so its enable is tied high. The IP's pon
* only holds the detector in reset until the currents and the ring have settled. The force
* buffer follows force, because it has no load and nothing to do while the switch is open.
Xbias vdd force vsel0 vsel1 iref iamp ioff vref vdd vss bias

* Oscillator
Xv2i vctrl iring ioff pon vdd vss v2i
Xring iring b0 b1 b2 b3 outp outn vdd vss ring

* Divider and output
Xdivider outp fb4 div vdd vss div16
Xbuffer outn out vdd vss clkbuf
.ends pudix
