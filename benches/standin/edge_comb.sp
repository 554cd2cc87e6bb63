.subckt standin_edge_comb ck0 ck90 sel0 sel1 inv rstb p n vdd vss
ain [ck0 ck90 sel0 sel1 inv rstb] [d0 d90 dsel0 dsel1 dinv drstb] standin_adc
areset drstb dreset standin_inverter
aflop0 dq0b d0 null dreset dq0 dq0b standin_flop
aflop90 dq90b d90 null dreset dq90 dq90b standin_flop
axor [dq0 dq90] dx standin_xor
axinv [dx dinv] dxi standin_xor
anot0 dsel0 dsel0b standin_inverter
anot1 dsel1 dsel1b standin_inverter
apick0 [d0 dsel0b dsel1b] t0 standin_and
apick90 [d90 dsel0 dsel1b] t90 standin_and
apickx [dxi dsel1] tx standin_and
aselect [t0 t90 tx] dp standin_or
acomplement dp dn standin_inverter
aout [dp dn] [p n] standin_dac
.ends
