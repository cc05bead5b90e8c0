* PUDIX on transistors: REF, codes and pon through 200 ohm, OUT into 20 fF

* Run values. The loop and step benches set each of them, and the defaults are a tt lock at 250 MHz.
.param band=8 trim=4 cp_en=1
.param ref_period=4n ref_first=8.2n release=6.2n ref_edge=20p

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}

* REF ramps from ref_first over ref_edge, and pon releases the detector at release with a 20 ps edge
Vref ref_source 0 PULSE(0 {vdd} {ref_first} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period})
Rref ref_source ref 200
Vpon pon_source 0 PULSE(0 {vdd} {release} 20p 20p 1 2)
Rpon pon_source pon 200

* Codes, force off
Vb0 b0_source 0 {vdd*bit(band, 1)}
Vb1 b1_source 0 {vdd*bit(band, 2)}
Vb2 b2_source 0 {vdd*bit(band, 4)}
Vb3 b3_source 0 {vdd*bit(band, 8)}
Vt0 t0_source 0 {vdd*bit(trim, 1)}
Vt1 t1_source 0 {vdd*bit(trim, 2)}
Vt2 t2_source 0 {vdd*bit(trim, 4)}
Vcp_en cp_en_source 0 {vdd*cp_en}
Vforce force_source 0 0
Vvsel0 vsel0_source 0 0
Vvsel1 vsel1_source 0 0
Rb0 b0_source b0 200
Rb1 b1_source b1 200
Rb2 b2_source b2 200
Rb3 b3_source b3 200
Rt0 t0_source t0 200
Rt1 t1_source t1 200
Rt2 t2_source t2 200
Rcp_en cp_en_source cp_en 200
Rforce force_source force 200
Rvsel0 vsel0_source vsel0 200
Rvsel1 vsel1_source vsel1 200

Xdut ref out b0 b1 b2 b3 t0 t1 t2 cp_en force vsel0 vsel1 pon fb4 div vdd 0 pudix

* Loads: the converter's input at OUT, the controller's counter at FB4
Cout out 0 20f
Cfb4 fb4 0 1f

* The benches start every run with .ic on each node outside the detector. Its operating point goes
* straight to gmin stepping, because the first direct iteration can be singular on the pump's source
* nodes while the pump is disabled. 10 Gohm shunts on every node leak under 0.1 nA. KLU solves this
* point too, but it saves under 5% of a run, because the device models take nearly all of the
* time, so we keep the default solver.
.option rshunt=1e10 noopiter

.save v(ref) v(div) v(out) i(vdd) v(xdut.vctrl) v(xdut.vc1)
