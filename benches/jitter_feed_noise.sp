* Noise current of the bias generator and the V2I into the ring supply node iring

* Run values, which the jitter script sets after these defaults
.param vctrl_lock=0.35 v_iring=0.42

Vdd vdd 0 {vdd} ac 1
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vctrl vctrl 0 {vctrl_lock}

* 2-fin diodes stand in for the pump and replica amplifier inputs, as in the ring bench
Xbias pon 0 vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Nref iref iref 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Cvref vref 0 1f
Xv2i vctrl iring ioff pon vdd 0 v2i

* The ring's 0.17 kohm is far below the mirror's output resistance, so iring is held at its
* mean transient voltage and the current in the source is the noise that reaches the ring.
Viring iring 0 {v_iring}
Hiring out 0 Viring 1
