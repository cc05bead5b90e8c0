* PUDIX REF converter bench: REF's input converter with the UP flip-flop's clock pairs as its load

* Run values. The bench replaces REF with its own edge and duty, and moves the whole deck's supply by
* supply_step while REF keeps the corner's swing.
.param supply_step=0 ref_first=0.5n edge=20p ref_period=4n

Vdd vdd 0 {vdd + supply_step}

* REF through 200 ohm, as in the detector bench
Vref ref_source 0 PULSE(0 {vdd} {ref_first} {edge} {edge} {ref_period/2 - edge} {ref_period})
Rref ref_source ref 200
Xref ref refp refn vdd 0 cmos_to_cml

* UP master and slave latches, data tied high and reset held off
Xupm vdd 0 refn refp 0 vdd upmp upmn vdd 0 cml_latch
Xups upmp upmn refp refn 0 vdd upqp upqn vdd 0 cml_latch

.control
set num_threads=1
tran 0.1p 5.5n 0 0.25p
set wr_singlescale
set wr_vecnames
wrdata ref_edge.txt v(ref) v(refp) v(refn)
echo pudix bench deck done
.endc
