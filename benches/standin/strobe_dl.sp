.subckt standin_strobe_dl in out t0 t1 t2 t3 t4 t5 vdd vss code=32 step=22p
.model standin_strobe_line d_buffer(rise_delay={100p + code * step} fall_delay={100p + code * step})
ain [in] [digital_in] standin_adc
adelay digital_in digital_out standin_strobe_line
aout [digital_out] [out] standin_dac
.ends
