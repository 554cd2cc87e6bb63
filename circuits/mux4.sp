.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss

* Each leg is a data inverter into two clocked pass pairs. The nmos and pmos stacks share their inner
* nodes, so the data inverter sets them before the window opens and no charge from an earlier bit reaches out.

* leg 0, window from ck0 rise to ck90 rise
xd0n x0 d0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ sets x and y within half a period
xd0p x0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ sets x and y within half a period
xc0n y0 ck270 x0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xc0p y0 ck90 x0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out
xo0n out ck0 y0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xo0p out ck180 y0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out

* leg 1, window from ck90 rise to ck180 rise
xd1n x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ sets x and y within half a period
xd1p x1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ sets x and y within half a period
xc1n y1 ck0 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xc1p y1 ck180 x1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out
xo1n out ck90 y1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xo1p out ck270 y1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out

* leg 2, window from ck180 rise to ck270 rise
xd2n x2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ sets x and y within half a period
xd2p x2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ sets x and y within half a period
xc2n y2 ck90 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xc2p y2 ck270 x2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out
xo2n out ck180 y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xo2p out ck0 y2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out

* leg 3, window from ck270 rise to ck0 rise
xd3n x3 d3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ sets x and y within half a period
xd3p x3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ sets x and y within half a period
xc3n y3 ck180 x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xc3p y3 ck0 x3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out
xo3n out ck270 y3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ clock load under 15 fF a phase
xo3p out ck90 y3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ balances the rising edge of out

* wiring
cwire_ck0 ck0 vss 1f $ estimated wire load
cwire_ck90 ck90 vss 1f $ estimated wire load
cwire_ck180 ck180 vss 1f $ estimated wire load
cwire_ck270 ck270 vss 1f $ estimated wire load
cwire_out out vss 2f $ estimated wire load
.ends
