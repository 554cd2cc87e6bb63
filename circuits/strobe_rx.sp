.subckt strobe_rx pad vref s sb vdd vss

* complementary input pairs against vref
* Both tails are held on, because a tail biased from the vref branch starves: the pmos one at ss, and the nmos one
* at ss and -20 degC, where the rise delay then exceeded the fall delay by 146 ps.
xm1p pt vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ always on, keeps the pmos pair fast at ss
xm2p x pad pt vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up of x
xm3p nb vref pt vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xm2p
xm4n x pad nt vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ pull-down of x; this width centres the path's rise-fall difference between -20 and 105 degC at ss
xm5n nb vref nt vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matches xm4n
xm6n nt vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ always on, as xm1p

* restore to full swing
xm7p s x vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ drives the strobe_dl input and its wire
xm7n s x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the strobe_dl input and its wire
xm8p xd x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on x
xm8n xd x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on x
xm9p sb xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ same drive as s
xm9n sb xd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same drive as s

* estimated wiring
cwire_pad pad vss 5f $ estimated wire load
cwire_s s vss 3f $ estimated wire load
cwire_sb sb vss 3f $ estimated wire load
.ends strobe_rx
