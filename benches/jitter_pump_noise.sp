* Net pump noise current at the lock voltage, read in the dump capacitor with UP and DN steered to dump

* Run values, which the jitter script sets after these defaults
.param trim=4 vctrl_lock=0.35 ring_level=0.4331
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd} ac 1
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vcp_en cp_en 0 {vdd}
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}

* Steering gates at the rails: UP and DN into dump, both vctrl sides off
Vupp upp 0 0
Vupn upn 0 {vdd}
Vdnp dnp 0 0
Vdnn dnn 0 {vdd}

Xbias pon 0 vsel0 vsel1 iref iamp ioff vref vdd 0 bias
* The V2I on ioff, in lock, with the ring's place held at its running voltage
Xv2i vctrl iring ioff pon vdd 0 v2i
Vring iring 0 {ring_level}
Cvref vref 0 1f
Xcp upp upn dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd 0 cp
Vctrl vctrl 0 {vctrl_lock}

* cp_amp_probe is the replica amplifier of the netlist with its dump capacitor returned through
* dump_return. The amplifier holds the net UP minus DN current at dump near zero below its
* crossover, and this source reads what is left.
Xamp vctrl dump vbp iamp vdd 0 dump_return cp_amp_probe
Vdump dump_return 0 0
Hdump out 0 Vdump 1
