* every latch is taken on the rise of s0, when all four hold the period just ended; the word flops act 90 ps later
.subckt standin_rx_deser q0 q1 q2 q3 s0 s0b s90 s90b r0 r1 r2 r3 r4 r5 r6 r7 rxclk vdd vss
.model standin_word_delay d_buffer(rise_delay=30p fall_delay=30p)
ain [q0 q1 q2 q3 s0] [e0 e1 e2 e3 c0] standin_adc
aperiod0 e0 c0 null null p0 np0 standin_flop
aperiod1 e1 c0 null null p1 np1 standin_flop
aperiod2 e2 c0 null null p2 np2 standin_flop
aperiod3 e3 c0 null null p3 np3 standin_flop
aearlier0 p0 c0 null null z0 nz0 standin_flop
aearlier1 p1 c0 null null z1 nz1 standin_flop
aearlier2 p2 c0 null null z2 nz2 standin_flop
aearlier3 p3 c0 null null z3 nz3 standin_flop
adivide wordb c0 null null word wordb standin_flop
adelay word wordd standin_word_delay
aword0 z0 wordd null null w0 nw0 standin_flop
aword1 z1 wordd null null w1 nw1 standin_flop
aword2 z2 wordd null null w2 nw2 standin_flop
aword3 z3 wordd null null w3 nw3 standin_flop
aword4 p0 wordd null null w4 nw4 standin_flop
aword5 p1 wordd null null w5 nw5 standin_flop
aword6 p2 wordd null null w6 nw6 standin_flop
aword7 p3 wordd null null w7 nw7 standin_flop
aout [w0 w1 w2 w3 w4 w5 w6 w7 wordd] [r0 r1 r2 r3 r4 r5 r6 r7 rxclk] standin_dac
cload_s0b s0b vss 5f
cload_s90 s90 vss 5f
cload_s90b s90b vss 5f
.ends
