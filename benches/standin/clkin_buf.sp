.subckt standin_clkin_buf in out vdd vss
ain [in] [digital_in] standin_adc
abuffer digital_in digital_out standin_buffer
aout [digital_out] [out] standin_dac
.ends
