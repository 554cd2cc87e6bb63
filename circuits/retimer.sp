.subckt retimer_flop d ck q vdd vss

* clock phases
xc1n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the phase
xc1p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the phase
xc2n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
xc2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four gates

* master, transparent while ck is low
xmtn d ckn a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on clk250
xmtp d ckp a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on clk250
xmin b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the slave gate only
xmip b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the slave gate only
xmfp1 mfp b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xmfp2 a ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xmfn2 a ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xmfn1 mfn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ weak keeper

* slave, transparent while ck is high
xstn b ckp c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole phase to settle
xstp b ckn c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole phase to settle
xsin q c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ s drives about 15 fF
xsip q c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ s drives about 15 fF
xsfp1 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xsfp2 c ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xsfn2 c ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xsfn1 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ weak keeper
.ends

.subckt retimer_latch d g gb y vdd vss

* pass gate, open while g is high
xtn d g a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the data settle a phase ahead
xtp d gb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the data settle a phase ahead

* storage
xin y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sized for the output latch's mux4 input
xip y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sized for the output latch's mux4 input
xfp1 fp y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xfp2 a g fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xfn2 a gb fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ weak keeper
xfn1 fn y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ weak keeper
.ends

.subckt retimer_gate ck en g gb vdd vss

* nand
xn1 gb ck x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.21 pd=3.94 ps=1.93 $ clock input on top
xn2 x en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.21 as=0.4872 pd=1.93 ps=3.94 $ enable settles first
xp1 gb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ balances the nand edges
xp2 gb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ balances the nand edges

* gate drive
xin g gb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives eight latch gates
xip g gb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives eight latch gates
.ends

.subckt retimer_clkbuf ck g gb vdd vss
xi1n gb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small gate on the phase
xi1p gb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on the phase
xi2n g gb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one latch
xi2p g gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one latch
.ends

.subckt retimer_mux2 a b s sn y vdd vss
xan a s y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, the select settles half a period ahead
xap a sn y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, the select settles half a period ahead
xbn b sn y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, the select settles half a period ahead
xbp b s y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, the select settles half a period ahead
.ends

.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss

* Period select. clk250 leads ck0 by 0.3 to 1.5 ns, so ck0 rises while clk250 is high in the first
* period of each word and low in the second; s is high in the first and s2 follows it half a period later.
xfs clk250 ck0 s vdd vss retimer_flop
xseln sb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates and two pass pairs
xselp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two gates and two pass pairs
xbs2 ck180 gs2 gs2b vdd vss retimer_clkbuf
xls2 s gs2 gs2b s2b vdd vss retimer_latch
xsel2n s2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two pass pairs
xsel2p s2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two pass pairs

* word hold, open while ck90 is high in the first period
xgh ck90 s gh ghb vdd vss retimer_gate
xlh0 d0 gh ghb h0 vdd vss retimer_latch
xlh1 d1 gh ghb h1 vdd vss retimer_latch
xlh2 d2 gh ghb h2 vdd vss retimer_latch
xlh3 d3 gh ghb h3 vdd vss retimer_latch
xlh4 d4 gh ghb h4 vdd vss retimer_latch
xlh5 d5 gh ghb h5 vdd vss retimer_latch
xlh6 d6 gh ghb h6 vdd vss retimer_latch
xlh7 d7 gh ghb h7 vdd vss retimer_latch

* upper nibble, open while ck180 is high in the second period
xgu ck180 sb gu gub vdd vss retimer_gate
xlu0 h4 gu gub ub0 vdd vss retimer_latch
xu0n u0 ub0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the polarity of h
xu0p u0 ub0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the polarity of h
xlu1 h5 gu gub ub1 vdd vss retimer_latch
xu1n u1 ub1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the polarity of h
xu1p u1 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the polarity of h
xlu2 h6 gu gub ub2 vdd vss retimer_latch
xu2n u2 ub2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the polarity of h
xu2p u2 ub2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the polarity of h
xlu3 h7 gu gub ub3 vdd vss retimer_latch
xu3n u3 ub3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the polarity of h
xu3p u3 ub3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the polarity of h

* output latches, closing as each window opens
xbq0 ck180 gq0 gq0b vdd vss retimer_clkbuf
xmq0 h0 u0 s2 s2b m0 vdd vss retimer_mux2
xlq0 m0 gq0 gq0b q0 vdd vss retimer_latch
xbq1 ck270 gq1 gq1b vdd vss retimer_clkbuf
xmq1 h1 u1 s2 s2b m1 vdd vss retimer_mux2
xlq1 m1 gq1 gq1b q1 vdd vss retimer_latch
xbq2 ck0 gq2 gq2b vdd vss retimer_clkbuf
xmq2 u2 h2 s sb m2 vdd vss retimer_mux2
xlq2 m2 gq2 gq2b q2 vdd vss retimer_latch
xbq3 ck90 gq3 gq3b vdd vss retimer_clkbuf
xmq3 u3 h3 s sb m3 vdd vss retimer_mux2
xlq3 m3 gq3 gq3b q3 vdd vss retimer_latch

* wiring
cwire_s s vss 4f $ estimated wire load
cwire_sb sb vss 4f $ estimated wire load
cwire_s2 s2 vss 4f $ estimated wire load
cwire_s2b s2b vss 4f $ estimated wire load
cwire_gh gh vss 4f $ estimated wire load
cwire_ghb ghb vss 4f $ estimated wire load
cwire_gu gu vss 4f $ estimated wire load
cwire_gub gub vss 4f $ estimated wire load
cwire_q0 q0 vss 5f $ estimated wire load
cwire_q1 q1 vss 5f $ estimated wire load
cwire_q2 q2 vss 5f $ estimated wire load
cwire_q3 q3 vss 5f $ estimated wire load
.ends
