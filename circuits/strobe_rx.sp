.subckt strobe_rx pad vref s sb vdd vss

* complementary input pairs against vref
* The nmos tail is biased from the vref branch, which sets the switching point at vref. The pmos tail
* is held on, because a self-biased pmos tail starves the pull-up at ss, where the rise and fall delays
* then differ by 50 ps.
xm1p pt vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ always on, keeps the pmos pair fast at ss
xm2p x pad pt vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up of x, with xm4n balances the rise and fall delays
xm3p nb vref pt vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xm2p
xm4n x pad nt vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pull-down of x
xm5n nb vref nt vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xm4n
xm6n nt nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ self-biased tail, about 30 uA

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
