.subckt skew_dl in out k0 k1 k2 k3 k4 vdd vss
x1 in s1 k0 k1 k2 k3 k4 vdd vss skew_dl_half
x2 s1 s2 k0 k1 k2 k3 k4 vdd vss skew_dl_half

* output buffer, so both halves see the same load
xmo1_n o1 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load as a half input
xmo1_p o1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same load as a half input
xmo2_n out o1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same fanout as xmo1
xmo2_p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ ratio trims rise against fall
.ends skew_dl

* Each half inverts, so every edge crosses one rising and one falling node with the same code. The rising
* and falling delays of the line then agree at every code.
.subckt skew_dl_half in out k0 k1 k2 k3 k4 vdd vss

* restore the edge
xma_n a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the sense inverter
xma_p a in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ light load on the sense inverter
xmb_n b a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper
xmb_p b a vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ taper
xmt_n t b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp gate edge for the driver
xmt_p t b vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ sharp gate edge for the driver

* driven node
xmd_n e t vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small beside the resistor
xmd_p e t vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ small beside the resistor
* The kit's xhigh_po model turns to a negative resistance at tens of volts and an operating-point search can
* settle there; benches skip the operating point and ramp the supply.
xr1 e n vss sky130_fd_pr__res_xhigh_po w=5.73 l=2.5 $ sets the step with xr2 and xr3, each long for a small voltage coefficient
xr2 e n vss sky130_fd_pr__res_xhigh_po w=5.73 l=2.5 $ in parallel with xr1
xr3 e n vss sky130_fd_pr__res_xhigh_po w=5.73 l=2.5 $ in parallel with xr1
xms0 p0 k0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length, so that an on plate holds still and rise and fall stay alike over the codes
xc0 p0 n sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53 $ unit, sized with the resistors for a 2.1 ps line step at ff and 105 degC
cplate0 p0 vss 1f $ estimated plate and route capacitance, 1 fF a unit
xmt0 p0 k0 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to the node while off
xms1 p1 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ scaled with its units
xc1 p1 n sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53 m=2 $ two units
cplate1 p1 vss 2f $ scaled with its units
xmt1 p1 k1 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ ties the plate to the node while off
xms2 p2 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ scaled with its units
xc2 p2 n sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53 m=4 $ four units
cplate2 p2 vss 4f $ scaled with its units
xmt2 p2 k2 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ ties the plate to the node while off
xms3 p3 k3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ scaled with its units
xc3 p3 n sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53 m=8 $ eight units
cplate3 p3 vss 8f $ scaled with its units
xmt3 p3 k3 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ ties the plate to the node while off
xms4 p4 k4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ scaled with its units
xc4 p4 n sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53 m=16 $ sixteen units
cplate4 p4 vss 16f $ scaled with its units
xmt4 p4 k4 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ ties the plate to the node while off
cwire_n n vss 3f $ estimated wire load

* sense
xms_n out n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the slow node
xms_p out n vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ light load on the slow node
.ends skew_dl_half
