* the word is taken on each rise of ck180 while clk250 is high; flag marks the first period of the word
.subckt standin_retimer d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270] [e0 e1 e2 e3 e4 e5 e6 e7 c250 c0 c90 c180 c270] standin_adc
anot250 c250 c250b standin_inverter
aflag c250 c180 null null flag flagb standin_flop
atake1 [c250 e1] take1 standin_and
akeep1 [c250b h1] keep1 standin_and
anext1 [take1 keep1] next1 standin_or
ahold1 next1 c180 null null h1 nh1 standin_flop
atake2 [c250 e2] take2 standin_and
akeep2 [c250b h2] keep2 standin_and
anext2 [take2 keep2] next2 standin_or
ahold2 next2 c180 null null h2 nh2 standin_flop
atake3 [c250 e3] take3 standin_and
akeep3 [c250b h3] keep3 standin_and
anext3 [take3 keep3] next3 standin_or
ahold3 next3 c180 null null h3 nh3 standin_flop
atake4 [c250 e4] take4 standin_and
akeep4 [c250b h4] keep4 standin_and
anext4 [take4 keep4] next4 standin_or
ahold4 next4 c180 null null h4 nh4 standin_flop
atake5 [c250 e5] take5 standin_and
akeep5 [c250b h5] keep5 standin_and
anext5 [take5 keep5] next5 standin_or
ahold5 next5 c180 null null h5 nh5 standin_flop
atake6 [c250 e6] take6 standin_and
akeep6 [c250b h6] keep6 standin_and
anext6 [take6 keep6] next6 standin_or
ahold6 next6 c180 null null h6 nh6 standin_flop
atake7 [c250 e7] take7 standin_and
akeep7 [c250b h7] keep7 standin_and
anext7 [take7 keep7] next7 standin_or
ahold7 next7 c180 null null h7 nh7 standin_flop
apick0a [flag h4] m0a standin_and
apick0b [flagb e0] m0b standin_and
apick0 [m0a m0b] m0 standin_or
apick1a [flag h1] m1a standin_and
apick1b [flagb h5] m1b standin_and
apick1 [m1a m1b] m1 standin_or
apick2a [flag h2] m2a standin_and
apick2b [flagb h6] m2b standin_and
apick2 [m2a m2b] m2 standin_or
apick3a [flag h3] m3a standin_and
apick3b [flagb h7] m3b standin_and
apick3 [m3a m3b] m3 standin_or
aout0 m0 c180 null null o0 no0 standin_flop
aout1 m1 c270 null null o1 no1 standin_flop
aout2 m2 c0 null null o2 no2 standin_flop
aout3 m3 c90 null null o3 no3 standin_flop
aout [o0 o1 o2 o3] [q0 q1 q2 q3] standin_dac
.ends
