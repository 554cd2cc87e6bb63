.subckt standin_s2d in outp outn vdd vss
ain [in] [digital_in] standin_adc
atrue digital_in digital_p standin_buffer
acomplement digital_in digital_n standin_inverter
aout [digital_p digital_n] [outp outn] standin_dac
.ends
