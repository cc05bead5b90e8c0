* PUDIX bias generator alone from power-up, with its loads, and force toggled once after it settles

* Run values. The bench sets the times, the starting force and the C1 start from its own constants.
.param pon_rise=10n toggle=150n edge=50p source_ohms=200 force_start=1 vc1_start=0.35

* Supplies and powered-down start
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpon pon_source 0 PWL(0 0 {pon_rise} 0 {pon_rise+edge} {vdd})
Rpon pon_source pon {source_ohms}
Vforce force_source 0 PWL(0 {force_start*vdd} {toggle} {force_start*vdd} {toggle+edge} {(1-force_start)*vdd})
Rforce force_source force {source_ohms}

* vmid, as in lock
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0

Xbias pon force vsel0 vsel1 iref iamp ioff vref vdd_bias 0 bias
Xlpf vctrl vc1 vref force vdd 0 lpf

* Stand-ins for the diodes that the bias feeds, sized as in cp, cp_amp and v2i
Nload_iref iref iref 0 0 nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nload_iamp iamp iamp 0 0 nmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nload_ioff ioff ioff vdd vdd pmos_lvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}

* C1 starts where the loop left it, because the open switch leaves it no operating point of its own
.ic v(vc1)={vc1_start} v(vctrl)={vc1_start}

.control
set num_threads=1
tran 5p 230n
set wr_singlescale
set wr_vecnames
wrdata generator.txt v(iref) v(iamp) v(ioff) v(vref) v(vc1) i(vbias)
echo pudix bench deck done
.endc
