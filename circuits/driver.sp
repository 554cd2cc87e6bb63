.subckt driver in pad vdd vss

* first stage
xm1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the mux node
xm1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load on the mux node

* gate drivers
xm2pn gp n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout about 5 into the pull-up gate
xm2pp gp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout about 5 into the pull-up gate
xm2nn gn n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balances rising and falling launch at ss
xm2np gn n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balances rising and falling launch at ss

* output stage
xmop pad gp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ about 80 ohm at mid-swing, tt
xmon pad gn vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=10 ad=3.77 as=4.524 pd=28.9 ps=34.68 $ about 80 ohm at mid-swing, tt

* wiring
cwire_n1 n1 vss 2f $ estimated wire load
cwire_gp gp vss 8f $ estimated wire load
cwire_gn gn vss 4f $ estimated wire load
cwire_pad pad vss 20f $ estimated wire load
.ends
