* parked in the lane: holds its last decision low
.subckt standin_det_comp inp inn clk q qb vdd vss
rlow q vss 1k
rhigh qb vdd 1k
.ends
