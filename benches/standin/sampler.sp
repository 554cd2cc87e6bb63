.subckt standin_sampler in vref clk q qb vdd vss
bdifference difference vss v = v(in) - v(vref) + {vdd / 2}
ain [difference clk] [digital_in digital_clk] standin_adc
aflop digital_in digital_clk null null digital_q digital_qb standin_flop
aout [digital_q digital_qb] [q qb] standin_dac
cin in vss 5f
.ends
