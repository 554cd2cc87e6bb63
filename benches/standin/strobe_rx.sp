.subckt standin_strobe_rx pad vref s sb vdd vss
bdifference difference vss v = v(pad) - v(vref) + {vdd / 2}
ain [difference] [digital] standin_adc
atrue digital digital_s standin_buffer
acomplement digital digital_sb standin_inverter
aout [digital_s digital_sb] [s sb] standin_dac
cpad pad vss 5f
.ends
