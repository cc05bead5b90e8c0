* PUDIX pump current held on, with vctrl held by a source

* Run values. The DN pair switches on at hold_start, and the pump current is read at the end of the run.
.param vctrl_level=0.35 trim=4 enable=1 hold_start=0.2n edge=20p ring_level=0.4331

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}
Vcp_en cp_en 0 {vdd*enable}
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}

* The replica loop sets the UP source to match the DN sink with both pairs idle, so the DN current
* stands for Icp. An operating point with a pair held on opens that loop and can fail to converge,
* so the pair is switched on in a short transient from the idle state.
Vdnp dnp 0 PWL(0 0 {hold_start} 0 {hold_start + edge} {vdd})
Vdnn dnn 0 PWL(0 {vdd} {hold_start} {vdd} {hold_start + edge} 0)

* Bias generator, powered and at vsel 00, with its pump and replica references
Xbias vdd 0 0 0 iref iamp ioff vref vdd 0 bias
* The V2I on ioff, as in the charge deck
Vm_ioff ioff_load ioff 0
Vlevel vlevel 0 {vctrl_level}
Xv2i vlevel iring ioff_load vdd vdd 0 v2i
Vring iring 0 {ring_level}

* Pump with its replica amplifier, UP pair idle
Vctrl vctrl 0 {vctrl_level}
Xpump 0 vdd dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd 0 cp
Xreplica vctrl dump vbp iamp vdd 0 cp_amp

* With the bias generator, pump and replica amplifier together the operating point at ff, -40 C
* fails in gmin stepping and then in source stepping. A 10 Gohm shunt on every node and going
* straight to source stepping let it converge, and a small pivot threshold keeps the floating trim
* gate lines from leaving the matrix singular.
.options rshunt=1e10 gminsteps=0 pivrel=1e-6

.control
set num_threads=1
tran 5p 1.2n 0 5p
meas tran icp find i(vctrl) at=1.2n
echo pudix bench deck done
.endc
