* Shared XSPICE models of the behavioural views

.model bh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model bh_tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model bh_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model bh_inv d_inverter(rise_delay=1p fall_delay=1p)
