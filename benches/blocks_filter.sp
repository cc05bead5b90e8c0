* PUDIX loop filter admittance at vctrl, and the force levels of the bias generator

.param vctrl_level=0.35 ring_level=0.4331

Vdd vdd 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0

* Bias generator with the cells that it feeds. Its force buffer is on for the levels, while the filter's
* own switches stay open for the admittance.
Xbias vdd vdd vsel0 vsel1 iref iamp ioff vref vdd 0 bias

* The cells take their vctrl from a source of their own, so that they add nothing to the admittance. The
* pump steers both pairs into dump at code 4 with cp_en high, as in lock.
Vlevel vlevel 0 {vctrl_level}
Xpump 0 vdd 0 vdd vlevel dump vbp vdd 0 0 vdd iref vdd 0 cp
Xreplica vlevel dump vbp iamp vdd 0 cp_amp
Xv2i vlevel iring ioff vdd vdd 0 v2i
Vring iring 0 {ring_level}

* Filter with the force switches off, driven at vctrl
Vforce force 0 0
Vac vctrl 0 DC {vctrl_level} AC 1
Xlpf vctrl vc1 vref force vdd 0 lpf

.options rshunt=1e10 gminsteps=0

.control
set num_threads=1
op
print v(vref)
ac dec 20 300k 3g
let admittance_re = real(-i(vac))
let admittance_im = imag(-i(vac))
print admittance_re[0] admittance_im[0]
echo pudix bench deck done
.endc
