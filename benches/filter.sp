* PUDIX filter force levels: the bias generator drives the loop filter through vlo, vhi and vmid

* Run values. The bench sets the times from its own constants and the ring level from the corner.
.param pon_rise=10n first_step=130n step=40n edge=50p source_ohms=200 ring_level=0.4331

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

* The cells that the bias feeds, each through its current sense, as in the generator deck. Cflt starts at
* the powered-down ioff, so Rflt carries about 1% of ioff through the whole run. The output currents that
* the bench reads move by at most 0.11% with it (ss, 125 C, against the V2I's gate started as in lock).
Vm_iref iref iref_load 0
Vm_iamp iamp iamp_load 0
Vm_ioff ioff_load ioff 0
Vlevel vlevel 0 {vdd/2}
Xpump 0 vdd 0 vdd vlevel dump vbp vdd 0 0 vdd iref_load vdd 0 cp
Xreplica vlevel dump vbp iamp_load vdd 0 cp_amp
Xv2i vlevel iring ioff_load vdd vdd 0 v2i
Vring iring 0 {ring_level}

* A small pivot threshold, as in the pump decks, keeps the pump's floating trim gate lines from leaving the
* matrix singular while the generator is off. The bench adds a shunt on every node where that is not enough.
.options pivrel=1e-6

* Keep the step at 5 ps. At 20 ps the -40 C runs abort with "timestep too small" at the vsel edges.
.control
set num_threads=1
tran 5p 250n
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(vc1) v(vctrl) v(vref) i(vm_iref) i(vm_iamp) i(vm_ioff) i(vbias)
echo pudix bench deck done
.endc
