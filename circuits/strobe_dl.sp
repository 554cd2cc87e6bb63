.subckt strobe_dl in out t0 t1 t2 t3 t4 t5 vdd vss

* code complements for the pass gates, static
xmt0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Every bit switches its loads in pairs on adjacent nodes, so that each edge meets one rising and one
* falling transition per pair and the rise and fall delays stay equal. Groups of different bits are
* kept apart by an unloaded stage, which keeps the bit weights additive, and bits 2 to 5 are split into
* two groups on opposite node parities, which cancels the residual rise-fall difference of a group.

* A stage transistor's threshold offset moves one edge direction only, so the stages set the rise-fall
* mismatch of the line, most on the loaded nodes. Stages and loads are four times near-minimum and the
* stage nmos is 0.3 long, which gives an eighth of the threshold spread of a 0.55 by 0.15 nmos and half
* that of a 1.55 by 0.15 pmos at the same delays. Pass gates are kept at three quarters of the load width,
* so that their off junctions slow code 0 less; narrower ones shield the load enough to make the weights
* of neighbouring bits interact.

* input taper
xtaper1p taper1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input gate area of 0.315 um2, the load strobe_rx is sized for
xtaper1n taper1 in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ wide nmos for matching, balanced by the second taper stage
xtaper2p taper2 taper1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.77 l=0.15 ad=0.8033 as=0.8033 pd=6.12 ps=6.12 $ same ratio as the first taper stage
xtaper2n taper2 taper1 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 $ same ratio as the first taper stage

* bit 0, 1 load units a node
xm1p n1 taper2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ stage pmos, rise matched to fall on a loaded node
xm1n n1 taper2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ stage nmos, one unit of load adds about 11 ps at tt
xs1n c1 t0 n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1p c1 tb0 n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc1n vss c1 vss vss sky130_fd_pr__nfet_01v8 w=2.46 l=0.23 ad=0.7134 as=0.7134 pd=5.5 ps=5.5 $ gate load, width trimmed for the binary weight of bit 0
xc1p vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.46 l=0.23 ad=0.7134 as=0.7134 pd=5.5 ps=5.5 $ mirrors the nmos load for a symmetric capacitance
xm2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs2n c2 t0 n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2p c2 tb0 n2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2n vss c2 vss vss sky130_fd_pr__nfet_01v8 w=2.46 l=0.23 ad=0.7134 as=0.7134 pd=5.5 ps=5.5
xc2p vdd c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.46 l=0.23 ad=0.7134 as=0.7134 pd=5.5 ps=5.5

* unloaded stage between groups
xm3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 1, 2 load units a node
xm4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm4n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs4n c4 t1 n4 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs4p c4 tb1 n4 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc4n vss c4 vss vss sky130_fd_pr__nfet_01v8 w=4.76 l=0.21 ad=1.3804 as=1.3804 pd=10.1 ps=10.1 $ gate load, width trimmed for the binary weight of bit 1
xc4p vdd c4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.21 ad=1.3804 as=1.3804 pd=10.1 ps=10.1 $ mirrors the nmos load for a symmetric capacitance
xm5p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm5n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs5n c5 t1 n5 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs5p c5 tb1 n5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc5n vss c5 vss vss sky130_fd_pr__nfet_01v8 w=4.76 l=0.21 ad=1.3804 as=1.3804 pd=10.1 ps=10.1
xc5p vdd c5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.76 l=0.21 ad=1.3804 as=1.3804 pd=10.1 ps=10.1

* unloaded stage between groups
xm6p n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm6n n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 2, 2 load units a node
xm7p n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm7n n7 n6 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs7n c7 t2 n7 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs7p c7 tb2 n7 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc7n vss c7 vss vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06 $ gate load, width trimmed for the binary weight of bit 2
xc7p vdd c7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06 $ mirrors the nmos load for a symmetric capacitance
xm8p n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm8n n8 n7 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs8n c8 t2 n8 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs8p c8 tb2 n8 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc8n vss c8 vss vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06
xc8p vdd c8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06

* unloaded stage between groups
xm9p n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm9n n9 n8 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 2, 2 load units a node
xm10p n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm10n n10 n9 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs10n c10 t2 n10 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs10p c10 tb2 n10 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc10n vss c10 vss vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06
xc10p vdd c10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06
xm11p n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm11n n11 n10 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs11n c11 t2 n11 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs11p c11 tb2 n11 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xc11n vss c11 vss vss sky130_fd_pr__nfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06
xc11p vdd c11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.74 l=0.21 ad=1.3746 as=1.3746 pd=10.06 ps=10.06

* unloaded stage between groups
xm12p n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm12n n12 n11 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 3, 4 load units a node
xm13p n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm13n n13 n12 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs13n c13 t3 n13 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xs13p c13 tb3 n13 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xc13n vss c13 vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06 $ gate load, width trimmed for the binary weight of bit 3
xc13p vdd c13 vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06 $ mirrors the nmos load for a symmetric capacitance
xm14p n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm14n n14 n13 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs14n c14 t3 n14 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xs14p c14 tb3 n14 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xc14n vss c14 vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06
xc14p vdd c14 vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06

* unloaded stage between groups
xm15p n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm15n n15 n14 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 3, 4 load units a node
xm16p n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm16n n16 n15 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs16n c16 t3 n16 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xs16p c16 tb3 n16 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xc16n vss c16 vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06
xc16p vdd c16 vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06
xm17p n17 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm17n n17 n16 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs17n c17 t3 n17 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xs17p c17 tb3 n17 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xc17n vss c17 vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06
xc17p vdd c17 vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.19 ad=2.6796 as=2.6796 pd=19.06 ps=19.06

* unloaded stage between groups
xm18p n18 n17 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm18n n18 n17 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 4, 8 load units a node
xm19p n19 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm19n n19 n18 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs19n c19 t4 n19 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs19p c19 tb4 n19 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc19n vss c19 vss vss sky130_fd_pr__nfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42 $ gate load, width trimmed for the binary weight of bit 4
xc19p vdd c19 vdd vdd sky130_fd_pr__pfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42 $ mirrors the nmos load for a symmetric capacitance
xm20p n20 n19 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm20n n20 n19 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs20n c20 t4 n20 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs20p c20 tb4 n20 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc20n vss c20 vss vss sky130_fd_pr__nfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42
xc20p vdd c20 vdd vdd sky130_fd_pr__pfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42

* unloaded stage between groups
xm21p n21 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm21n n21 n20 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 4, 8 load units a node
xm22p n22 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm22n n22 n21 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs22n c22 t4 n22 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs22p c22 tb4 n22 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc22n vss c22 vss vss sky130_fd_pr__nfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42
xc22p vdd c22 vdd vdd sky130_fd_pr__pfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42
xm23p n23 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm23n n23 n22 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs23n c23 t4 n23 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs23p c23 tb4 n23 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc23n vss c23 vss vss sky130_fd_pr__nfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42
xc23p vdd c23 vdd vdd sky130_fd_pr__pfet_01v8 w=18.92 l=0.171 ad=5.4868 as=5.4868 pd=38.42 ps=38.42

* unloaded stage between groups
xm24p n24 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm24n n24 n23 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 5, 8 load units a node
xm25p n25 n24 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm25n n25 n24 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs25n c25 t5 n25 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs25p c25 tb5 n25 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc25n vss c25 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36 $ gate load, width trimmed for the binary weight of bit 5
xc25p vdd c25 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36 $ mirrors the nmos load for a symmetric capacitance
xm26p n26 n25 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm26n n26 n25 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs26n c26 t5 n26 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs26p c26 tb5 n26 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc26n vss c26 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc26p vdd c26 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xm27p n27 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm27n n27 n26 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs27n c27 t5 n27 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs27p c27 tb5 n27 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc27n vss c27 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc27p vdd c27 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xm28p n28 n27 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm28n n28 n27 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs28n c28 t5 n28 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs28p c28 tb5 n28 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc28n vss c28 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc28p vdd c28 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36

* unloaded stage between groups
xm29p n29 n28 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm29n n29 n28 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 5, 8 load units a node
xm30p n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm30n n30 n29 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs30n c30 t5 n30 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs30p c30 tb5 n30 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc30n vss c30 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc30p vdd c30 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xm31p n31 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm31n n31 n30 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs31n c31 t5 n31 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs31p c31 tb5 n31 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc31n vss c31 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc31p vdd c31 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xm32p n32 n31 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm32n n32 n31 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs32n c32 t5 n32 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs32p c32 tb5 n32 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc32n vss c32 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc32p vdd c32 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xm33p n33 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xm33n n33 n32 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xs33n c33 t5 n33 vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xs33p c33 tb5 n33 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xc33n vss c33 vss vss sky130_fd_pr__nfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36
xc33p vdd c33 vdd vdd sky130_fd_pr__pfet_01v8 w=17.89 l=0.15 ad=5.1881 as=5.1881 pd=36.36 ps=36.36

* output stage
xm34p out n33 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the s2d input and its wire
xm34n out n33 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 0.3 long for matching at the drive the s2d input needs

* estimated wiring
cwire_out out vss 3f $ estimated wire load
.ends strobe_dl
