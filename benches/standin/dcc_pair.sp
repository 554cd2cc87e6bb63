* the codes arrive as instance parameters; the code ports and search, low after correction, are only loaded
.subckt standin_dcc_pair ck0_in ck90_in en ck0_out ck90_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 search vdd vss code_a=16 code_b=16 step=9p
.model standin_dcc_a d_buffer(rise_delay={60p + 16 * step} fall_delay={60p + code_a * step})
.model standin_dcc_b d_buffer(rise_delay={60p + 16 * step} fall_delay={60p + code_b * step})
ain [ck0_in ck90_in en] [digital_a digital_b digital_en] standin_adc
adelay_a digital_a delayed_a standin_dcc_a
adelay_b digital_b delayed_b standin_dcc_b
agate_a [delayed_a digital_en] gated_a standin_and
agate_b [delayed_b digital_en] gated_b standin_and
aout [gated_a gated_b] [ck0_out ck90_out] standin_dac
.ends
