* Behavioural oscillator for the loop's settling run, fitted to the ring bench at one corner
* The tuning line runs from (vlow, flow) to (vhigh, fhigh), extended straight beyond both ends.
.subckt oscillator vctrl outp outn vdd vss vlow=0.15 vhigh=0.55 flow=3.9e9 fhigh=4.5e9
Aosc vctrl clock oscillator_line
.model oscillator_line d_osc(cntl_array=[{2*vlow-vhigh} {vlow} {vhigh} {2*vhigh-vlow}]
+ freq_array=[{2*flow-fhigh} {flow} {fhigh} {2*fhigh-flow}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
Ainv clock clockb oscillator_invert
.model oscillator_invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aout [clock clockb] [outp outn] oscillator_output
.model oscillator_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.ends oscillator
