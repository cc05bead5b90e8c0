* PUDIX charge curve: CML detector, pump as its load, DIV from the divider's last stage, vctrl held

* Run values. The bench replaces the DIV stage's clock with one whose edges carry the phase errors, and
* the grid with fine windows around every pair of edges.
.param vctrl_level=0.35 trim=4 ref_period=4n ref_first=1.5n release=0.5n ring_level=0.4331

.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}
Vt0 t0 0 {vdd*bit(trim, 1)}
Vt1 t1 0 {vdd*bit(trim, 2)}
Vt2 t2 0 {vdd*bit(trim, 4)}

* REF and pon through 200 ohm with 20 ps edges, as in the loop
Vref ref_source 0 PULSE(0 {vdd} {ref_first} 20p 20p {ref_period/2 - 20p} {ref_period})
Rref ref_source ref 200

* DIV from a copy of the divider's last stage and its buffer, because the detector's input converter answers to the
* shape of that edge (a fast start and a slow top) and not only to its mid-level time: with a 20 ps
* ramp in its place the charge curve put the static offset 1.3 ps from where the transistor loop
* settles at tt. The stage toggles on each rising edge of its clock, which stands in for the third
* stage's output, so the bench gives it two edges a cycle; qb starts high, so the first edge raises
* DIV. The errors are read at the detector's pins.
Vdivck divck_source 0 PULSE(0 {vdd} {ref_first} 20p 20p {ref_period/4 - 20p} {ref_period/2})
Rdivck divck_source divck 200
Xdivstage divck div_q div_qb vdd 0 tspc_div2
Xdivbuf div_q div vdd 0 clkbuf
.ic v(div_qb)={vdd}
Vpon pon_source 0 PWL(0 0 {release} 0 {release + 20p} {vdd})
Rpon pon_source pon 200
Xdetector ref div pon upp upn dnp dnn vdd_det 0 pfd

* Breakpoints that hold the step near 3 ps around the edges. The bench writes one window for each cycle.
Vgrid grid 0 0
Rgrid grid 0 1k

* Bias generator, powered and at vsel 00. Each bias output feeds exactly one diode, so the DN pump
* gets copies of the two reference currents from controlled sources.
Xbias vdd 0 0 0 iref iamp ioff vref vdd 0 bias
* The V2I on ioff, in lock, with its vctrl on a source of its own so that the pump sources carry the
* pump currents alone, and the ring's place held at its running voltage
Vm_ioff ioff_load ioff 0
Vlevel vlevel 0 {vctrl_level}
Xv2i vlevel iring ioff_load vdd vdd 0 v2i
Vring iring 0 {ring_level}
Vsense_iref iref iref_sense 0
Vsense_iamp iamp iamp_sense 0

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

* Operating-point aids, as in the pump deck
.options rshunt=1e10 gminsteps=0 pivrel=1e-6

.control
set num_threads=1
tran 0.5p 10n 0 40p
set wr_singlescale
set wr_vecnames
wrdata blocks_charge.txt i(vctrl_up) i(vctrl_dn) v(ref) v(div)
echo pudix bench deck done
.endc
