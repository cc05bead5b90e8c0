* PUDIX force buffer loop gain into the loop filter, opened at the gate of its feedback input

.param level0=0 level1=0

Vdd vdd 0 {vdd}
Vsel0 vsel0 0 {level0*vdd}
Vsel1 vsel1 0 {level1*vdd}

* bias_loop is the bias subcircuit with its feedback input's gate brought out as the last port
Xbias vdd vdd vsel0 vsel1 iref iamp ioff vref vdd 0 fbgate bias_loop
Nload_iref iref iref 0 0 nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nload_iamp iamp iamp 0 0 nmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nload_ioff ioff ioff vdd vdd pmos_lvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}

* The filter with its switches closed: the buffer's load while force is high
Xlpf vctrl vc1 vref vdd vdd 0 lpf

* The inductor closes the loop at DC and opens it from 1 kHz up, where the capacitor injects
Lbreak xbias.fb fbgate 1e6
Cinject fbgate inject 1
Vinject inject 0 DC 0 AC 1

.options rshunt=1e10

.control
set num_threads=1
op
ac dec 40 1k 100g
let gain_re = real(-v(xbias.fb)/v(fbgate))
let gain_im = imag(-v(xbias.fb)/v(fbgate))
set wr_singlescale
set wr_vecnames
wrdata generator_loop.txt gain_re gain_im
echo pudix bench deck done
.endc
