* PUDIX V2I gain into the ring's current node, small signal

* The ring sits at its metastable operating point, every stage at its switching point, and loads the
* current node from there. Nothing kicks it, so the AC run needs no divider.
.param vctrl_level=0.35

Vdd vdd 0 {vdd}
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vctrl vctrl 0 DC {vctrl_level} AC 1

Xbias pon 0 vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Nref iref iref 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Cvref vref 0 1f

* Band 8, near the middle of the bank
Xv2i vctrl iring_v2i ioff pon vdd 0 v2i
Vring iring_v2i iring 0
Xring iring 0 0 0 vdd outp outn vdd 0 ring

.options rshunt=1e9 gminsteps=0

.control
set num_threads=1
ac dec 20 1meg 100g
let gain = mag(i(vring))
print gain[0]
echo pudix bench deck done
.endc
