* PUDIX detector bench: CML detector with the pump as its load, vctrl held by sources

* Run values. The bench replaces REF and DIV with clocks that stop after the timed cycles, and writes
* the two grid sources from its own step settings.
.param vctrl_level=0.35 trim=4 ref_period=4n ref_first=1.5n release=0.5n edge=20p

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* Breakpoints every 3 ps, which hold the step near 3 ps for 100 ps after pon and for 200 ps after every
* rising clock edge. Without them the transient fails at pon and at the clock edges.
Vgrid grid 0 PWL(0 0 3p 1 6p 0 9p 1 12p 0 15p 1 18p 0 21p 1 24p 0 27p 1 30p 0 33p 1 36p 0 39p 1 42p 0 45p 1 48p 0 51p 1 54p 0 57p 1 60p 0 63p 1 66p 0 69p 1 72p 0 75p 1 78p 0 81p 1 84p 0 87p 1 90p 0 93p 1 96p 0 99p 1 102p 0 105p 1 108p 0 111p 1 114p 0 117p 1 120p 0 123p 1 126p 0 129p 1 132p 0 135p 1 138p 0 141p 1 144p 0 147p 1 150p 0 153p 1 156p 0 159p 1 162p 0 165p 1 168p 0 171p 1 174p 0 177p 1 180p 0 183p 1 186p 0 189p 1 192p 0 195p 1 198p 0 201p 1 {ref_period} 0) td={ref_first} r=0
Rgrid grid 0 1k
Vstart start 0 PWL(0 0 3p 1 6p 0 9p 1 12p 0 15p 1 18p 0 21p 1 24p 0 27p 1 30p 0 33p 1 36p 0 39p 1 42p 0 45p 1 48p 0 51p 1 54p 0 57p 1 60p 0 63p 1 66p 0 69p 1 72p 0 75p 1 78p 0 81p 1 84p 0 87p 1 90p 0 93p 1 96p 0 99p 1) td={release}
Rstart start 0 1k

Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}

* Aligned REF and DIV, and pon, through 200 ohm with 20 ps edges
Vref ref_source 0 PULSE(0 {vdd} {ref_first} {edge} {edge} {ref_period/2 - edge} {ref_period})
Rref ref_source ref 200
Vdiv div_source 0 PULSE(0 {vdd} {ref_first} {edge} {edge} {ref_period/2 - edge} {ref_period})
Rdiv div_source div 200
Vpon pon_source 0 PWL(0 0 {release} 0 {release + edge} {vdd})
Rpon pon_source pon 200
Xdetector ref div pon upp upn dnp dnn vdd_det 0 pfd

* Bias generator, powered and at vsel 00. Each bias output feeds exactly one diode, so the DN pump
* gets copies of the two reference currents from controlled sources.
Xbias vdd 0 0 0 iref iamp ioff vref vdd 0 bias
Vsense_iref iref iref_sense 0
Vsense_iamp iamp iamp_sense 0

* Trim code
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}

* One pump for UP and one for DN, each with the other pair tied off, so that each vctrl source carries
* one current alone while both drivers see the loads they have in the loop
Viref_up iref_sense iref_up 0
Viamp_up iamp_sense iamp_up 0
Vctrl_up vctrl_up 0 {vctrl_level}
Xpump_up upp upn 0 vdd vctrl_up dump_up vbp_up vdd t0 t1 t2 iref_up vdd 0 cp
Xreplica_up vctrl_up dump_up vbp_up iamp_up vdd 0 cp_amp

Firef_dn vdd iref_dn Vsense_iref 1
Fiamp_dn vdd iamp_dn Vsense_iamp 1
Vctrl_dn vctrl_dn 0 {vctrl_level}
Xpump_dn 0 vdd dnp dnn vctrl_dn dump_dn vbp_dn vdd t0 t1 t2 iref_dn vdd 0 cp
Xreplica_dn vctrl_dn dump_dn vbp_dn iamp_dn vdd 0 cp_amp

* Operating-point aids, as in the held-current deck
.options rshunt=1e10 gminsteps=0 pivrel=1e-6 noopiter

.control
set num_threads=1
tran 0.5p 11n 0 40p
set wr_singlescale
set wr_vecnames
wrdata pfd.txt i(vctrl_up) i(vctrl_dn) i(vdet)
echo pudix bench deck done
.endc
