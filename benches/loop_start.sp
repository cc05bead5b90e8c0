* PUDIX without its detector, for the operating point that starts the closed-loop runs

* Run values, set by the benches
.param band=8 trim=4 cp_en=1 vctrl_hold=0.34

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* The nets carry the names that they have inside pudix, so that each node maps to xdut.<node>.
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl_hold}
Vb0 b0 0 {vdd*bit(band, 1)}
Vb1 b1 0 {vdd*bit(band, 2)}
Vb2 b2 0 {vdd*bit(band, 4)}
Vb3 b3 0 {vdd*bit(band, 8)}
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}
Vcp_en cp_en 0 {vdd*cp_en}
Vforce force 0 0
Vvsel0 vsel0 0 0
Vvsel1 vsel1 0 0

* pon high, as in a long lock. The V2I's mirror gate then sits at ioff plus Npm's gate leakage through
* Rflt, and its filter holds that for microseconds. Solved with pon low, the gate would start at ioff,
* and the ring would run 140 ppm fast at tt and 340 ppm fast at ss, 125 C against the locked IP.
Vpon pon 0 {vdd}

* The detector is held in reset, so both pump pairs steer into dump
Vupp upp 0 0
Vupn upn 0 {vdd}
Vdnp dnp 0 0
Vdnn dnn 0 {vdd}

Xpump upp upn dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd 0 cp
Xreplica vctrl dump vbp iamp vdd 0 cp_amp
Xfilter vctrl vc1 vref force vdd 0 lpf
Xbias vdd force vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Xv2i vctrl iring ioff pon vdd 0 v2i
Xring iring b0 b1 b2 b3 outp outn vdd 0 ring
Xdivider outp fb4 div vdd 0 div16
Xbuffer outn out vdd 0 clkbuf
Cout out 0 20f
Cfb4 fb4 0 1f

* Kick one ring stage, and hold the divider's clock and the inverted outputs of its stages,
* because its dynamic nodes have no operating point of their own
.ic v(xring.p1)=0.05 v(xring.n1)={0.6*vdd}
.ic v(outp)=0 v(outn)={vdd}
.ic v(xdivider.qb1)={vdd} v(xdivider.qb2)={vdd} v(xdivider.qb3)={vdd} v(xdivider.qb4)={vdd}
.option rshunt=1e10 gminsteps=0
