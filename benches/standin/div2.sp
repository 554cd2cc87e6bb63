.subckt standin_div2 ck rstb q qb vdd vss
ain [ck rstb] [digital_ck digital_rstb] standin_adc
areset digital_rstb digital_reset standin_inverter
aflop digital_qb digital_ck null digital_reset digital_q digital_qb standin_flop
aout [digital_q digital_qb] [q qb] standin_dac
.ends
