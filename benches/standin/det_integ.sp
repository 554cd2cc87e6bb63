* parked in the lane: both integrators precharged, inputs loaded
.subckt standin_det_integ p n ck mode half swap win rst outp outn vdd vss
cload_p p vss 10f
cload_n n vss 10f
cload_ck ck vss 5f
rhold_p outp vdd 1k
rhold_n outn vdd 1k
.ends
