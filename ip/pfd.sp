* Fully differential CML phase-frequency detector
.subckt pfd ref div pon upp upn dnp dnn vdd vss

* Topology after "Differential Phase Frequency Detector with Zero Systematic Timing
* Misalignment", Section II: UP and DN pass through identical gates and identical loads.

* Input converters, one cell for REF, DIV and pon
Xref ref refp refn vdd vss cmos_to_cml
Xdiv div divp divn vdd vss cmos_to_cml
Xpon pon ponp ponn vdd vss cmos_to_cml

* UP flip-flop, data tied to a CML one
Xupm vdd vss refn refp rstp rstn upmp upmn vdd vss cml_latch
Xups upmp upmn refp refn rstp rstn upqp upqn vdd vss cml_latch

* DN flip-flop
Xdnm vdd vss divn divp rstp rstn dnmp dnmn vdd vss cml_latch
Xdns dnmp dnmn divp divn rstp rstn dnqp dnqn vdd vss cml_latch

* Reset path. With pon low the mux selects its tied-high input, which holds both flip-flops reset.
Xand upqp upqn dnqp dnqn bothp bothn vdd vss cml_and
Xmux bothp bothn vdd vss ponp ponn resetp resetn vdd vss cml_mux
Xamp resetp resetn rstp rstn vdd vss cml_amp

* Pump drivers
Xupdrive upqp upqn upp upn vdd vss cp_drive
Xdndrive dnqp dnqn dnp dnn vdd vss cp_drive
.ends pfd
