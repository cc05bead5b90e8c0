* PUDIX ring: bias, V2I and ring with the divider and output buffer as loads

* Run values. The bench replaces the control and band sources with stepped ones and sets the rest.
.param vctrl_level=0.35 band=0 kick=0.05

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}
Vpon pon 0 {vdd}
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0

* Control voltage and band code
Vctrl vctrl 0 {vctrl_level}
Vb0 b0 0 {vdd*bit(band, 1)}
Vb1 b1 0 {vdd*bit(band, 2)}
Vb2 b2 0 {vdd*bit(band, 4)}
Vb3 b3 0 {vdd*bit(band, 8)}

* Bias generator, with diodes standing in for the pump and replica amplifier inputs
Xbias pon 0 vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Nref iref iref 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Cvref vref 0 1f

* Oscillator on its own supply, so that its power can be read
Xv2i vctrl iring ioff pon vdd_osc 0 v2i
Xring iring b0 b1 b2 b3 outp outn vdd_osc 0 ring

* Loads: the divider with its counter and detector inputs, and the output buffer into 20 fF
Xdivider outp fb4 div vdd 0 div16
Cfb4 fb4 0 1f
Cdiv div 0 1f
Xbuffer outn out vdd 0 clkbuf
Cout out 0 20f

* Kick one ring stage off its metastable point. The kick stops short of 0 V, because a device
* with its drain held exactly at its source leaves the operating point singular.
.ic v(xring.p1)={kick} v(xring.n1)={0.6*vdd}

* The TSPC dynamic nodes have no DC solution, so the divider clock and the inverted stage outputs
* are held for the operating point, and every node gets a shunt to ground.
.ic v(outp)=0 v(outn)={vdd}
.ic v(xdivider.qb1)={vdd} v(xdivider.qb2)={vdd} v(xdivider.qb3)={vdd} v(xdivider.qb4)={vdd}

* 10 Gohm, as in the whole IP's decks. The shunts on the bias generator's nodes and on the V2I's mirror
* gate move the ring current, and 1 Gohm ran the ring about 1850 ppm faster at tt than 10 Gohm.
.options rshunt=1e10 gminsteps=0

.control
set num_threads=1
tran 4p 8n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(outp) v(outn) v(div) i(vosc)
echo pudix bench deck done
.endc
