.subckt det_integ p n ck mode half swap win rst outp outn vdd vss

* control levels: solo_a is high when side a takes one unit (skew mode with swap 1), solo_b likewise
xirst rst rstb vdd vss det_integ_inv
xiswap swap swapb vdd vss det_integ_inv
xnsa soloab mode swap vdd vss det_integ_nand
xisa soloab soloa vdd vss det_integ_inv
xnsb solobb mode swapb vdd vss det_integ_nand
xisb solobb solob vdd vss det_integ_inv

* side signals: sa is p with swap 0 and n with swap 1, sb the other
xmpa p swapb sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate
xmpap p swap sa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one gate
xmna n swap sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate
xmnap n swapb sa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one gate
xmnb n swapb sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate
xmnbp n swap sb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one gate
xmpb p swap sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate
xmpbp p swapb sb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one gate

* window of four periods from a flip-flop clocked by ck
xflop ck win rst wbar vdd vss det_integ_flop

* The window is passed on while p is high, so that it changes far from every rising edge of p and n: p and
* n rise up to 400 ps after ck, too close to the flip-flop's output for a clean hold in the side latches.
xm1p wbar p wbar1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control level
xm1pp wbar n wbar1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control level
xm1n wp wbar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both side latches
xm1np wp wbar1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives both side latches

* each side takes whole pulses only: its window is held while its signal is high, then gates the signal
xgatea sa sb wp rstb ga ra vdd vss det_integ_gate
xgateb sb sa wp rstb gb rb vdd vss det_integ_gate

* side a on outp: a pair of units unless side a takes one unit, a third unit in skew mode
xa12 outp ga ra soloab rst vdd vss det_integ_pair
xa3 outp ga ra mode rst vdd vss det_integ_unit
xad outp gb rb soloa rst vdd vss det_integ_dummy

* side b on outn, the mirror of side a
xb12 outn gb rb solobb rst vdd vss det_integ_pair
xb3 outn gb rb mode rst vdd vss det_integ_unit
xbd outn ga ra solob rst vdd vss det_integ_dummy

* integrators, second capacitor at half rate
xca outp vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF sets the 2 Gb/s swing
xcb outn vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF sets the 2 Gb/s swing
xca2 outp ha sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ doubles the total at 1 Gb/s
xcb2 outn hb sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ doubles the total at 1 Gb/s
xsa outp ha half vdd vss det_integ_plate
xsb outn hb half vdd vss det_integ_plate

* precharge to vdd while rst is high
xpa outp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ settles 9 pF to 0.1 mV within 1.4 periods at 2 Gb/s
xpb outn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ settles 9 pF to 0.1 mV within 1.4 periods at 2 Gb/s
.ends det_integ

* One resistor unit from an integrator to its far node. The far node is grounded while the gated side
* signal g is high and joined to the integrator while g is low, so a pulse costs the integrator v/r for
* its high time plus the far node's charge. The refill's nmos gate r rises only after g has fallen and
* falls before g rises, so the refill never shorts the integrator to ground.
.subckt det_integ_unit near g r en rst vdd vss
xres near far vss sky130_fd_pr__res_high_po w=5.73 l=70.5 $ 4 kohm in 404 um2 for matching
xm1 far g x1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ empties the far node within 30 ps
xm2 x1 en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, 50 ohm against the unit
xm3 far r near vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills the far node below 1 V within 100 ps
xm4 far g near vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills the far node above 1 V within 100 ps
xm5 x1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears x1, charged through the switch while disabled, in reset
.ends det_integ_unit

* two units on one far node, every device twice as wide
.subckt det_integ_pair near g r en rst vdd vss
xres1 near far vss sky130_fd_pr__res_high_po w=5.73 l=70.5 $ 4 kohm in 404 um2 for matching
xres2 near far vss sky130_fd_pr__res_high_po w=5.73 l=70.5 $ 4 kohm in 404 um2 for matching
xm1 far g x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units' switch
xm2 x1 en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units' enable
xm3 far r near vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units' refill below 1 V
xm4 far g near vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units' refill above 1 V
xm5 x1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears x1, charged through the switch while disabled, in reset
.ends det_integ_pair

* The far node of a pair without its resistors, driven by the other side's gated signal. On the side that
* takes one unit in skew mode it is grounded while the other side discharges and refilled for the rest of
* the period, so that both sides lose the charge of three far nodes a period at the voltage they have after
* discharging; the long refill completes even where the refill switches are weakest. Idle, it is joined to
* its integrator whenever that integrator discharges, where it matches the other side's idle pair.
.subckt det_integ_dummy near g r en rst vdd vss
xbody far far vss sky130_fd_pr__res_high_po w=5.73 l=70.5 $ both ends on one node: two far-node capacitances
xm1 far g x1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units' switch
xm2 x1 en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units' enable
xm3 far r near vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pair's refill
xm4 far g near vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the pair's refill
xm5 x1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears x1, charged through the switch while disabled, in reset
.ends det_integ_dummy

* Gated side signal: the window passes while s is low and is held on the nand input while s is high, so that
* g carries whole pulses of s only. The held level is dynamic for at most three quarters of a period; rstb
* keeps g low while parked. The refill enable r falls with the early copy ge before g rises and rises only
* after g has fallen, and it stays high outside pulses, so that no refill switch toggles onto the
* integrator after the window.
.subckt det_integ_gate s sbar w rstb g r vdd vss
xm1 w sbar wl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control level
xm2 w s wl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control level
xm3 gbar s m1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ signal input, sets the pulse width
xm4 m1 wl m2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ static during a pulse
xm5 m2 rstb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ static during a pulse
xm6 gbar s vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ late fall of g offsets the far node fall
xm7 gbar wl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during a pulse
xm8 gbar rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during a pulse
xm9 g gbar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp edges into five switches
xm10 g gbar vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.104 as=5.104 pd=35.78 ps=35.78 $ sharp edges into five switches
xm11 ge gbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, ahead of g
xm12 ge gbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load, ahead of g
xm13 r ge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refill off before g rises
xm14 r g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refill off while g is high
xm15 r ge r1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ refill on once both are low
xm16 r1 g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ refill on once both are low
.ends det_integ_gate

* A rising-edge flip-flop cleared by rst. The master holds its level dynamically for half a period.
.subckt det_integ_flop ck d rst qb vdd vss
xmc1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the clock
xmc2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the clock
xmm1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master transparent while ck is low
xmm2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master transparent while ck is low
xmm3 mb m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave within 30 ps
xmm4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives the slave within 30 ps
xms1 mb ck s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slave transparent while ck is high
xms2 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slave transparent while ck is high
xmq1 q s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor with rst clears q
xmq2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor with rst clears q
xmq3 q1 s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor with rst clears q
xmq4 q rst q1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor with rst clears q
xmk1 s ckb k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ck is low
xmk2 k1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ck is low
xmk3 s ck k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ck is low
xmk4 k2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ck is low
xmi1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ control level
xmi2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ control level
.ends det_integ_flop

* A switched capacitor's bottom plate goes to vss when enabled. When disabled it is tied to the top plate,
* because a floating plate would be pulled below vss by the falling top plate and clamp.
.subckt det_integ_plate top bottom en vdd vss
xmn bottom en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 ohm against the capacitor
xmp bottom en top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, only holds the plate
.ends det_integ_plate

.subckt det_integ_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ control level
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ control level
.ends det_integ_inv

.subckt det_integ_nand out in1 in2 vdd vss
xmn1 out in1 mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ control level
xmn2 mid in2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ control level
xmp1 out in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ control level
xmp2 out in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ control level
.ends det_integ_nand
