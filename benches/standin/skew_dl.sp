.subckt standin_skew_dl in out k0 k1 k2 k3 k4 vdd vss code=16 step=2.6p
.model standin_line d_buffer(rise_delay={80p + code * step} fall_delay={80p + code * step})
ain [in] [digital_in] standin_adc
adelay digital_in digital_out standin_line
aout [digital_out] [out] standin_dac
.ends
