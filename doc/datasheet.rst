KUTQA datasheet
===============

KUTQA is one write-data lane of an HBM-style DRAM interface on a silicon interposer, in SKY130 with 1.8 V devices. It
sends 2 Gb/s (1 Gb/s at half speed) single-ended and unterminated over a 4 mm interposer trace. The transmitter is
quarter-rate and takes four clock phases at 500 MHz from two quadrature inputs, ck0_in and ck90_in. A pair of duty-cycle
correctors and a pair of skew delay lines set those phases, and an all-digital SAR controller finds their codes with one
shared 1-bit detector. The detector's edge combiner taps ck0 and ck90, and ck180 and ck270 each carry a gate load (an
nfet and a pfet, w 3 µm and l 1 µm, on the detector supply) that matches a combiner input, so that the four phases are
loaded alike. Every skew figure includes these loads. Two forwarded strobes clock four StrongARM samplers at the
receiving end, each strobe through a trainable 6-bit delay. The logic holds the SAR sequencer, the strobe training, the
PRBS7 generator and checkers and two stored code sets, one for each rate.

Operation
---------

A control write with start (bit 0) set runs the correction sequence at the selected rate. Training follows it where the
same write sets train enable (bit 3), and a later write with train (bit 6) set trains a corrected set again. The
sequence checks the dividers' phase in the detector (two decisions), decides the duty of ck0 (five) and of ck90 (five),
then runs the skew search twice (six decisions each), the second time with the integrator sides exchanged and the
decision inverted. Each search is checked again at its final code and its neighbour, which must disagree, and the mean
of the two skew searches is applied. A code at the balance can decide either way from one decision to the next, so a
check decision against the bracket moves it one code that way and decides the next code out, at most twice a check (four
word clocks a move). While the duty loops decide, each corrector carries a search unit of half a step on its falling
edge, and the logic then applies the upper code of each duty bracket with the unit off, so that each high time ends
within half a step of its target. A decision takes four word clocks: apply, reset (the codes reach the correctors),
integrate, and latch. The comparator is clocked three quarters into the latch word clock (three input periods after the
window request ends), once the window has closed at the next ck0 rise and its last pulse has run out, and its decision
is taken at the end of that word clock. A search that ends on a rail with its decision still pointing outward, a check
that needs a third move or a move past a rail, or a time-out ends in fail with its cause, and done is then never
asserted.

Training sends PRBS7 and sweeps each strobe delay over its 64 codes. Each sampler has its own self-aligning PRBS7
checker, and a code at which either sampler of the strobe counts an error fails. Each strobe is set to the centre of
the earliest window within one code of the widest in which both of its samplers pass, because the strobe path's
delay, and with it its sensitivity to the receive supply, grows with the code. The dqs90 search is held to the window
nearest the dqs0 code, and trained is asserted only when the interleaved bits of all four samplers pass one PRBS7
check in order.

At 2 Gb/s the training also records each strobe's window pitch, the spacing of the centres of two failing gaps of its
sweep (one 2 Gb/s unit interval in codes), and keeps it with the 2 Gb/s code set. At 1 Gb/s the strobe line's reach
is less than a unit interval plus an eye, so both passing windows can be cut by the ends of the range. The 1 Gb/s
training therefore centres on a failing gap instead: a gap's centre plus or minus the stored pitch (half a 1 Gb/s
unit interval) is an eye centre, and the earliest such code in range is taken. Where no gap lies in range, the code
is the one half a pitch from the 2 Gb/s code of the same strobe, plus whole pitches, that lies farthest inside a
passing run. A passing run narrower than the least window width between two failing codes counts as part of the gap,
because a code inside a crossing can pass by chance. A 1 Gb/s training without a stored pitch fails with cause 15, so
the 2 Gb/s set is trained first.

Idle gates the four phases at the corrector pair's enable, in the clock's low phase, and keeps every code. The always-on
dividers keep the word clock running, so at the temperature and supply at which its codes were found the lane wakes
without new correction or training. A code set holds only near the temperature and supply at which it was found, because
the strobe path has no matching delay on the data side. A set found at 27 °C and 1.8 V fails at -20 °C and 1.89 V, so
the host runs correction and training again after such a change.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - port
     - direction
     - function
   * - ck0_in, ck90_in
     - in
     - quadrature clocks at 500 MHz (250 MHz at half speed)
   * - pad_tx_dq, pad_tx_s0, pad_tx_s90
     - out
     - data and the two strobes into the interposer
   * - pad_rx_dq, pad_rx_s0, pad_rx_s90
     - in
     - data and strobes at the receiving end
   * - vref
     - in
     - sampler and strobe receiver reference, half the supply
   * - reg_addr, reg_wdata, reg_write, reg_rdata
     - in, out
     - register access on clk125
   * - tx_word, rx_word
     - in, out
     - 16-bit words at clk125 into the gearbox and out of the receive FIFO
   * - done, fail, fail_cause, trained
     - out
     - status of correction and training
   * - vdd, vss
     - supply
     - 1.8 V, split in the benches into clock, divider and detector, transmit, strobe transmit, receive and logic

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - address
     - name
     - contents
   * - 0x00
     - control
     - start (bit 0), full rate (1), idle (2), train enable (3), PRBS enable (4), clear (5), train (6)
   * - 0x01
     - time-out
     - correction time-out (bits 7 to 0) and training time-out (15 to 8), in word clocks
   * - 0x02
     - training
     - settle clocks (3 to 0), words counted per code (9 to 4), least window width (13 to 10)
   * - 0x03
     - pattern
     - fixed 16-bit pattern sent when PRBS is off
   * - 0x04
     - status
     - of the code set in use: done (bit 0), fail (1), fail cause (5 to 2), trained (6), busy (7), idle (8)
   * - 0x05
     - state
     - sequencer state (3 to 0), training state (6 to 4), and of the set in use the state that failed (10 to 7)
       and whether it failed in training (11)
   * - 0x06, 0x07
     - result, clocks
     - the two skew search results, the divider inversion, word clocks taken by correction
   * - 0x08 to 0x0c
     - errors
     - error counts of the four samplers and of the interleaved check
   * - 0x0d, 0x0e
     - windows, drops
     - widths of the two strobe windows, words dropped by the receive FIFO
   * - 0x10 to 0x12
     - codes at 2 Gb/s
     - dcc0 and dcc90, skew0 and skew90, dqs0 and dqs90
   * - 0x13
     - flags at 2 Gb/s
     - corrected (bit 0), trained (1), fail (2), fail cause (6 to 3), failed in training (7), state that failed
       (11 to 8)
   * - 0x14 to 0x17
     - codes and flags at 1 Gb/s
     - the same for half speed
   * - 0x18
     - window pitch
     - of the 2 Gb/s set, in half codes: dqs0 (6 to 0), dqs90 (13 to 7), valid (14); written by the 2 Gb/s training
       and readable and writable, so that a host can restore it with a stored set

Fail causes, in the status and flag registers:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - cause
     - meaning
   * - 0
     - none
   * - 1, 2
     - ck0 duty search or its bracket check reached its low or high rail with its decision pointing outward
   * - 3, 4
     - ck90 duty search ended on its low or high rail
   * - 5, 6
     - skew search ended on its low or high rail
   * - 7, 8
     - ck0 or ck90 duty bracket check: no bracket within two moves of the search's final code
   * - 9, 10
     - first or second skew search's bracket check, as 7 and 8
   * - 11
     - time-out, in correction or training
   * - 12, 13
     - no passing window for dqs0 or dqs90
   * - 14
     - the interleaved bits of the four samplers did not pass in order
   * - 15
     - a 1 Gb/s training found no valid 2 Gb/s window pitch

Results
-------

All figures are from the whole CI run of commit ace2236 (`signoff run signoff/kutqa.toml`) on the schematic netlists
with junction areas and estimated wire loads; no block is drawn or extracted yet. The transistor lane runs with the
codes that the logic found on the model built at the same corner. The clock bench decides every code on its own
transistor detector, with the specification's input clocks at 2 and 1 Gb/s and, at ff, the far case at 2 Gb/s.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - PRBS7 bit errors, of bits compared (transistors)
     - 0 of 152
     - 0 of 144
     - 0 of 152
     - 0, of at least 127
   * - eye width at the receiver pad (transistors)
     - 0.95 UI
     - 0.90 UI
     - 0.94 UI
     - at least 0.6 UI at ss
   * - eye height at the receiver pad (transistors)
     - 1.78 V
     - 1.64 V
     - 1.86 V
     - at least 0.8 V at ss
   * - residual duty at 2 Gb/s, worst phase, lane with the model's codes (transistors)
     - 0.25 %
     - 0.42 %
     - 0.49 %
     - within 1.5 %
   * - residual quadrature skew at 2 Gb/s, worst of four spacings, lane with the model's codes (transistors)
     - 4.72 ps
     - 12.64 ps
     - 10.31 ps
     - within 10 ps; unmet at ss, at ff, and at ss with -20 °C and 1.71 V
   * - residual duty, worst phase, codes from the transistor detector, 2 and 1 Gb/s and far case
     - 0.23 %
     - 0.48 %
     - 0.68 %
     - within 1.5 %
   * - residual quadrature skew, worst spacing, codes from the transistor detector, 2 and 1 Gb/s and far case
     - 7.7 ps
     - 12.9 ps
     - 12.1 ps
     - within 10 ps; unmet at ss, at ff, and at ss with -20 °C and 1.71 V
   * - duty correction range (transistors)
     - 168 ps
     - 201 ps
     - 120 ps
     - at least 100 ps
   * - skew correction range (transistors)
     - 123 ps
     - 169 ps
     - 75 ps
     - at least 60 ps
   * - corrector's smallest step, share of its mean step (transistors)
     - 0.94
     - 0.91
     - 0.84
     - at least 0.5
   * - strobe centring, worst of half the difference of each strobe's worst leading and trailing margins (transistors)
     - 13.7 ps
     - 17.7 ps
     - 5.0 ps
     - one strobe step
   * - correction time (model with the logic)
     - 160
     - 160
     - 160
     - at most 256 word clocks
   * - wake from idle (model with the logic)
     - 7
     - 6
     - 6
     - at most 32 word clocks
   * - model sampling margin against the transistors'
     - 3.5 %
     - 0.7 %
     - 0.1 %
     - at most 20 %
   * - energy at 2 Gb/s (transistors)
     - 10.10 pJ/bit
     - 9.15 pJ/bit
     - 10.92 pJ/bit
     - at most 20 pJ/bit at tt

The lane's sampling margin is pad and clock timing with the characterised apertures: each decision lies at the
transistor clock edge plus the aperture measured in the receive characterisation. The model's figures are estimates
under 2 ps rms of launch jitter, 2 ps rms of strobe jitter and 2 mV rms of sampler noise. In the eight mismatch samples
at tt of the same run the model ran 32767 bits of PRBS7 at 2 Gb/s with no error in any sample, with margins from 193 to
207 ps. On the transistor detector the eight samples end with a worst duty residue of 0.11 to 0.39 % and a worst skew of
3.7 to 11.0 ps, over 10 ps in samples 2 and 4. At ss, -20 °C and 1.71 V the skew row fails as well: the detector's skew
offset there, 16.95 ps (``make crossings``, schematic, doc/crossings.rst), alone exceeds it. The spread of the
detector's skew null from the paths outside its side exchange is 2.13 ps sigma over 30 samples (``paths`` bench,
edge_comb driven through 75 ohm), against 0.9 ps in the skew budget. The strobe delay line's mean step and reach, 22.8
and 1434 ps at tt, 29.2 and 1838 ps at ss and 18.5 and 1164 ps at ff, are from the CI run of commit 362b9dc; strobe_dl
has not changed since.

Receive timing budget
---------------------

Each side of the sampling instant at 2 Gb/s and ss, from the schematic. The strobe mismatch line comes from the
receive characterisation at 2 Gb/s in eight mismatch samples at tt run outside CI (both strobe paths in one deck),
three sigma scaled to ss by the ratio of the strobe delays at ss and tt (1.28). The offset line comes from the CI
run's eight samples (the four samplers in one deck).

.. list-table::
   :header-rows: 1
   :widths: 60 15 25

   * - line
     - ps
     - from
   * - half of the narrowest eye allowed (0.6 UI)
     - 150
     - eye_width limit
   * - training centring, one strobe step
     - -30
     - strobe step at ss, 29.2 ps
   * - strobe rise-fall difference, nominal, half the worst over the codes
     - -9
     - receive characterisation at ss, 17.2 ps
   * - strobe rise-fall mismatch, half the difference, 3 sigma
     - -22
     - sigma 5.6 ps at tt
   * - aperture spread between data directions, half of 98 less 50
     - -24
     - receive characterisation at ss
   * - worst of four sampler offsets, 3 sigma
     - -4
     - sigma 6.5 mV over the 32 offsets of the CI run's eight samples, about 5 mV/ps
   * - receive-supply noise, 8 mV peak
     - -30
     - the seeded supply-noise lane run is not built yet; 3.8 ps/mV of the first cut
   * - left as margin
     - 31
     -

The plan's lines for the strobe rise-fall difference and the aperture spread were 18 ps each. Nominal and mismatch
of the strobe take 31 ps, and the apertures at ss 24 ps since the data pad is driven like the driver, so 19 ps more
come out of the margin.

Power
-----

Energy per bit at 2 Gb/s and tt, from the supply currents of the transistor lane over its 152 compared bits in the
CI run of commit ace2236, with each group of blocks on its own supply.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - supply
     - blocks
     - pJ/bit
   * - clock
     - input buffers, correctors, skew lines and clock s2d
     - 2.59
   * - divider and detector
     - always-on dividers, the matching divider and the parked detector
     - 0.61
   * - transmit
     - retimer, data mux4 and data driver into the channel
     - 1.34
   * - strobe transmit
     - two strobe mux4 and drivers
     - 2.34
   * - receive
     - strobe receivers, strobe delays, strobe s2d, samplers and rx_deser
     - 3.22
   * - total
     -
     - 10.10
   * - logic, apart from the total
     - the logic's cells in the lane
     - 0.03

The limit is 20 pJ/bit, with a stretch of 12 pJ/bit.
