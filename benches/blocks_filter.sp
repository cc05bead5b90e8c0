* PUDIX loop filter admittance at vctrl, and the force levels of the bias generator

.param vctrl_level=0.35

Vdd vdd 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0

* Bias generator with stand-ins for the diodes that it feeds, sized as in cp, cp_amp and v2i.
* Its force buffer is on for the levels, while the filter's own switches stay open for the admittance.
Xbias vdd vdd vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Nload_iref iref iref 0 0 nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nload_iamp iamp iamp 0 0 nmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nload_ioff ioff ioff vdd vdd pmos_lvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}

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
