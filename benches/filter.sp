* PUDIX filter force levels: the bias generator drives the loop filter through vlo, vhi and vmid

* Run values. The bench sets the times from its own constants.
.param pon_rise=10n first_step=130n step=40n edge=50p source_ohms=200

* Supplies and powered-down start
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpon pon_source 0 PWL(0 0 {pon_rise} 0 {pon_rise+edge} {vdd})
Rpon pon_source pon {source_ohms}
Vforce force_source 0 {vdd}
Rforce force_source force {source_ohms}

* Force codes {vsel1, vsel0}: vmid from pon, then vlo (01), vhi (10) and vmid (00), one a step
Vsel0 vsel0_source 0 PWL(0 0 {first_step} 0 {first_step+edge} {vdd} {first_step+step} {vdd}
+ {first_step+step+edge} 0)
Rsel0 vsel0_source vsel0 {source_ohms}
Vsel1 vsel1_source 0 PWL(0 0 {first_step+step} 0 {first_step+step+edge} {vdd} {first_step+2*step} {vdd}
+ {first_step+2*step+edge} 0)
Rsel1 vsel1_source vsel1 {source_ohms}

Xbias pon force vsel0 vsel1 iref iamp ioff vref vdd_bias 0 bias
Xlpf vctrl vc1 vref force vdd 0 lpf

* Stand-ins for the diodes that the bias feeds, sized as in cp, cp_amp and v2i
Vm_iref iref iref_load 0
Nload_iref iref_load iref_load 0 0 nmos_rvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Vm_iamp iamp iamp_load 0
Nload_iamp iamp_load iamp_load 0 0 nmos_lvt l=40n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Vm_ioff ioff_load ioff 0
Nload_ioff ioff_load ioff_load vdd vdd pmos_lvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}

* Keep the step at 5 ps. At 20 ps the -40 C runs abort with "timestep too small" at the vsel edges.
.control
set num_threads=1
tran 5p 250n
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(vc1) v(vctrl) v(vref) i(vm_iref) i(vm_iamp) i(vm_ioff) i(vbias)
echo pudix bench deck done
.endc
