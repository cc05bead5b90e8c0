* Edges of the detector and the divider at the lock frequency, which time the held noise of their stages

* Run values, which the jitter script sets after these defaults
.param ring_period=250p ref_first=1.5n edge=20p trim=4 vctrl_lock=0.35 ring_level=0.4331
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vcp_en cp_en 0 {vdd}
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}

* REF through 200 ohm with the detector bench's edge, at the ring's frequency over 16
Vref ref_source 0 PULSE(0 {vdd} {ref_first} {edge} {edge} {8*ring_period - edge} {16*ring_period})
Rref ref_source ref 200

* The ring's output stands in as a clock with 20 ps edges through 200 ohm. Only the divider's first
* stage sees its edge, and the ring's own jitter is counted elsewhere.
Vck ck_source 0 PULSE(0 {vdd} {ring_period/4} 20p 20p {ring_period/2 - 20p} {ring_period})
Rck ck_source ck 200

Xdivider ck fb4 div vdd 0 div16
Xdetector ref div pon upp upn dnp dnn vdd 0 pfd

* The pump as the drivers' load, at the lock voltage with the ring's place held as in the pump noise deck
Xbias pon 0 vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Xv2i vctrl iring ioff pon vdd 0 v2i
Vring iring 0 {ring_level}
Cvref vref 0 1f
Xcp upp upn dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd 0 cp
Xamp vctrl dump vbp iamp vdd 0 cp_amp
Vctrl vctrl 0 {vctrl_lock}
