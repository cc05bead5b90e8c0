* Behavioural divide-by-16 with its VCO/4 tap, fitted to the divider's measured delay
.subckt divider ck fb4 div vdd vss delay=20p
Ain [ck] [clock] divider_input
.model divider_input adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
Aby4 clock quarter divider_by4
.model divider_by4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={delay/2} fall_delay={delay/2})
Aby16 quarter sixteenth divider_by4
Aout [quarter sixteenth] [fb4 div] divider_output
.model divider_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.ends divider
