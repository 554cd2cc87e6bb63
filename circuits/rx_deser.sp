.subckt rx_deser q0 q1 q2 q3 s0 s0b s90 s90b r0 r1 r2 r3 r4 r5 r6 r7 rxclk vdd vss

* local clock phases, one buffer for each sampler clock
xbuf0 s0 ck0 ck0b vdd vss rx_deser_clock
xbuf2 s0b ck2 ck2b vdd vss rx_deser_clock
xbuf1 s90 ck1 ck1b vdd vss rx_deser_clock
xbuf3 s90b ck3 ck3b vdd vss rx_deser_clock

* first stage, half a period after each sampler decides
xa0 q0 ck2 ck2b a0 vdd vss rx_deser_flop
xa1 q1 ck3 ck3b a1 vdd vss rx_deser_flop
xa2 q2 ck0 ck0b a2 vdd vss rx_deser_flop
xa3 q3 ck1 ck1b a3 vdd vss rx_deser_flop

* align the four bits of one period to the s0 rise two periods on
xb0 a0 ck0 ck0b b0 vdd vss rx_deser_flop
xc0 b0 ck0 ck0b c0 vdd vss rx_deser_flop
xb1 a1 ck2 ck2b b1 vdd vss rx_deser_flop
xc1 b1 ck0 ck0b c1 vdd vss rx_deser_flop
xb2 a2 ck0 ck0b b2 vdd vss rx_deser_flop
xb3 a3 ck0 ck0b b3 vdd vss rx_deser_flop

* word clock
* rstb is tied high because the block has no reset port. The divider starts in whichever state it
* powers up in, and the logic aligns to the period that comes first.
xdiv ck0 vdd half halfb vdd vss div2
xgate0 ck2 half gx gxb vdd vss rx_deser_gate
xgate1 ck2 halfb gy gyb vdd vss rx_deser_gate
xmr1n rxclkb half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ isolates the divider from the logic's clock pin
xmr1p rxclkb half vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ isolates the divider from the logic's clock pin
xmr2n rxclk rxclkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic's clock input and its wire
xmr2p rxclk rxclkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the logic's clock input and its wire

* word banks, the earlier period on the divider's high phase
xr0 c0 gx gxb r0 vdd vss rx_deser_flop
xr1 c1 gx gxb r1 vdd vss rx_deser_flop
xr2 b2 gx gxb r2 vdd vss rx_deser_flop
xr3 b3 gx gxb r3 vdd vss rx_deser_flop
xr4 c0 gy gyb r4 vdd vss rx_deser_flop
xr5 c1 gy gyb r5 vdd vss rx_deser_flop
xr6 b2 gy gyb r6 vdd vss rx_deser_flop
xr7 b3 gy gyb r7 vdd vss rx_deser_flop

* estimated wiring
cwire_ck0 ck0 vss 6f $ estimated wire load
cwire_ck0b ck0b vss 6f $ estimated wire load
cwire_ck2 ck2 vss 4f $ estimated wire load
cwire_ck2b ck2b vss 4f $ estimated wire load
cwire_ck1 ck1 vss 1f $ estimated wire load
cwire_ck1b ck1b vss 1f $ estimated wire load
cwire_ck3 ck3 vss 1f $ estimated wire load
cwire_ck3b ck3b vss 1f $ estimated wire load
cwire_gx gx vss 3f $ estimated wire load
cwire_gxb gxb vss 3f $ estimated wire load
cwire_gy gy vss 3f $ estimated wire load
cwire_gyb gyb vss 3f $ estimated wire load
cwire_half half vss 2f $ estimated wire load
cwire_halfb halfb vss 2f $ estimated wire load
cwire_rxclk rxclk vss 10f $ estimated wire load
.ends rx_deser

.subckt rx_deser_clock in ck ckb vdd vss
xm1n ckb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler clock
xm1p ckb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on the sampler clock
xm2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six flops and the divider in about 40 ps
xm2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives six flops and the divider in about 40 ps
.ends rx_deser_clock

.subckt rx_deser_gate in en ck ckb vdd vss
* in is low whenever en changes, so the gated clock has no glitch
xm1n ckb in mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked nand pull-down, drives four flops
xm2n mid en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked nand pull-down, drives four flops
xm1p ckb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand pull-up, drives four flops
xm2p ckb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nand pull-up, drives four flops
xm3n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four flops
xm3p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four flops
.ends rx_deser_gate

.subckt rx_deser_flop d ck ckb q vdd vss

* master, transparent while ck is low
xm1n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xm1p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xm2n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave pass gate
xm2p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave pass gate
xm3n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
xm3p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper
xm4n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes while ck is high
xm4p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes while ck is high

* slave, transparent while ck is high
xm5n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xm5p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xm6n q s vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the next flop or the logic's flop with its wire
xm6p q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the next flop or the logic's flop with its wire
xm7n sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
xm7p sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper
xm8n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes while ck is low
xm8p sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper closes while ck is low
.ends rx_deser_flop
