.model hueds_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-13 fall_delay=1e-13)
.model hueds_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=15e-12 t_fall=15e-12)
