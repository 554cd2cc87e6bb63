Design notes
============

Each note records a design failure met while building the lane, its cause and its fix. Notes are grouped by part and
kept in the order they were met.

Channel
-------

Skin-branch fit gave no result at extreme trial corners
   The least-squares fit of the parallel R-L skin branches set some branch resistances to zero, and a zero
   inductance then gave 0/0 in the branch value, so the search for the skin corner could not bracket 2.0 dB.
   Branches that fit to zero are now dropped before the netlist is written.

Slow transient in the pulse check
   With a 0.5 ps maximum step the pulse check took 24 s. A 1 ps step takes 15 s and leaves 0.046 % of error against
   the inverse FFT, so 1 ps is used.

Lane
----

Behavioural stand-ins were slower than transistors
   The first lane on behavioural stand-ins (XSPICE gates and bridges, B-sources) took 12 CPU minutes for 112 ns,
   almost all of it in loading the code models (121,000 iterations at 3.2 ms each). A lone bank of 17 kit flip-flops
   runs the same time span in 0.5 s, and the channel alone in 4 s. The stand-ins were kept only to close the lane
   before the transistor blocks existed. KLU in place of the default solver saved 25 %.

Stand-in lane lost a quarter of its bits
   The first two stand-in lanes compared 38 of 152 bits wrong with an open eye. Sampling the pad at every sampler
   edge in time order showed the pairs of each nibble exchanged on the line. XSPICE adc_bridge and d_dff models
   add 1 ns of output delay unless told otherwise, which moved the mux4 windows by half a period. The stand-ins now
   set every bridge and flip-flop delay. The stand-in retimer's load clock (ck180 and clk250) also fired on clk250's
   rise; it now takes the word only on ck180 with clk250 as a data-side enable. The lane on stand-ins then compared
   160 bits with no error at tt.

Model
-----

Long runs were slow with dense convolution
   Superposing edges by FFT convolution took 7.7 s for 32,767 bits at 1 Gb/s. Placing each edge sparsely and
   summing cumulatively takes 3.1 s.

Comparison chose the lag that hid a stuck sampler
   Comparing each sampler at the lag with fewest errors picked a wrong lag for a stuck sampler and hid missed bits.
   Each sampler is now compared with the bit whose unit interval holds its sampling instant, and the run fails when
   the four samplers do not cover four different bits.

Edge lists drifted over thousands of edges
   Rising and falling responses whose end levels differ by a few millivolts drift over a long run. Each list is now
   checked to settle within 10 mV of the other's levels and both are scaled to one swing.

Logic
-----

A stuck detector looked like an input out of range
   With the divider phase check after the duty loops, a detector stuck at one level drove the ck0 loop to a rail
   and ended in the range FAIL. The phase check now runs right after start-up and measures the XOR with inv at 0
   and at 1: equal answers mean the detector does not respond, and the pair repeats until the state's time-out. This
   costs one decision (four word clocks).

The receive FIFO overflowed at four words
   Four 8-bit entries cannot cover the synchronisers' round trip at 250 MHz. Each entry now holds two receive words,
   written at half rate, and a full FIFO drops the word and counts it in a register.

Training counted words from the previous strobe code
   With three or four word clocks of settling, training counted words that were sampled with the previous strobe
   code. Settling is now eight word clocks (five, plus two words of checker history, plus one spare), and a code
   fails on its first error.

Icarus rejected parts of the first RTL
   Icarus 13 does not take ``inside`` or an instance named ``checker``, and cocotb cannot read a signal named
   ``pass``. These were rewritten or renamed.
