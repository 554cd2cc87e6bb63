.subckt dcc_pair ck0_in ck90_in en ck0_out ck90_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 search vdd vss
x0 ck0_in en ck0_out a0 a1 a2 a3 a4 search vdd vss dcc_pair_corrector
x90 ck90_in en ck90_out b0 b1 b2 b3 b4 search vdd vss dcc_pair_corrector
.ends dcc_pair

* The rising edge comes from the falling event of node na (16 units, fixed) and the falling edge from the
* falling event of node nb (code units). Both nodes are built alike, so code 16 leaves the duty as it came.
.subckt dcc_pair_corrector in en out c0 c1 c2 c3 c4 search vdd vss

* enable latch, transparent while in is low
xmib_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock only
xmib_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock only
xmla_p la en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static enable, minimum
xmlb_p enlb in la vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static enable, minimum
xmlb_n enlb inb lc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static enable, minimum
xmla_n lc en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static enable, minimum
xmle_n enl enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gate inputs
xmle_p enl enlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gate inputs
xmka_p ka enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper while in is high
xmkb_p enlb inb ka vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper while in is high
xmkb_n enlb in kc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper while in is high
xmka_n kc enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper while in is high

* gated clock for the rising-edge path
xmga1_n ga in gam vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ pairs with the o pull-down
xmga2_n gam enl vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ pairs with the o pull-down
xmga1_p ga in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset edge, not timed
xmga2_p ga enl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks ga high
xmha_n ha ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets na through its pmos
xmha_p ha ga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pull-up as the gb nand
xmhd_n hd ha vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ copies the yb nand load on gb
xmhd_p hd ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the yb nand load on gb

* gated clock for the falling-edge path
xmgb1_n gb in gbm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset edge, not timed
xmgb2_n gbm enl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset edge, not timed
xmgb1_p gb in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same pull-up as ha
xmgb2_p gb enl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parks gb high, nb low

* fixed node na, 16 units on, 15 and a half off as dummies
xmda_n ra ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small beside the resistor
xra ra na vss sky130_fd_pr__res_xhigh_po w=5.73 l=3.05 $ sets the step, long enough to keep the kit's voltage coefficient small
xmda_p na ha vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ resets 31 units with their plate estimates within the ss high time, so a code jump settles in one period
xmsa0 pa0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off dummy
xca0 pa0 na sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ unit, sized with xra for a 7 ps step at ff and 105 degC
cplate_a0 pa0 vss 1f $ estimated plate and route capacitance, 1 fF a unit until the pair is extracted
xmta0 pa0 vss na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties an off plate to the node
xmsa1 pa1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ off dummy
xca1 pa1 na sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=2 $ two units
cplate_a1 pa1 vss 2f $ scaled with its units
xmta1 pa1 vss na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ ties an off plate to the node
xmsa2 pa2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ off dummy
xca2 pa2 na sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=4 $ four units
cplate_a2 pa2 vss 4f $ scaled with its units
xmta2 pa2 vss na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ ties an off plate to the node
xmsa3 pa3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ off dummy
xca3 pa3 na sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=8 $ eight units
cplate_a3 pa3 vss 8f $ scaled with its units
xmta3 pa3 vss na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ ties an off plate to the node
xmsa4 pa4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ always on
xca4 pa4 na sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=16 $ sixteen units
cplate_a4 pa4 vss 16f $ scaled with its units
xmta4 pa4 vdd na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ off, matches the coded node
xmsah pah vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off dummy of the search unit
xcah pah na sky130_fd_pr__cap_mim_m3_1 w=1.48 l=1.48 $ half a unit
cplate_ah pah vss 0.5f $ estimated plate and route capacitance of the half unit
xmtah pah vss na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the dummy plate to the node
cwire_na na vss 5f $ estimated wire load

* coded node nb
xmdb_n rb gb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small beside the resistor
xrb rb nb vss sky130_fd_pr__res_xhigh_po w=5.73 l=3.05 $ same as xra
xmdb_p nb gb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as xmda_p
xmsb0 pb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 um long, its resistance at ss trims the step there
xcb0 pb0 nb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ same unit as xca0
cplate_b0 pb0 vss 1f $ same estimate as the fixed node
xmtb0 pb0 c0 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to the node while off
xmsb1 pb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ scaled with its units
xcb1 pb1 nb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=2 $ two units
cplate_b1 pb1 vss 2f $ scaled with its units
xmtb1 pb1 c1 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ ties the plate to the node while off
xmsb2 pb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ scaled with its units
xcb2 pb2 nb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=4 $ four units
cplate_b2 pb2 vss 4f $ scaled with its units
xmtb2 pb2 c2 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ ties the plate to the node while off
xmsb3 pb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ scaled with its units
xcb3 pb3 nb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=8 $ eight units
cplate_b3 pb3 vss 8f $ scaled with its units
xmtb3 pb3 c3 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ ties the plate to the node while off
xmsb4 pb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ scaled with its units
xcb4 pb4 nb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=16 $ sixteen units
cplate_b4 pb4 vss 16f $ scaled with its units
xmtb4 pb4 c4 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ ties the plate to the node while off
* The search unit lengthens the high time by about half a step while the duty loops decide, so that the upper
* code of each bracket lies within half a step of the target once it is off.
xmsbh pbh search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the unit switches
xcbh pbh nb sky130_fd_pr__cap_mim_m3_1 w=1.48 l=1.48 $ half a unit
cplate_bh pbh vss 0.5f $ estimated plate and route capacitance of the half unit
xmtbh pbh search nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the plate to the node while off
cwire_nb nb vss 5f $ estimated wire load

* node sensing
xmxa_n xa na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the slow node
xmxa_p xa na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the slow node
xmxb_n xb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xa
xmxb_p xb nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa

* reset request, released as soon as in rises
xmyb1_n yb xb ybm vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ same load on xb as the latch puts on xa
xmyb2_n ybm gb vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ pairs with the latch set stack
xmyb1_p yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the load of xa
xmyb2_p yb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release before na falls at code 31

* set-reset latch, reset dominant: ob = not(yb and (xa or o))
xmo1_n ob yb om vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ set edge
xmo2_n om xa vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ set edge
xmo3_n om o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the set state
xmo1_p ob yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ reset edge, pairs with the o pull-up
xmo2_p op xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reset state
xmo3_p ob o op vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reset state
xmo_n o ob vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ pairs with the ga nand
xmo_p o ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs with the latch pull-up

* output buffer
xmb1_n o1 o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper to the output
xmb1_p o1 o vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper to the output
xmb2_n out o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the skew line input
xmb2_p out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ drives the skew line input
.ends dcc_pair_corrector
