* PUDIX bias generator and V2I from power-up, with the ring's place held at its running voltage

* Run values. The bench sets the times from the controller's RTL and the held voltages from the corner.
.param ramp=500p pon_rise=320n edge=50p source_ohms=200 ring_level=0.4331 vctrl_level=0.35

* Supply from zero at t = 0. The bias generator's pon is its supply, as in the top, and force is high
* from the controller's reset.
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Rforce vdd force {source_ohms}
Vpon pon_source 0 PWL(0 0 {pon_rise} 0 {pon_rise+edge} {vdd})
Rpon pon_source pon {source_ohms}

* vmid, as in the band search
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0

Xbias vdd force vsel0 vsel1 iref iamp ioff vref vdd 0 bias
Xv2i vctrl iring ioff pon vdd 0 v2i

* The loop filter loads vref as in the cold start. Its own vctrl is left to the force switch, because the
* V2I takes vctrl from the held source.
Xlpf vfilter vc1 vref force vdd 0 lpf

* The pump and its replica amplifier on iref and iamp. Both pairs steer into dump at code 4 with cp_en low,
* as the controller holds them until the loop closes.
Xpump 0 vdd 0 vdd vctrl dump vbp 0 0 0 vdd iref vdd 0 cp
Xreplica vctrl dump vbp iamp vdd 0 cp_amp

* The ring's place and vctrl come up with the supply
Vring ring_hold 0 PWL(0 0 {ramp} {ring_level})
Viring iring ring_hold 0
Vctrl vctrl 0 PWL(0 0 {ramp} {vctrl_level})

* ngspice's own gmin. The bench replaces this line in the settled runs when the first one fails.
.options gmin=1e-12

.control
set num_threads=1
tran 10p 470n
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(viring) v(ioff) v(xv2i.ig) v(pon)
echo pudix bench deck done
.endc
