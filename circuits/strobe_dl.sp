.subckt strobe_dl in out t0 t1 t2 t3 t4 t5 vdd vss

* code complements for the pass gates
xmt0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmt0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmt1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmt1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmt2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmt2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmt3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmt3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmt4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmt4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmt5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmt5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* Every bit switches its loads in pairs on adjacent nodes, so that each edge meets one rising and one
* falling transition per pair and the rise and fall delays stay equal. Groups of different bits are
* kept apart by an unloaded stage, which keeps the bit weights additive, and bits 2 to 5 are split into
* two groups on opposite node parities, which cancels the residual rise-fall difference of a group.

* bit 0, 1 load units a node
xm1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs1n c1 t0 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate scaled with its load
xs1p c1 tb0 n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate scaled with its load
xc1n vss c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, length trimmed for the binary weight of bit 0
xc1p vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the nmos load for a symmetric capacitance
xm2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs2n c2 t0 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate scaled with its load
xs2p c2 tb0 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate scaled with its load
xc2n vss c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, length trimmed for the binary weight of bit 0
xc2p vdd c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 1, 2 load units a node
xm4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm4n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs4n c4 t1 n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xs4p c4 tb1 n4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xc4n vss c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, length trimmed for the binary weight of bit 1
xc4p vdd c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the nmos load for a symmetric capacitance
xm5p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm5n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs5n c5 t1 n5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xs5p c5 tb1 n5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xc5n vss c5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, length trimmed for the binary weight of bit 1
xc5p vdd c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm6p n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm6n n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 2, 2 load units a node
xm7p n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm7n n7 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs7n c7 t2 n7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xs7p c7 tb2 n7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xc7n vss c7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, length trimmed for the binary weight of bit 2
xc7p vdd c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the nmos load for a symmetric capacitance
xm8p n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm8n n8 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs8n c8 t2 n8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xs8p c8 tb2 n8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xc8n vss c8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, length trimmed for the binary weight of bit 2
xc8p vdd c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm9p n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm9n n9 n8 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 2, 2 load units a node
xm10p n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm10n n10 n9 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs10n c10 t2 n10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xs10p c10 tb2 n10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xc10n vss c10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, length trimmed for the binary weight of bit 2
xc10p vdd c10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the nmos load for a symmetric capacitance
xm11p n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm11n n11 n10 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs11n c11 t2 n11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xs11p c11 tb2 n11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate scaled with its load
xc11n vss c11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, length trimmed for the binary weight of bit 2
xc11p vdd c11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.21 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm12p n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm12n n12 n11 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 3, 4 load units a node
xm13p n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm13n n13 n12 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs13n c13 t3 n13 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xs13p c13 tb3 n13 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xc13n vss c13 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate load, length trimmed for the binary weight of bit 3
xc13p vdd c13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirrors the nmos load for a symmetric capacitance
xm14p n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm14n n14 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs14n c14 t3 n14 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xs14p c14 tb3 n14 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xc14n vss c14 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate load, length trimmed for the binary weight of bit 3
xc14p vdd c14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm15p n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm15n n15 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 3, 4 load units a node
xm16p n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm16n n16 n15 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs16n c16 t3 n16 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xs16p c16 tb3 n16 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xc16n vss c16 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate load, length trimmed for the binary weight of bit 3
xc16p vdd c16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirrors the nmos load for a symmetric capacitance
xm17p n17 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm17n n17 n16 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs17n c17 t3 n17 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xs17p c17 tb3 n17 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate scaled with its load
xc17n vss c17 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate load, length trimmed for the binary weight of bit 3
xc17p vdd c17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm18p n18 n17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm18n n18 n17 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 4, 8 load units a node
xm19p n19 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm19n n19 n18 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs19n c19 t4 n19 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs19p c19 tb4 n19 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc19n vss c19 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate load, length trimmed for the binary weight of bit 4
xc19p vdd c19 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ mirrors the nmos load for a symmetric capacitance
xm20p n20 n19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm20n n20 n19 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs20n c20 t4 n20 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs20p c20 tb4 n20 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc20n vss c20 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate load, length trimmed for the binary weight of bit 4
xc20p vdd c20 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm21p n21 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm21n n21 n20 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 4, 8 load units a node
xm22p n22 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm22n n22 n21 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs22n c22 t4 n22 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs22p c22 tb4 n22 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc22n vss c22 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate load, length trimmed for the binary weight of bit 4
xc22p vdd c22 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ mirrors the nmos load for a symmetric capacitance
xm23p n23 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm23n n23 n22 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs23n c23 t4 n23 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs23p c23 tb4 n23 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc23n vss c23 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate load, length trimmed for the binary weight of bit 4
xc23p vdd c23 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.171 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm24p n24 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm24n n24 n23 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 5, 8 load units a node
xm25p n25 n24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm25n n25 n24 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs25n c25 t5 n25 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs25p c25 tb5 n25 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc25n vss c25 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc25p vdd c25 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance
xm26p n26 n25 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm26n n26 n25 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs26n c26 t5 n26 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs26p c26 tb5 n26 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc26n vss c26 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc26p vdd c26 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance
xm27p n27 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm27n n27 n26 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs27n c27 t5 n27 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs27p c27 tb5 n27 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc27n vss c27 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc27p vdd c27 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance
xm28p n28 n27 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm28n n28 n27 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs28n c28 t5 n28 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs28p c28 tb5 n28 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc28n vss c28 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc28p vdd c28 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance

* unloaded stage between groups
xm29p n29 n28 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm29n n29 n28 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt

* bit 5, 8 load units a node
xm30p n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm30n n30 n29 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs30n c30 t5 n30 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs30p c30 tb5 n30 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc30n vss c30 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc30p vdd c30 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance
xm31p n31 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm31n n31 n30 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs31n c31 t5 n31 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs31p c31 tb5 n31 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc31n vss c31 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc31p vdd c31 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance
xm32p n32 n31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm32n n32 n31 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs32n c32 t5 n32 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs32p c32 tb5 n32 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc32n vss c32 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc32p vdd c32 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance
xm33p n33 n32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ rise matched to fall on a loaded node
xm33n n33 n32 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one unit of load adds about 11 ps at tt
xs33n c33 t5 n33 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xs33p c33 tb5 n33 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ pass gate scaled with its load
xc33n vss c33 vss vss sky130_fd_pr__nfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ gate load, length trimmed for the binary weight of bit 5
xc33p vdd c33 vdd vdd sky130_fd_pr__pfet_01v8 w=3.091 l=0.15 ad=0.8964 as=0.8964 pd=6.762 ps=6.762 $ mirrors the nmos load for a symmetric capacitance

* output stage
xm34p out n33 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the s2d input and its wire
xm34n out n33 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ drives the s2d input and its wire

* estimated wiring
cwire_out out vss 3f $ estimated wire load
.ends strobe_dl
