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

Clock path dead in the whole lane
   The first transistor lane with the reworked corrector ran with no clock edge at all, and the clock supply drew
   130 mA at the operating point. The operating-point search had settled in the negative-resistance region of the
   kit's xhigh_po model, as in the corrector's own bench. The lane now skips the operating point and ramps its
   supplies over 0.2 ns, and then carries 152 bits with no error at tt.

Residual skew of 18.6 ps with the logic's codes
   The first lane at tt with the codes from the logic carried every bit, but ck0 and ck90 were 18.6 ps apart at their
   points of use, where the model predicted 2.4 ps. Only ck0's input buffer drives the always-on divider, while the
   corrector's characterisation had put an inverter of half the divider's input size on both paths. A divider held
   in reset now loads ck90's buffer exactly as the running one loads ck0's, and the characterisation loads each
   path with a real div2.

Lane transient at 3 to 4 CPU seconds a bit
   At tt the lane took 581 CPU s for its 192 bits (3.0 s a bit, 3.7 on a loaded machine), with 9194 accepted and 1805
   rejected time points and 47,898 iterations. Every corner of the PWL clocks, gearbox words and neighbour sources
   was a breakpoint that cut the step. The bench sources are now expressions of time with rounded corners, which set
   no breakpoint (kutqa/sources.py), and the maximum step is 25 ps in place of 50 ps, which took fewer rejected
   steps. Looser charge and truncation tolerances ran at 1.7 and 1.9 s a bit but moved the skews by up to 2.7 ps and
   the margin by 17 ps, and were dropped. On the same deck and codes the lane takes 1.96 s a bit at tt and 1.74 s at
   ss. Against the first deck at tt the eye width moved by
   0.006 UI, the height by 0.004 V, the margin by 1.6 ps and each supply's energy by less than 0.1 %, all within the
   resolution they are read to (0.01 UI, 0.01 V, 2 ps, 1 %). Each phase's duty moved by up to 0.08 % and the skews
   by up to 0.8 ps, more than the 0.05 % and 0.3 ps they are read to, though far inside their limits of 1.5 % and
   10 ps (runs of the deck outside signoff, schematic, 192 bits).

Neighbours switched 148 ps early
   The lane placed each neighbour's Thevenin edge from the transmit characterisation's
   transmit.xtalk_source_near_rise_ps, which is the near pad's 10 to 90 % time (196 ps at tt) and not a delay. The
   characterisation now also returns the delay from the middle of the source's ramp to its near-pad crossing
   (48.5 ps at tt), and the lane places each neighbour edge by it.

Four phase spacings read 19.4 ps of skew
   With every spacing measured (ck0 to ck90, ck90 to ck180, ck180 to ck270, ck270 to ck0) the lane at tt read
   19.4 ps at ck270 to ck0, where the two spacings measured before read 4.0 ps. ck270 rose 8 to 9 ps before ck90
   fell, because the detector's taps (33 fF each, measured by the charge drawn from an ideal source) load only ck0
   and ck90, so the four phases saw about 67, 59, 26 and 27 fF. A second edge_comb held in reset loaded ck180 and
   ck270 alike, and the same lane read 13.1 ps. Gate loads of about 33 fF each (an nfet and a pfet, w 3 l 1) now do
   the same with fewer devices and nothing switching, and the lane at tt reads 10.06 ps. What remains is the
   corrector's duty residue on ck90 and the 0-90 skew residue, which enter the complement spacings one for one. The
   duty loop ends anywhere within one corrector step of its balance (11.4 ps at tt, 16 ps at ss), and the plan's skew
   budget has no line for it, so the row skew_lane stands in signoff/pending with this analysis.

Clock path
----------

xhigh_po resistance is not flat across corners in ngspice
   The kit's xhigh_po body is a behavioural resistor whose temperature coefficient has no effect in ngspice, so its
   value follows the corner's 15 % and the corrector steps spread 2.1 times from ff to ss instead of 1.5. Longer
   switches (0.8 um) cut the spread to 1.75 times but made the high time depend on history at ss by 20 ps, so 0.3 um
   switches were kept and the larger ss steps (about 16 ps) are charged to quantisation.

Short or paralleled xhigh_po resistors broke the operating point
   The model's voltage coefficient turns negative at tens of volts, and the operating-point search settled at
   -245 V. Resistors are now at least 2.5 um long, never given m, and the characterisation decks skip the operating
   point and ramp the supply.

Top-plate transmission gates gave compressive steps
   Mid-rail transmission gates are weak at ss, so steps shrank with code and reset was incomplete. The units now
   switch their bottom plates to ground with NMOS devices.

Floating plates of switched-off units drifted
   An off unit's plate took one falling edge to turn off and drifted with leakage. A PMOS now ties the plate to the
   node while the unit is off.

Rising edge moved with the code
   The corrector's output latch was released by the coded node's own reset, which moved the rising edge by 6 ps over
   the code. It is now released on the clock's rise (a NAND of the two gated clocks).

Skew line rise and fall depended on the code
   The two halves of the line saw different loads and input edges. An output buffer gives both the same load; about
   3 ps of rise and fall difference remains at ss and ff from the shift of PMOS and NMOS strength with corner.

One deck for both paths and the detector cost twice its parts
   Both clock paths and the detector chain now share one deck a rate, so that a mismatch sample draws them together
   and the two rates draw the same devices. Over 30 ns the clock paths alone took 19.0 CPU s, the detector alone
   10.5 s and the two together 58.8 s, and the detector's source corners moved the clock tables' numerical error
   from 1.0 to 1.6 ps against a 2.5 ps-step reference. Stopping the bench clocks after their last measured period
   took the deck from 769 to 479 CPU s for both rates.

Shared characterisation decks were run twice
   In the first whole run with the deck store, the lane and blocks benches at each corner still ran the same clock
   deck side by side. Their keys differed because signoff's cells file names the bench that asked for it in its
   first comment line. The key now leaves comment lines out, and each corner's shared decks run once.

Apart, the clock paths and the detector cost as much as together
   With every instance in each of two decks, one driving the clock paths with the detector at rest and the other
   the reverse, the 2 Gb/s paths deck alone took 222 CPU s at tt against 226 s for both parts in one deck over the
   same 151 ns. Every device is evaluated at every time point whether it moves or not, and the 10 ps step sets most
   points, so the cost follows the deck's length and the count of devices. The one deck was kept.

A comparator staircase deck of its own saved nothing
   The staircase with every other instance at rest, in its own deck with device bypass, took 51 to 64 CPU s, what it
   adds to the 2 Gb/s deck (279 against 226 s without it). With the integrators held in reset the forced levels did
   not rise step by step. The staircase stays in the 2 Gb/s deck.

Time step collapsed on a source corner
   A 10 ps step in the detector's deck stopped with "Timestep too small" at 20.54 ns, where a corner of the ck90
   bench clock fell on the step grid and the step fell to 1.25e-23 s. The deck now sets minbreak to 10 fs.

Comparator staircase kept its last decision
   With 2.4 ns a step, the switches closed 0.1 to 1.1 ns after the comparator clock fell and its kickback into the
   open integrators kept the previous decision. The staircase keeps 1.4 ns of rest before forcing and shortens only
   the clock-high time, to 3.2 ns a step.

Seven-period detector frames broke the duty pair
   With the comparator clocked at 6.7 periods the 2 Gb/s duty pair at tt decided [1, 0] and read a 24.7 ps offset,
   so frames keep eight periods.

Detector
--------

Skew decisions did not balance
   The first det_integ switched each resistor unit at its far end, and the far node's capacitance (about 40 fF for a
   400 um2 resistor) was recharged from the integrator after every pulse. This costs a fixed charge per pulse, so
   three units against one lose different amounts, the balance moves by tens of picoseconds, and the side exchange
   keeps the error. The units still refill their far nodes between pulses, but the one-unit side now carries a dummy
   far node of two units' size that is discharged with the other side's pulses, so that both sides lose the charge
   of three far nodes a period. The skew offsets at tt are now -0.2 ps and +1.5 ps at 2 Gb/s (mean 0.6 ps) and
   +2.5 ps and +4.6 ps at 1 Gb/s (mean 3.5 ps).

Window edges too close to the side signals
   The window from the flip-flop changed within 400 ps of the rising edges of p and n, and the side latches did not
   hold cleanly. The window is now passed on only while p is high, so that it changes far from every edge.

Comparator threshold bench read its own history
   A staircase of small forced differences read the same decision at every step. The comparator's precharge device
   needs about 1 ns to restore a latch node, and with 0.8 ns low between steps each decision copied the last one.
   The staircase now leaves 2 ns between decisions, starts one idle step after the last frame, and gives each decision
   2 ns, because a difference of 0.35 mV at ss takes longer than 0.7 ns to resolve.

Model chose ck90's duty code one low at tt
   With the corrector tables superposed from settled basis codes, the logic on the model at tt chose dcc90 19 where
   the clock bench's transistor detector brackets 19 and 20 and applies 20, and the transistor lane at tt read
   12.06 ps of skew with 19 against 5.73 ps with 20 (``lane`` outside CI, schematic). The model balanced code 19
   within 0.02 ps, so a small change of the table flipped it. Its detector duty offset, -1.41 ps, came from frames
   whose taps were driven by 60 ps bench edges, while the detector at the points of use sees the s2d's phases, whose
   rising edge has a slow top, and balanced them about 4 ps longer. The detector's frames now take their taps from
   two s2d driven by the bench clocks and loaded as at the points of use, and read each frame's error as the taps'
   own high time and skew at half the supply; the duty offset at tt is +2.55 ps (skew offset 1.26 ps against 1.38),
   and the model chooses 23, 20, 20, 12, the clock bench's codes (``blocks`` at tt outside CI, schematic).

Skew frames missed a mismatch sample's offset
   In the CI run of commit ddc1620 the ``blocks`` bench stopped in tt sample 8: the skew frames at -12 and +12 ps of
   bench skew read -14.7 and +9.4 ps at the s2d taps, both decided 1, and the direct side's offset lay at 9.6 ps.
   The direct side carries the comparator's offset over the skew gain, and the taps' own skew moves both frames
   about 2.5 ps early. Frames at -16 and +16 ps bracket it (decisions 1 and 0 at -18.6 and +13.4 ps). At 1 Gb/s,
   with half the gain, the same sample's direct offset is 14.3 ps, so the 1 Gb/s frames take twice the error, -32
   and +32 ps. With the wider frames sample 8 reads skew offsets of 5.51 and 7.01 ps at 2 and 1 Gb/s (detector
   characterisation alone, schematic, outside CI, with the CI run's headers). In the CI run of commit ace2236 the
   2 Gb/s skew offsets moved by at most 0.05 ps at the corners and in the other samples, the 1 Gb/s offsets by at most
   0.16 ps, and no code that the logic chose on the model changed.

Skew null spread of the p and n paths
   The skew budget holds the paths outside the detector's side exchange (dividers, xor gates, the p and n
   multiplexers and buffers) to 2.7 ps at 3 sigma. The ``paths`` bench (edge_comb in skew mode, driven by the clock bench's
   sources through 75 ohm and 120 fF and loaded by the parked integrator) reads a sigma of 2.13 ps over 30 tt samples
   (``signoff sim`` outside CI, schematic; 2.11 ps from ideal quadrature clocks), so the row detector_paths_offset is
   not met. In trials of the same 30 samples without the
   integrator's load, the multiplexers and buffers alone gave 2.2 ps and the dividers with the xor gates 0.6 ps.
   Multiplexers and buffers four times as wide gave 0.83 ps but moved the mean null by 4.5 ps, which the
   integrator's balance would then have to follow. Exchanging x and xn at the multiplexers, with the integrator's
   sides fixed, puts the multiplexers and buffers inside the exchange and gave 0.86 ps with the mean unmoved. Drawn
   as a trial circuit (an xor of the swap and inv selects in edge_comb's decode, the integrator's sides crossed only
   in duty mode) and measured with the integrator's load in both settings, it gave 1.36 ps over 30 samples, 2.07 ps
   in the drawn setting alone, because the xor and xnor gates and the pulse-width dependence of each path stay
   outside the exchange; its detector at tt balanced with skew nulls of 0.6 and 2.3 ps at 2 and 1 Gb/s. With the
   exchange, multiplexers and buffers twice as wide gave 1.12 ps, with the xor gates twice as wide too 1.04 ps, and
   with multiplexers and buffers four times and the dividers twice as wide 0.91 ps (same bench, 30 samples each).
   Neither is in the lane yet.

Clock bench
-----------

ngspice in pipe mode answered nothing
   The clock bench drives one transient through ngspice's pipe mode, stopping it to alter the logic's sources
   between decisions. The first session waited for ever on the answer to its first command: ngspice buffers its
   output when it writes into a pipe, and Python's select on a buffered text stream misses lines that the buffer
   already holds. ngspice now runs under ``stdbuf -oL`` and a reader thread queues its lines (kutqa/session.py).

Each session held 950 MB
   A transient started as ``tran 1p`` over 2.4 us reserved its vectors for 2.4 million points. The bench asks for a
   10 ps print step, which leaves the internal step (25 ps at most, as in the lane) as it was.

Duty loops ended up to a whole step short
   The first walk at tt bracketed codes 23, 19, 20 and 12, the codes the logic finds on the model, and read 10.47 ps
   of quadrature skew at the points of use: ck90's high time was 9.6 ps short and the ck270 to ck0 spacing 10.5 ps
   long (2 Gb/s, schematic, 12 transistor decisions). Each duty loop ends on the lower code of its bracket, so its
   high time lies anywhere up to one corrector step below the target (11.4 ps at tt, 16 ps at ss), and that residue
   enters the complement spacings one for one. The correctors now carry a half-size unit that the logic switches on
   while the loops decide, and the logic applies the upper code of each bracket with the unit off, which leaves each
   high time within half a step of the target on either side. The unit shifts the high time by 6.3 and 5.9 ps at tt
   against an 11.6 ps step, and the lane at tt with the logic's codes read 5.38 ps of skew where it read 10.18 ps
   (schematic, 192 bits, run outside signoff).

Comparator clocked before the window closed
   The whole sequence in the logic's own timing at tt raised at every trial code of the ck0 duty loop and ended on
   code 31 in FAIL, where the walk, whose frames clock the comparator 2.4 ns after the window closes, bracketed code
   23 (2 Gb/s, schematic). The logic raised dc_clk on the word clock edge where the window request fell, but the
   window closes at the next ck0 rise, up to a period later (1.1 ns in the bench), and the last pulse then runs out,
   so the comparator decided on a partial integration. The logic also registers the codes once more than the
   detector's controls, so a code reached the correctors one word clock after its apply step. A decision now takes
   five word clocks: apply, reset (the codes arrive), integrate, hold and latch. The correction takes about 183 word
   clocks against 256.

1 Gb/s duty loop raised at every code
   With the comparator clocked 2.4 ns after the window closed at both rates, the 1 Gb/s ck90 duty loop at tt raised
   at every code up to the rail. A pulse under way when the window closes runs out whole, and at 1 Gb/s ck90's high
   phase ends up to 3 ns after the ck0 rise that closes the window, so the comparator decided before side p had
   finished. The bench now clocks the comparator 1.2 periods after the window closes at both rates, as the
   detector's own characterisation does.

Detector's duty balance sat long with the real phases
   In the clock bench the detector balanced each duty loop with the phase under test 2.6 to 9.2 ps longer than half a
   period, read at the 50 % crossings at the points of use, at tt and ss, on ck0 and ck90 and at both rates, where
   its characterisation with 60 ps bench edges read -1 ps. The s2d phase rises with a slow top (30 ps from 10 to
   50 %, 47 ps from 50 to 90 %) and falls evenly, and every stage of the taps answered that rising edge about 5 ps
   late. A tap that answers rises late sees the high phase short and the low phase long, so both branches of the
   split moved the balance the same way, and the pass gate that stood in for an inverter on the complement side made
   it worse. The taps now share one fast input stage, with one more inverter on the complement side; the offset with
   the s2d edge fell from +5.8 to +2.8 ps at tt (detector chain at 2 Gb/s, schematic). The rest follows the s2d's
   rising edge.

Walk and logic decided one code two ways
   At tt the whole sequence in the logic's timing read the ck0 duty bracket code 23 at -0.1 mV where the walk had
   read +2.3 mV, and two decisions at one code in the sequence differed by 1.6 mV. The walk clocked its comparator
   2.4 ns after the window closed, the logic a word clock after the request ended (about 7 ns after the close), and
   the integrators drift apart by a few mV over that time. The walk now holds as long as the logic before it clocks
   the comparator.

Five samples failed on a printed estimate
   In five of eight tt samples the clock bench stopped after its walks had ended, because the estimate of the
   detector's skew null, interpolated from the integrators' difference at the two codes of a bracket, found that
   difference of one sign at both codes (-1.5 and -3.1 mV, -0.2 and -1.5 mV): the comparator's own offset, about a
   millivolt, had decided the bracket. The estimate now takes the bracket's middle there, and only the comparator's
   decisions set the codes.

Skew walk at ff left 11.7 ps
   At ff and 2 Gb/s the walk ended both skew searches at code 20 and read -11.7 ps from ck0 to ck90 at the points of
   use (schematic, outside CI). The integrators' difference across neighbouring codes of the search did not follow
   the line step: +6.1 and +6.5 mV at codes 19 and 20 of one search, then -4.5 mV at 21, where the 2.4 ps step and
   a gain of about 1.2 mV/ps predict 3 mV a code. The cause was the bench's 25 ps time step (Decisions at a held code
   drift at ff). At a 10 ps step the first search reads -0.18 and +2.4 mV at codes 18 and 19 and ck0 to ck90 ends at
   -2.6 ps, but the worst spacing, ck90 to ck180, still reads 11.7 ps at both rates, from ck0's duty residue and the
   s2d's complement crossing (CI run of commit 362b9dc); the row skew_clock stands in signoff/pending with it.

The logic failed its ck0 bracket check at ff
   In ``make sequence`` at ff the logic's ck0 search ended on code 26 after deciding it at +1.0 mV, and its bracket
   check then read the same code at -4.1 mV and failed (schematic, outside CI). The walk had read it at +0.5 mV. At
   ff a corrector code moves the integrators' difference by about 9 mV and a skew line code by about 3 mV, while
   repeated decisions at one code differ by up to 5 mV, so a code at the balance can decide either way and the real
   logic would end in fail. Fix: a check decision against the bracket moves it one code that way and decides the next
   code out, as the walk does, at most twice a check; the cocotb case check_walk moves it with a 17 ps offset step.
   With it the sequence at ff moves from 26 to 25 and applies code 26, where the walk applies 27, so the codes of the
   two are still not equal there (doc/sequence.rst).

Decisions at a held code drift at ff
   A run outside CI at ff (the sequence's start-up and phase check, then the ck0 loop at a list of codes, schematic)
   decided code 26 eleven times over 0.7 us. Five decisions in a row at that code, with no code change, read +2.1,
   +1.0, -0.7, -3.6 and -6.1 mV, and three earlier ones -4.1, -0.6 and +1.8 mV, so the walk and the sequence, which
   reach code 26 at different times, decided it differently. Cause: the clock bench's transient ran with a maximum
   time step of 25 ps, and its integration error moved each decision by several millivolts. In the same run with a
   5 ps step every decision at code 26 read -6.92 mV, and code 16 read 78.6 mV where the 25 ps run read 84.4 mV.
   With a 10 ps step the readings at codes 16, 24 and 26 came within 0.3 mV of the 5 ps run and the held code read
   -6.92 mV five times in a row; its decisions took about 1.3 times the wall time of the 25 ps run's, measured
   under a different load. A run with the 25 ps step and reltol 1e-4 read 79.0 and -6.3 mV at codes 16 and 26, at
   about five times the wall time. Fix: the clock bench now runs with a 10 ps maximum step, as the clock
   characterisation deck already did.

A planted corrector fault that no row could catch
   The planted fault corrector_weights_exchanged (the eight- and sixteen-unit switches on each other's code bits)
   makes the corrector's table fall from code 15 to 16. Every bench that characterises the corrector stopped there
   with an error, so in the CI run of commit b089b72 the row correction_time got no value and signoff counted no
   catch. Fix: the characterisation no longer stops on a corrector table that falls between its end codes; it reports
   the smallest code step as a share of the mean step (``blocks`` figure duty_step_smallest_share), and the project row
   duty_step_even holds it at 0.5 or more. In the CI run of commit 362b9dc it reads 0.82 to 0.88 over the corners,
   and -15.0 to -15.3 in that run's copy with the fault, where the logic still closes and the model still runs its
   PRBS without error (``blocks`` with the patch, outside CI). A second planted fault, skew_resistors_half_length
   (the skew line's three step resistors at half length), keeps every table rising and moves skew_range at ff from
   75.6 to 58.8 ps, below the 60 ps of the specification (``blocks`` at ff with the patch, outside CI). A fourth
   resistor in parallel moved it only to 66.7 ps, and resistors at a third of their length made the skew table fall.
   The fault is judged on the row skew_range_hot instead, whose ``ranges`` bench takes 16 CPU s where ``blocks``
   takes minutes at each corner: at ff, 105 °C and 1.89 V the patch moves the reach from 66.2 to 55.6 ps and the
   step from 2.13 to 1.79 ps (``ranges`` with the patch, outside CI).

1 Gb/s corrector table fell at code 31 at ss
   In the CI run of commit 9c419ed the ``blocks`` bench failed at ss: the 1 Gb/s table read 6 ps from code 30 to 31
   on ck0 and -8 ps on ck90, against 16 ps a code below. At one period a code the codes change 0.35 ns before a
   rising edge, and at ss and 250 MHz the measured falling edge (1.9 ns of path delay behind its source) is still in
   the skew line then. The jump from code 31 to the mid code moves the line's delay by 15 steps under that edge. A
   second period for the code reached by the jump did not help, since the cut edge belongs to the code before it.
   Fix: a code followed by a jump of more than one code keeps a second, unmeasured period (kutqa/characterise/
   clock.py, ``plan``). Run outside CI: blocks at ss passes, with both tables rising.

Sampler flip outside the fine sweep in sample 6
   In the same CI run the ``blocks`` bench failed in tt sample 6: sampler 1's fine sweep for rising data (46 to 62 ps)
   took the new value at every point, where the split sweep before it had read the old value at 59 ps. The data
   edges of the other samplers sit at other offsets in each run, so the pad waveform before an edge differs, and a
   flip moves by a few ps from run to run. Fix: a fine sweep that holds no flip is run again one sweep width later or
   earlier, at most twice (``fine_moves``). Replayed on the CI run's files, the moved sweep flips at 63.3 ps and the
   other seven sweeps read as before; blocks in tt sample 6 then passes outside CI.

Clock bench cost a whole CI run its limit
   The clock bench took 346 of 521 CPU minutes of a whole run: a decision frame held 7.3 ns (15.3 ns at 1 Gb/s) of
   comparator hold in which the integrators moved by less than 0.01 mV, a case was 311 to 723 simulated ns, and
   every time point was set by the 10 ps step. Each way of cutting it was checked by the held-code check
   (``make clock-check``): five decisions each of the ck90 duty loop and the skew search at held codes after the phase
   check, against the same run at a 5 ps step with the whole dividers and the comparator clocked a word clock after
   the window request, at ss and ff (schematic, outside CI). The limits are 1 mV of integrator difference at each
   decision and 0.2 ps for each phase edge read against its period's ck0 rise. The table gives each setting's
   largest change over the ten decisions and its largest edge move (the clock bench as in commit a5f2850).

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - setting, each at a 10 ps step
        - ss, 2 Gb/s
        - ff, 2 Gb/s
        - ss and ff, 1 Gb/s
      * - the 10 ps step alone
        - 0.20 mV, 0.24 ps
        - 0.61 mV, 1.33 ps
        -
      * - device bypass
        - 0.62 mV, 0.26 ps
        - 0.57 mV, 1.39 ps
        -
      * - word-clock divider cut to its clock stages
        - 0.20 mV, 0.24 ps
        - 0.94 mV, 1.29 ps
        -
      * - comparator clocked once the last pulse has run out
        - 0.31 mV, 0.35 ps
        - 0.63 mV, 1.44 ps
        - 0.13 mV, 0.36 ps and 0.45 mV, 1.32 ps
      * - all three, as the bench runs
        - 0.61 mV, 0.37 ps
        - 0.95 mV, 1.29 ps
        - 0.41 mV, 0.33 ps and 0.86 mV, 1.20 ps
      * - all three at a 15 ps step, not taken
        -
        -
        - 0.89 mV, 1.64 ps and 1.34 mV, 4.34 ps

   Every setting taken holds the integrators within 1 mV. No setting, the 10 ps step alone included, holds the edges
   within 0.2 ps: the step moves single edges by up to 0.24 ps at ss and 1.33 ps at ff (their means within 0.45 ps),
   and the three settings add at most 0.13 ps to that; the bench clock's delay to the points of use moves by 2.3 to
   4.5 ps, which no figure reads. The edge limit stands unmet in signoff/pending (clock_edges_step). Three settings
   failed their checks and were changed or dropped: both always-on dividers cut to their clock stages (0.44 mV more
   at ff, 1.01 mV in all, and up to 0.89 ps of high time in the blocks' clock paths), so only the word-clock divider
   is cut; the 1 Gb/s comparator clocked 4 ns after the close (0.71 mV at ss, 1.33 mV with the other settings), so it
   is clocked 7.4 ns after the close, within the seven-period frame, where the logic's clock also lies; and a 15 ps
   step at 1 Gb/s, which would have saved about 30 % of a 1 Gb/s case (1.34 mV and 4.3 ps at ff).

Precharge too short for the integrator units' switch nodes
   With the comparator clocked once the last pulse has run out and 1.7 ns of precharge, the skew decisions at a held
   code at ss crept from 10.1 to 13.1 mV over five decisions, against 10.24 mV in the 5 ps reference, and the ck90
   duty decisions from 0.90 to 1.39 mV. Each integrator unit's switch node is cleared in reset by a 0.42 um device,
   whose time constant is about a nanosecond at ss, and the node kept part of its charge into the next window. With
   2.8 ns of precharge the same decisions read 9.62 to 9.74 mV and held still. The frames now precharge for at least
   2.8 ns, which makes them eight periods at 2 Gb/s and seven at 1 Gb/s.

Comparator left at the balance
   In a walk at tt a skew bracket decision read 0.000 mV between the integrators and the comparator's output still
   stood at 0.56 V when it was read 0.85 ns after its clock, which stopped the bench. The logic takes det_q a whole
   input period after dc_clk rises, so the walk now waits that long for an unresolved comparator and then takes the
   side its output leans to, as the logic's flip-flop would take some side; such decisions are counted (figures
   unresolved_full, unresolved_half).

Start codes a few codes off at 1 Gb/s
   The walk's coarse points read the high times with the corrector's search unit off, while every duty decision
   carries it, so each duty start code lay about half a step low; at 1 Gb/s the coarse settings also held one period
   each, and ck90's start code came out 17 where the walk ended on 20. The coarse points now carry the search unit and
   hold two periods at both rates. At tt the 2 Gb/s walk then took no step from its start codes and the 1 Gb/s walk
   two, at ss three at each rate (the CI run of commit ace2236).

Transmit
--------

Pattern-dependent launch in the first mux4
   With plain three-device stacks, charge left on the inner nodes of a switched-off stack moved the launch by 45 to
   90 ps depending on bits i-3 and i-4, and the ss eye was 0.74 UI wide. The NMOS and PMOS stacks now share their
   inner nodes behind a data inverter, which cut the spread to 6 ps and opened the ss eye to 0.96 UI.

Flip-flop retimer too large for the lane
   The first retimer used 18 static flip-flops (about 440 transistors). Latches timed by a period select and its
   half-period copy do the same work in 216 transistors.

Crosstalk source slower than the driver
   A Thevenin source at the driver's mid-swing resistance (77 ohm) gave near-pad edges 20 % slower than the driver's.
   The source now uses the resistance that gives the driver's 10-90 % time into a capacitor, with a matched ramp.

Slow benches from a small time step
   A deck with `.tran 2p` capped every step at 2 ps and took 474 s. An explicit maximum step of 5 to 50 ps cut this
   tenfold.

Receive
-------

strobe_rx rise and fall differed at ss
   With a self-biased PMOS tail the pull-up starved at ss, and rise and fall differed by 35 to 50 ps. The PMOS tail is
   now held on, which brought them within 5 ps at every corner.

strobe_dl nodes rose slower than they fell
   With 2:1 inverters the loaded nodes rose up to 40 ps a stage slower than they fell. PMOS devices 2.8 times the
   NMOS width fixed it.

strobe_dl weights did not add
   Adjacent loaded groups interacted, so steps ran from 14 to 44 ps. Unloaded separator stages and groups split
   across node parity made the weights add, and the load lengths were then trimmed per bit. MIM loads were dropped
   for NMOS and PMOS gate loads because the smallest MIM was too large and spread 1.7 times over the corners.

strobe_dl rise-fall mismatch dominated the receive budget
   In eight mismatch samples at tt (receive characterisation at 2 Gb/s, both strobe paths in one deck) half the
   difference of the rising and falling delays at code 32 had a sigma of 12.9 ps, and the worst over the codes
   reached 72.7 ps, against a budget line of 18 ps for the whole difference at ss. A stage transistor's threshold
   offset moves one edge direction only, and the near-minimum stages (0.55 by 0.15 NMOS) carried it. Stages and
   loads are now four times wider with 0.3 um long stage NMOS, behind a two-stage input taper that keeps strobe_rx's
   load. In the same eight samples the sigma is 5.6 ps and the worst over the codes 31.6 ps. This costs about 1.9
   pJ/bit of receive energy at tt (1.68 to 3.61). The step at ss moved from 31.0 to 29.2 ps and the reach at ff is
   1160 ps.

strobe table fit missed its check code at ff
   With the earlier strobe_dl the least-squares table at ff missed its check code 42 by 0.54 of a step, and the lane
   and blocks benches failed at ff. The wider line of the entry above misses by 0.19 there.

Strobe delays longer in the characterisation than in the lane
   After strobe_dl was widened, the lane at tt put dqs0 26.4 ps early of its bits' middle, more than one step
   (22.8 ps). Its sampler clocks rose 12 to 15 ps before the model's edges at the same codes, while the data
   crossings agreed within 4 ps. The receive characterisation drove each strobe pad from a 100 ohm source with 75 ps
   edges, weaker than the driver (76 to 78 ohm), and the slower pad edge made strobe_rx and the taper 20 ps slower
   at code 12. The receive decks now take the transmit characterisation's Thevenin equivalent of the driver
   (63.7 ohm and an 80 ps ramp at tt) for the strobe and data pads alike.

Fine sampler sweep missed a flip in a mismatch sample
   With the driver's equivalent on the data pad, the fine sweep of sample 4 at tt held no flip for one sampler and
   direction, and the blocks bench failed. The fine points were placed from one mean of placed less measured offset
   for both data directions, while rising and falling pad crossings lie differently behind their source edges. Each
   direction now has its own mean, and the same sample passes.

Sampler slow to decide a low input
   With a full-swing input the decision for a low input rests on the vref device alone and took 177 ps. A doubled
   tail and a shorter input pair (6/0.2) brought it to about 110 ps.

Sampler sweep missed the settled side at ss
   The coarse sampler sweep spanned 400 ps either side of a fixed guess of the data-to-clock delay. At ss the flip
   lay 67 ps off that guess, so no decision on one side was far enough from the flip to count as settled, and the
   receive characterisation failed. The sweep now spans 560 ps either side.

Sampler offset outside the offset ramp
   The offset ramp ran from -15 to +15 mV. In the second of the eight mismatch samples at tt the sampler's offset was
   19 mV, no decision changed along the ramp, and that sample's blocks bench failed. The ramp now runs from -60 to
   +60 mV in steps of 1 mV, which keeps the nominal figures of the earlier ramp.

Single-bit superposition of the strobe table was noisy
   Building every code of strobe_dl from code 0 and its six single-bit codes missed code 63 by 6 to 11 ps, because
   that code adds up 31 noisy terms and the simulator's 20 ps step leaves about 1.2 ps rms on every code. The table
   is now a least-squares fit linear in the bits over seven well-spread basis codes, with one multi-bit check code a
   path that fails the characterisation when it misses by 0.4 of a step. Against a full 64-code sweep of the same
   deck the fit misses by at most 5.0 ps at tt (0.22 step) and 3.4 ps at ss (0.11 step).

Segment delays between strobe_dl's groups did not add
   Summing delays measured between the line's bit groups missed by 9.6 ps at ss, because an edge's slope carries
   each group's state into the next. The whole delay is fitted instead.

Apertures from two decks disagreed
   The same offset could decide differently by about 0.5 ps between the coarse and the fine sampler decks, which gave
   several flips. Each aperture now comes from the fine deck alone.

Sampler ramps read their neighbours
   With four samplers on one pad, each sampler's ramp level read 20 to 50 % of its neighbour's level, because the
   level changed right after the previous clock and was read at the clock edge. The clocks are now 150 ps apart and
   each level is read 20 ps before its clock, which leaves 2.2 % of coupling.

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

The model missed the complements' offset
   The model places ck180 and ck270 with each high time centred on its partner's low time, so it read 9.6 ps of
   four-spacing skew at tt where the lane read 19.4 ps before the loads were matched. The clock characterisation
   loads each s2d output with the same estimate, so it cannot see an offset that comes from unequal loads in the
   lane.

No receive or transmit slip reached a row of the model
   A planted fault in the driver, sampler, strobe receiver or strobe delay line was sought that leaves the
   characterisation complete and makes the model's PRBS at 2 Gb/s count errors. Each slip below was characterised
   at tt on a patched copy (its own group only), put into the clean tt characterisation of commit 681f321, and the
   logic was closed on that model before 32767 bits of PRBS7 ran at its codes (outside CI). None counted an error.
   The clean figures are codes 13 and 13, no error and a margin of 197.7 ps.

   .. list-table::
      :header-rows: 1
      :widths: 14 40 46

      * - block
        - slip
        - result
      * - driver
        - output nmos 1.5 um long for 0.15
        - falling launch 1064 ps against 395 ps rising, and the model stops (dqs0 does not cross vref)
      * - driver
        - output nmos 2.6 um wide for 26 with nf=10
        - ngspice stops, no model for a 0.26 um finger
      * - driver
        - output pmos 1.5 um long for 0.15
        - pull-up 844 ohm, and the model stops (rise and fall do not settle to one level)
      * - driver
        - first-stage nmos 15 um wide for 1.5
        - launch 512 ps rising against 343 ps falling, codes 13 and 13, no error, margin 69.0 ps
      * - driver
        - output nmos without nf=10
        - codes 13 and 13, no error, margin 198.4 ps
      * - strobe_dl
        - pass gates of one bit-5 load unit on bit 4
        - the strobe table misses its check code by 0.66 of a step, and the characterisation stops
      * - strobe_dl
        - bit-0 pass nmos 12.6 um wide for 1.26
        - smallest step 2.84 ps, codes 12 and 12, no error, margin 183.4 ps
      * - strobe_rx
        - input nmos 8 um wide for 0.8
        - rise less fall 73.6 ps, codes 14 and 14, no error, margin 176.3 ps
      * - sampler
        - data-side input nmos 2 um long for 0.2
        - the characterisation stops, no settled decision of 1

   The driver slips were run with the transmit group alone, so their receive figures keep the clean driver's
   equivalent. The training keeps its codes about a strobe step inside the eye that its short counts see. It needs
   three passing codes of about 22 ps at tt, takes the middle one, and checks 256 bits there, while a code at an eye
   edge can pass its 64 bits with a margin a few ps below zero. Edges changed by hand in the clean characterisation
   show the limit. The rising far-pad edge 240 ps late trained with 10.8 ps of margin, and the falling edge through
   one pole of 264 ps with 11.3 ps, each with no error in 32767 bits. At 243 ps and 266 ps the training failed, and
   the ``blocks`` bench then prints no figure. Both edges through one pole of 497, 500, 520 and 560 ps trained and
   decided every bit right at the trained codes, but the margin measurement stopped, finding no crossing within half
   a unit interval of a bit boundary. One load unit of strobe_dl moved to another bit in the table (25 cases) trained
   in 22 cases with margins of 88.9 to 206.1 ps and no error, and in three the training did not end within the
   bench's 5000 word clocks. The correction time depends on the clock paths and the detector alone, which none of
   these blocks enters.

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

Training merged two eyes at ss
   The logic trained dqs0 five codes (about 150 ps) later than dqs90 at ss. A training window closed only at a code
   whose decision instants fell inside the spread of the pad's crossings, because each self-aligning checker realigns
   within its settling words when a code moves its sampler onto the next bit. At ss that zone is about 17 ps wide in
   the model against a mean strobe step of 31 ps, so most eye boundaries were stepped over, two eyes formed one
   window, and its centre fell on an eye boundary. Each sampler's checker now keeps its alignment while a run of
   passing codes is open, so a moved sampler always fails its code; a word dropped by the receive FIFO during a run
   makes the code be measured again after the checkers realign. At ss the model then trains both strobes to one eye
   (45 and 46), and a case with sharp eyes holds every window to one eye.

A start on the finishing clock ran correction and training together
   The busy flags fell on the edge where the finished and failed pulses rose, so a start on that clock began a
   correction while training started too, and could leave done and fail both set. A start on that clock is now
   dropped, and busy covers it.

Eight words of hold after a pattern let one error through
   About six pattern words are still in the line and the receive FIFO when PRBS resumes, so error counting is held
   for 16 received words after idle or a pattern.

A retraining case at 2 Gb/s was not repeatable
   Its two full windows tied within the model's noise, so the case runs at 1 Gb/s, where the windows differ in width
   (38 and 25 codes).

Windows cut by the strobe range at 1 Gb/s
   At 1 Gb/s and tt the 64 strobe codes span about 1.4 unit intervals, the eyes are cut by both ends of the range,
   and training centres dqs0 and dqs90 at 18 where the model's eye centre is 15 (66 ps in a 1000 ps unit interval).
   A whole eye lies inside the range only when its reach is at least one unit interval plus an eye width; the case
   round_trip_1g stays as a listed miss.
