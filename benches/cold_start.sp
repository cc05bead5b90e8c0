* PUDIX cold start on transistors, with the controller's RTL in d_cosim

* Run values, set by the bench. The supply ramps from zero, REF runs from ref_first and the controller's
* reset input rises at release, half a REF period after an edge.
.param ref_period=3.80952n ref_first=12n release=45.1n ramp=10n ref_edge=20p
.param sense_delay=20p drive_edge=20p croute=17.3f

Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vref ref_source 0 PULSE(0 {vdd} {ref_first} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period})
Rref ref_source ref 200
Vrst rst_source 0 PWL(0 0 {release} 0 {release + 20p} {vdd})

* Controller. The input bridges stand in for the controller's input cells with sense_delay, and every
* output reaches its pin through the buffer that the routed controller places on its analog outputs. The
* output bridges meet the buffers through 100 ohm: straight onto a gate, a bridge's ideal source stopped
* the transient with a time step too small at a REF edge in reset.
Asense [ref rst_source fb4] [ref_d rst_d fb4_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={sense_delay} fall_delay={sense_delay}
Actrl [ref_d rst_d fb4_d] [b3_d b2_d b1_d b0_d t2_d t1_d t0_d cp_en_d force_d vsel1_d vsel0_d pon_d lock_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["cold_start_ctrl.vvp"]
Adrive [b3_d b2_d b1_d b0_d t2_d t1_d t0_d cp_en_d force_d vsel1_d vsel0_d pon_d lock_d]
+ [b3_c b2_c b1_c b0_c t2_c t1_c t0_c cp_en_c force_c vsel1_c vsel0_c pon_c lock] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={drive_edge} t_fall={drive_edge}

Rdrive_b0 b0_c b0_g 100
Xdrive_b0 b0_g vdd 0 b0 driver
Rdrive_b1 b1_c b1_g 100
Xdrive_b1 b1_g vdd 0 b1 driver
Rdrive_b2 b2_c b2_g 100
Xdrive_b2 b2_g vdd 0 b2 driver
Rdrive_b3 b3_c b3_g 100
Xdrive_b3 b3_g vdd 0 b3 driver
Rdrive_t0 t0_c t0_g 100
Xdrive_t0 t0_g vdd 0 t0 driver
Rdrive_t1 t1_c t1_g 100
Xdrive_t1 t1_g vdd 0 t1 driver
Rdrive_t2 t2_c t2_g 100
Xdrive_t2 t2_g vdd 0 t2 driver
Rdrive_cp_en cp_en_c cp_en_g 100
Xdrive_cp_en cp_en_g vdd 0 cp_en driver
Rdrive_force force_c force_g 100
Xdrive_force force_g vdd 0 force driver
Rdrive_vsel0 vsel0_c vsel0_g 100
Xdrive_vsel0 vsel0_g vdd 0 vsel0 driver
Rdrive_vsel1 vsel1_c vsel1_g 100
Xdrive_vsel1 vsel1_g vdd 0 vsel1 driver
Rdrive_pon pon_c pon_g 100
Xdrive_pon pon_g vdd 0 pon driver

* Route from the controller to each pin
Cb0 b0 0 {croute}
Cb1 b1 0 {croute}
Cb2 b2 0 {croute}
Cb3 b3 0 {croute}
Ct0 t0 0 {croute}
Ct1 t1 0 {croute}
Ct2 t2 0 {croute}
Ccp_en cp_en 0 {croute}
Cforce force 0 {croute}
Cvsel0 vsel0 0 {croute}
Cvsel1 vsel1 0 {croute}
Cpon pon 0 {croute}
Clock lock 0 1f

Xdut ref out b0 b1 b2 b3 t0 t1 t2 cp_en force vsel0 vsel1 pon fb4 div vdd 0 pudix

* Loads: the converter's input at OUT, the controller's counter at FB4
Cout out 0 20f
Cfb4 fb4 0 1f

* Every node starts at zero with the supply. A noiseless ring of symmetric stages can sit balanced at
* its midpoint, so one stage starts 50 mV apart, as noise would set it.
.ic v(xdut.xring.p1)=0.05
.option rshunt=1e10

.control
.endc
