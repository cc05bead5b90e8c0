* PUDIX bias generator alone from power-up, with its loads, and force toggled once after it settles

* Run values. The bench sets the times, the starting force and the C1 start from its own constants, the ring
* level from the corner and the mirror gate from the loop deck.
.param pon_rise=10n toggle=150n edge=50p source_ohms=200 force_start=1 vc1_start=0.35 ring_level=0.4331 gate_start=0.3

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

* The cells that the bias feeds, in lock and on vdd apart from the generator's supply, with their vctrl at
* VDD/2 and the ring's place held at its running voltage. The pump steers both pairs into dump at code 4
* with cp_en high.
Vlevel vlevel 0 {vdd/2}
Xpump 0 vdd 0 vdd vlevel dump vbp vdd 0 0 vdd iref vdd 0 cp
Xreplica vlevel dump vbp iamp vdd 0 cp_amp
Xv2i vlevel iring ioff vdd vdd 0 v2i
Vring iring 0 {ring_level}

* C1 starts where the loop left it, because the open switch leaves it no operating point of its own
.ic v(vc1)={vc1_start} v(vctrl)={vc1_start}

* The V2I's mirror gate starts at its level in lock. From the powered-down ioff, Cflt would feed ioff
* through Rflt for microseconds, and ioff would drift by about 20 uV in every window.
.ic v(xv2i.ig)={gate_start}

* With the generator off, the cells' nodes carry almost no current. The operating point at ss, -40 C then
* fails in gmin and in source stepping, and a 100 Gohm shunt on every node lets it converge (1 Tohm does not
* with force low) while it takes under 10 pA from a node. At ff, -40 C the pump's floating trim gate lines
* leave the matrix singular without the small pivot threshold of the pump decks.
.options rshunt=1e11 pivrel=1e-6

.control
set num_threads=1
tran 5p 230n
set wr_singlescale
set wr_vecnames
wrdata generator.txt v(iref) v(iamp) v(ioff) v(vref) v(vc1) i(vbias)
echo pudix bench deck done
.endc
