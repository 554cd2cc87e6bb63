.model standin_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model standin_buffer d_buffer(rise_delay=30p fall_delay=30p)
.model standin_inverter d_inverter(rise_delay=30p fall_delay=30p)
.model standin_flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=20p fall_delay=20p ic=0)
.model standin_and d_and(rise_delay=20p fall_delay=20p)
.model standin_or d_or(rise_delay=20p fall_delay=20p)
.model standin_xor d_xor(rise_delay=20p fall_delay=20p)
