* pad polarity: out follows the selected data, inverted, like a merged CMOS pre-driver stage
.subckt standin_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss
ain [d0 d1 d2 d3 ck0 ck90 ck180 ck270] [e0 e1 e2 e3 c0 c90 c180 c270] standin_adc
aw0 [c0 c270] w0 standin_and
aw1 [c90 c0] w1 standin_and
aw2 [c180 c90] w2 standin_and
aw3 [c270 c180] w3 standin_and
as0 [e0 w0] s0 standin_and
as1 [e1 w1] s1 standin_and
as2 [e2 w2] s2 standin_and
as3 [e3 w3] s3 standin_and
aany [s0 s1 s2 s3] any standin_or
ainvert any anyb standin_inverter
aout [anyb] [out] standin_dac
.ends
