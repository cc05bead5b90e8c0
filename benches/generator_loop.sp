* PUDIX force buffer loop gain into the loop filter, opened at the gate of its feedback input

.param level0=0 level1=0 ring_level=0.4331

Vdd vdd 0 {vdd}
Vsel0 vsel0 0 {level0*vdd}
Vsel1 vsel1 0 {level1*vdd}

* bias_loop is the bias subcircuit with its feedback input's gate brought out as the last port
Xbias vdd vdd vsel0 vsel1 iref iamp ioff vref vdd 0 fbgate bias_loop

* Its loads as in the transient deck
Vlevel vlevel 0 {vdd/2}
Xpump 0 vdd 0 vdd vlevel dump vbp vdd 0 0 vdd iref vdd 0 cp
Xreplica vlevel dump vbp iamp vdd 0 cp_amp
Xv2i vlevel iring ioff vdd vdd 0 v2i
Vring iring 0 {ring_level}

* The filter with its switches closed: the buffer's load while force is high
Xlpf vctrl vc1 vref vdd vdd 0 lpf

* The inductor closes the loop at DC and opens it from 1 kHz up, where the capacitor injects
Lbreak xbias.fb fbgate 1e6
Cinject fbgate inject 1
Vinject inject 0 DC 0 AC 1

* A small pivot threshold, as in the pump decks. Without it the sweep at tt, 25 C and vmid came out as noise
* above 150 kHz once the pump was on iref.
.options rshunt=1e10 pivrel=1e-6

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
