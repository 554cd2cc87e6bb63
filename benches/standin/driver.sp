.subckt standin_driver in pad vdd vss
bdrive drive vss v = {vdd} * 0.5 * (1 - tanh(20 * (v(in) - {vdd / 2})))
rsource drive pad 80
cin in vss 20f
.ends
