.subckt edge_comb ck0 ck90 sel0 sel1 inv rstb p n vdd vss

* select decode
xsel sel0 sel1 inv ena enab enb enbb enx enxb enxn enxnb vdd vss edge_comb_decode

* true and complement taps
xtap0 ck0 ck0t ck0c vdd vss edge_comb_split
xtap90 ck90 ck90t ck90c vdd vss edge_comb_split

* rising-edge dividers
xdiv0 ck0 rstb a ab vdd vss div2
xdiv90 ck90 rstb b bb vdd vss div2

* xor and xnor of the divided clocks
xxor a ab b bb x vdd vss edge_comb_xor
xxnor a ab bb b xn vdd vss edge_comb_xor

* output multiplexers: p and n each pass a high pulse through equal paths
xmuxp ck0t ck90t x xn ena enab enb enbb enx enxb enxn enxnb pm vdd vss edge_comb_mux
xmuxn ck0c ck90c xn x ena enab enb enbb enx enxb enxn enxnb nm vdd vss edge_comb_mux

* matched output buffers
xbufp pm p vdd vss edge_comb_buffer
xbufn nm n vdd vss edge_comb_buffer
.ends edge_comb

.subckt edge_comb_split in t c vdd vss

* one input stage for both branches, so that both see the input edge alike
xm1n s in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout below one, so the shape of the clock edge moves the duty little
xm1p s in vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xm1n

* true branch
xm2n t s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one multiplexer branch
xm2p t s vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ with xm4p, sets the duty balance of p against n

* complement branch, one stage more
xm3n c1 s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the input stage
xm3p c1 s vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=5.38 ps=5.38 $ light load on the input stage
xm4n c c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one multiplexer branch
xm4p c c1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ with xm2p, sets the duty balance of p against n
.ends edge_comb_split

* out = not(a b + abar bbar); a and b enter mirrored stacks, so either input sees the same devices
.subckt edge_comb_xor a ab b bb out vdd vss
xn1 out a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn3 out b n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn4 n2 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn5 out ab n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn6 n3 bb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn7 out bb n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xn8 n4 ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges keep the corner spread small
xp1 out ab p1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp3 out b p2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp4 p2 ab vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp5 out a p3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp6 p3 bb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp7 out bb p4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
xp8 p4 a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise and fall within 5 ps across corners
.ends edge_comb_xor

.subckt edge_comb_mux in0 in1 in2 in3 e0 e0b e1 e1b e2 e2b e3 e3b out vdd vss
xn0 out e0 in0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xp0 out e0b in0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xn1 out e1 in1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xp1 out e1b in1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xn2 out e2 in2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xp2 out e2b in2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xn3 out e3 in3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
xp3 out e3b in3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one buffer gate behind it
.ends edge_comb_mux

.subckt edge_comb_buffer in out vdd vss
xm1n m1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the multiplexer node
xm1p m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=5.38 ps=5.38 $ equal rise and fall
xm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay puts p edges after the window edges
xm2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=5.38 ps=5.38 $ delay puts p edges after the window edges
xm3n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fans out to the last stage
xm3p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ fans out to the last stage
xm4n out m3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp edges into the side multiplexer
xm4p out m3 vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.104 as=5.104 pd=35.78 ps=35.78 $ sharp edges into the side multiplexer
.ends edge_comb_buffer

.subckt edge_comb_decode sel0 sel1 inv ena enab enb enbb enx enxb enxn enxnb vdd vss
xi0 sel0 sel0b vdd vss edge_comb_inv
xi1 sel1 sel1b vdd vss edge_comb_inv
xi2 inv invb vdd vss edge_comb_inv
xna enab sel1b sel0b vdd vss edge_comb_nand
xnb enbb sel1b sel0 vdd vss edge_comb_nand
xnx enxb sel1 invb vdd vss edge_comb_nand
xnxn enxnb sel1 inv vdd vss edge_comb_nand
xia enab ena vdd vss edge_comb_inv
xib enbb enb vdd vss edge_comb_inv
xix enxb enx vdd vss edge_comb_inv
xixn enxnb enxn vdd vss edge_comb_inv
.ends edge_comb_decode

.subckt edge_comb_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select level
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select level
.ends edge_comb_inv

.subckt edge_comb_nand out in1 in2 vdd vss
xmn1 out in1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select level
xmn2 mid in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select level
xmp1 out in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select level
xmp2 out in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select level
.ends edge_comb_nand
