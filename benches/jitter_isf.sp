* Ring impulse sensitivity: charge kicks into stage node p1 of the free-running ring at the lock point

* Run values, which the jitter script sets after these defaults (a tt lock near 4 GHz)
.param band=8 vctrl_lock=0.35
.param kick_charge=0.56f kick_sigma=2p kick_start=3.25n kick_spacing=1.4045n kick_count=32
.param step_current=12.7u step_time=48.44n check_current=6.3u check_time=52.07n
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vctrl vctrl 0 {vctrl_lock}
Vb0 b0 0 {vdd*bit(band, 1)}
Vb1 b1 0 {vdd*bit(band, 2)}
Vb2 b2 0 {vdd*bit(band, 4)}
Vb3 b3 0 {vdd*bit(band, 8)}

* Bias generator, with 2-fin diodes standing in for the pump and replica amplifier inputs, as in
* the ring bench
Xbias pon 0 vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Nref iref iref 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Cvref vref 0 1f

* ring_probe is the ring of the netlist with its six stage nodes brought out as ports
Xv2i vctrl iring ioff pon vdd 0 v2i
Xring iring b0 b1 b2 b3 outp outn vdd 0 p1 n1 p2 n2 p3 n3 ring_probe

* Output buffers on both sides. The divider's TSPC stages have no operating point, and a load
* reaches the stage nodes only through the restoring inverters' 10 fF coupling.
Xbufp outp qoutp vdd 0 clkbuf
Cqoutp qoutp 0 20f
Xbufn outn qoutn vdd 0 clkbuf
Cqoutn qoutn 0 20f

* Gaussian charge packets of kick_charge into p1, one every kick_spacing from kick_start
Bkick 0 p1 I = {kick_charge/(kick_sigma*2.5066283)}
+ * exp(-0.5*pow((time-{kick_start}-{kick_spacing}*floor((time-{kick_start})/{kick_spacing}+0.5))/{kick_sigma}, 2))
+ * (time > {kick_start-6*kick_sigma}) * (time < {kick_start+(kick_count-0.5)*kick_spacing})

* Small current steps after the last kicks: into iring for the current-to-frequency gain, then
* into p1 as a check of the mean impulse sensitivity
Bstep 0 iring I = {step_current/2}*(1+tanh((time-{step_time})/5p))
Bcheck 0 p1 I = {check_current/2}*(1+tanh((time-{check_time})/5p))

* Start one stage away from the metastable point
.ic v(p1)=0.05 v(n1)={0.6*vdd}
