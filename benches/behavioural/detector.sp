* Behavioural phase-frequency detector: two reset flip-flops and a delayed AND
.subckt detector ref div pon upp upn dnp dnn vdd vss reset=50p
Ain [ref div pon] [refd divd pond] detector_input
.model detector_input adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
Aone one detector_high
.model detector_high d_pullup
Aup one refd null clear up upb detector_flop
Adn one divd null clear dn dnb detector_flop
.model detector_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aboth [up dn] both detector_and
.model detector_and d_and(rise_delay={reset} fall_delay=1e-12)
Ahold pond held detector_invert
.model detector_invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aclear [both held] clear detector_or
.model detector_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Aout [up upb dn dnb] [upp upn dnp dnn] detector_output
.model detector_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.ends detector
