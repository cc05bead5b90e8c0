* PUDIX pump pulse trains: UP pulses from gate steps, with vctrl held by a source behind the loop filter

* Run values. The bench writes the gate waveforms.
.param vctrl_level=0.35 trim=4 ring_level=0.4331

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}
Vcp_en cp_en 0 {vdd}
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}

* Gate steps of the UP trains, the DN trains that return their charge, and the DN hold at the end
* (the bench writes them)
Vupp upp 0 0
Vupn upn 0 {vdd}
Vdnp dnp 0 0
Vdnn dnn 0 {vdd}

* Bias generator, powered and at vsel 00, with its pump and replica references
Xbias vdd 0 0 0 iref iamp ioff vref vdd 0 bias
* The V2I on ioff, in lock, with its vctrl on a source of its own and the ring's place held at its
* running voltage
Vm_ioff ioff_load ioff 0
Vlevel vlevel 0 {vctrl_level}
Xv2i vlevel iring ioff_load vdd vdd 0 v2i
Vring iring 0 {ring_level}

* The loop filter, with its C1 node held at the run's level through 1 Mohm (15 us), so that vctrl and
* vc1 move with each pulse as they do in the loop. Vsense reads the pump current.
Vctrl vhold 0 {vctrl_level}
Rhold vc1 vhold 1meg
R1 vfilter vc1 {8.3k*rscale}
C1 vc1 0 {14.8p*cscale}
C2 vfilter 0 {0.49p*cscale}
Vsense vctrl vfilter 0

* Both filter nodes are shorted to the held level for the DN hold at the end, where Icp is read
Vshort short 0 0
Sshort vfilter vhold short 0 shorting
Sreset vc1 vhold short 0 shorting
.model shorting sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Pump with its replica amplifier
Xpump upp upn dnp dnn vctrl dump vbp cp_en t0 t1 t2 iref vdd 0 cp
Xreplica vctrl dump vbp iamp vdd 0 cp_amp

* Operating point as in the pump's block bench
.options rshunt=1e10 gminsteps=0 pivrel=1e-6

.control
set num_threads=1
tran 1p 10n 0 1p
echo pudix bench deck done
.endc
