Design review
=============

The plan was reviewed before design work began, by reading passes that had only the specification and the plan and
worked concrete cases through it. A second reading of the plan and the specification found five more cases (S1 to
S5); nothing was simulated for those readings. Each finding is kept here with its failing case, its severity, the fix
taken and the test or run that covers it. A run that does not exist yet is named with the pending row that stands in
signoff/pending until it does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Integrators charged from 0 V into a PMOS comparator pair stayed below the pair's threshold at 1 Gb/s and at ff,
       so the comparator never resolved and every loop ran to a rail.
     - serious
     - Integrators are precharged and discharge to 0.9 to 1.4 V at both rates (a second capacitor at half rate),
       into an NMOS pair.
     - ``blocks`` bench at every corner: the detector's characterisation decides at 2 and 1 Gb/s and fails when an
       integrator ends outside 0.9 to 1.4 V; the ``clock`` bench decides every loop at 1 Gb/s on the transistor
       detector at every corner (rows duty_clock and skew_clock)
   * - R2
     - Passive-defined steps spread 1.4 to 2.1 times from ff to ss, so a step sized for ff reach broke the ss skew
       table and one sized for ss lost reach at ff.
     - serious
     - Skew no longer depends on corrector steps (R3). Corrector step at least 7.4 ps at ff, its ss size charged to
       quantisation; xhigh_po resistors.
     - ``blocks`` bench prints the steps and reach at every corner; rows duty_range and skew_range
   * - R3
     - The XOR of ck0 and ck90 carried the difference of the two duty residues, so the skew loop absorbed them and
       the worst-case skew sum came to 12 to 14 ps.
     - serious
     - Skew is detected on rising edges only, through two div2 and a symmetric XOR weighed three units against one.
     - logic case ``far_input`` on the model (ck0 100 ps long, skew of the other sign); the far case of the
       ``clock`` bench at ff, where the steps are smallest, decided on the transistor detector; row skew_lane in the
       lane
   * - R4
     - Integrator mismatch and comparator offset shifted the skew null and did not cancel.
     - serious
     - The skew search runs twice with the integrator sides exchanged and the decision inverted, and the mean code
       is applied.
     - logic case ``comparator_shift_1g``; row model_prbs_mismatch (eight samples); rows duty_clock_mismatch and
       skew_clock_mismatch of the ``clock`` bench, whose eight samples decide on their own transistor detector
   * - R5
     - A window opened by a rising output and closed by a falling one was longer by the flip-flop's rise-to-fall
       difference, collected by one integrator only.
     - serious
     - Both window edges are rising edges of two matched flip-flops clocked by the phase under test.
     - ``blocks`` bench prints the window length error at every corner
   * - R6
     - Corrector codes below 16 delayed the rising edge, so with ck0 100 ps long at ff the skew loop needed 52 steps
       of 31 and failed.
     - serious
     - The rising edge carries a fixed 16 units and only the falling edge is coded.
     - logic case ``far_input``; the corrector's characterisation prints the rising edge's movement over the code
   * - R7
     - Lengthening reach at ff was 100.5 ps against about 105 ps needed, so the loop ended on code 31 in FAIL.
     - serious
     - Corrector step at least 7.4 ps at ff.
     - row duty_range at every corner
   * - R8
     - One interleaved checker could not align while the other strobe sat untrained in the closed part of the eye,
       so dqs0 training found no window.
     - serious
     - Four self-aligning PRBS7 checkers, one per sampler.
     - logic case ``parked_dqs90``
   * - R9
     - A strobe delay of a few large switched-load nodes turned threshold offsets into 30 to 75 ps of strobe duty
       distortion, and its 500 ps reach cut the passing window at the range ends.
     - serious
     - strobe_dl is a 6-bit line of many short stages with at least 1 ns of reach at ff and rise and fall within 2 %.
     - ``blocks`` bench: strobe rise and fall per code from the receive characterisation; row model_agreement
   * - R10
     - The only enable was ahead of the always-on dividers, so idle stopped the word clock and the logic could not
       leave idle.
     - serious
     - The enable is on dcc_pair, applied in the clock's low phase; the parked levels make each mux4 hold d3.
     - logic case ``idle_wake`` and row wake_time (model); the ``blocks`` bench's clock paths print the parked
       levels and the runt at the enable; the transistor idle and wake case of the ``clock`` bench is pending
       (review_R10)
   * - R11
     - The energy table left out pre-driver gate load and undercounted the clock path by 2 to 3 pJ/bit.
     - minor
     - Table raised to 8.9 pJ/bit.
     - row energy, with its breakdown by supply printed by the ``lane`` bench
   * - R12
     - The CPU estimate counted one corner and no samples or faults.
     - minor
     - Estimate restated for the whole run.
     - CI time recorded in the README: 50 minutes on 8 cores for the first whole run, against the plan's 20, because a
       characterisation takes about 17 CPU minutes and the lane 10 to 25

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ss the strobe delay spans two whole eyes. One code of quantisation can put dqs0 in eye n and dqs90 in eye
       n+1, so samplers 1 and 3 take bits 2 and 4 while 0 and 2 take bits 0 and 2. Each checker aligns itself and
       counts no error, so training ends trained with the odd bits lost.
     - serious
     - dqs90 is searched first in the window nearest dqs0's code, and trained is asserted only after the interleaved
       bits of all four samplers pass one PRBS7 check.
     - logic case ``two_eyes``
   * - S2
     - The parasitic capacitance of a resistor unit recharges from the integrator whenever the unit is switched off,
       removing charge worth about a third of its RC per pulse. With three units against one this moves the skew
       balance by about 26 ps, and the side exchange keeps the error.
     - serious
     - The one-unit side carries a dummy far node of two units, discharged with the other side's pulses, so that
       both sides lose the charge of three far nodes a period. The mean skew offset of the two side settings is then
       0.6 ps at 2 Gb/s and 3.5 ps at 1 Gb/s at tt, and the model carries it into the codes.
     - ``blocks`` bench: detector skew offsets of both side settings at both rates and every corner; the transistor
       residue at 1 Gb/s is read by the ``clock`` bench (row skew_clock)
   * - S3
     - The clock bench applies the model's codes, so a detector offset of the transistor netlist under test never
       reaches the measured phases, and the mismatch rows pass whatever that detector decides.
     - serious
     - In each sample and at each rate, the codes come from the decisions of the transistor detector in the same
       netlist and draw.
     - the ``clock`` bench in the eight tt samples (rows duty_clock_mismatch and skew_clock_mismatch)
   * - S4
     - At ff a 1.94 ps skew step reaches 60.1 ps, and a 3 sigma comparator offset moves one of the two exchanged
       searches 1.6 ps further, so 60 ps of input skew ends on the rail in FAIL.
     - serious
     - Skew step at least 2.2 ps at ff (68 ps of reach).
     - row skew_range at every corner
   * - S5
     - Checking only the averaged skew code rejects good calibrations: at 1 Gb/s and ff the two searches straddle the
       balance by 3.2 ps, and the mean code and its neighbour can both lie on one side of each trip point.
     - serious
     - Each skew search is checked at its own final code and side setting before averaging (four checks in all).
     - logic case ``comparator_shift_1g``; row correction_time

Review of the first lane
------------------------

The first lane (fifteen transistor blocks at three corners) was read block by block with its decks, benches, model,
logic and the waveforms of one whole run, with a few single-block runs, a stock-flow trial of the logic and two lane
runs on input distortion that no bench uses.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - strobe_rx at ss and -20 °C: the NMOS tail, biased from the vref branch, starves, so the strobe's rising delay
       is 280 ps against 134 ps falling and the falling-edge samplers sit about 80 ps off their centre.
     - serious
     - Hold that tail on as the PMOS tail is, and rebalance the pairs.
     - project row strobe_rise_fall of the ``strobe`` bench at ss and -20 °C (both strobe paths, rise less fall
       within 2 % of the path delay over the codes), and the planted fault strobe_tail_on_bias that puts the tail
       back on nb; the crossed-corner runs in doc/crossings.rst
   * - L2
     - The strobe path is about 1.8 ns of delay that the data does not share and moves 3.3 to 3.8 ps per mV of
       receive supply at ss, while every bench supply is ideal, so 45 mV of droop takes the whole ss margin unseen.
     - serious
     - Supplies through a stated grid resistance with on-die decoupling, a seeded supply-noise lane run, and the
       sensitivity in the datasheet and in the model's stated jitter.
     - pending (review_L2): supply grids, decoupling and the supply-noise lane run are not built yet
   * - L3
     - The kit's MIM model has no perimeter or bottom-plate parasitic. With 1 fF on each off unit's plate the skew
       line's reach at ff falls from 72.8 to 55.1 ps and the corrector's from 114 to about 99 ps.
     - serious
     - An estimated plate and route capacitance on every switched unit, with the reach rows still met, until the
       corrector pair's extraction gives the figure.
     - an estimate of 1 fF a unit on every switched plate of dcc_pair and skew_dl (0.5 fF on the search unit's
       half unit); rows duty_range and skew_range of ``blocks`` at every corner and the project rows
       duty_range_hot, skew_range_hot and skew_step_smallest of the ``ranges`` bench at ff, 105 °C, 1.71 and 1.89 V;
       the extracted figure waits for the corrector pair's layout (dcc_pair_layout)
   * - L4
     - ngspice ignores the temperature coefficient of the xhigh_po body, so every step at the temperature extremes is
       wrong, and ff at 105 °C and 1.71 V, where the steps are smallest, is never simulated.
     - serious
     - The benches apply the coefficient, and the ranges are checked at ff, 105 °C and 1.71 V.
     - every bench's header is derived with the kit's own coefficients applied (kutqa/spice.py, tests in
       tests/test_spice.py: 1.11 and 0.82 of the 25 °C value at -20 and 105 °C); the ``ranges`` bench's project rows
       at ff and 105 °C with 1.71 and 1.89 V, where the steps are smallest (1.89 V)
   * - L5
     - The detector's skew offset after the side exchange spans -6.6 to +1.7 ps over eight draws, because the p and n
       paths from the taps to the integrators lie outside the exchange; one draw ends near 10.5 ps at tt.
     - serious
     - Exchange or enlarge those paths until the mismatch rows hold.
     - the ``paths`` bench (row detector_paths_offset: edge_comb from the clock bench's sources through 75 ohm into
       the parked integrator, the sigma of its skew null over 30 tt samples, at most 0.9 ps) reads 2.13 ps, mostly
       from the p and n multiplexers and buffers; pending (review_L5 and the row). The ``clock`` bench in the eight tt samples
       decides every loop on each sample's own transistor detector and prints its skew null (row
       skew_clock_mismatch)
   * - L6
     - The receive budget had no mismatch line; across the draws the model's margin ran from 53 to 176 ps against
       190 nominal, and one sampler's offset was 18.5 mV.
     - serious
     - A mismatch line in the receive budget from per-sampler and per-strobe figures. The strobe delay line's
       rise-fall mismatch dominated it (sigma 12.9 ps of half the difference at tt); its stages and loads are four
       times wider, which gives 5.6 ps in the same eight samples.
     - ``blocks`` bench in each mismatch sample: four offsets, eight apertures, both strobes' rise-fall
       difference and the strobe path difference; row model_prbs_mismatch on those figures
   * - L7
     - ngspice restarts the same seed in every deck, so the ck0 and ck90 paths, the two strobes and the four samplers
       each shared one draw.
     - serious
     - What must differ within a sample is simulated in one deck.
     - ``blocks`` bench: skew_path_difference_ps, strobe_path_difference_ps and the per-sampler figures differ
       between samples; test_clock_characterise checks that both rates' decks hold the same instances in one order
   * - L8
     - The neighbours carried PRBS7 of other seeds, which are shifts of the data, so a lane that sampled a neighbour
       compared 152 bits with no error (lags 119 and 48).
     - serious
     - Neighbours on the reciprocal polynomial x^7 + x + 1, launched on the data's unit-interval grid, and the
       lane's alignment lag held to the model's.
     - test_lane (a pad that carries a neighbour fails the lane), test_measure (each neighbour sequence against
       the data errs at every lag); the planted fault that swaps the data line with a neighbour is pending
       (fault_circuit)
   * - L9
     - The model-against-transistor margin was taken from clock edges, so the aperture (88 ps rising and 52 ps
       falling at ss) was never compared, and the lane's neighbours switched on another grid than the model's.
     - serious
     - Margins from each decision instant with the aperture of its data direction; the same neighbour timing on
       both sides.
     - test_measure (bit_margins with known crossings, both signs, a swapped aperture direction, a sampler on
       the next bit); row model_agreement
   * - L10
     - At ss the logic trained dqs0 five codes (about 150 ps) later than dqs90 on identical strobe paths, so in the
       transistor lane one strobe sat about 70 ps off centre against a budget of one step.
     - serious
     - Each sampler checker keeps its alignment while a run of passing codes is open, so a code that moves a
       sampler onto the next bit fails and windows hold one eye. The receive decks drive the strobe and data pads
       with the transmit characterisation's equivalent of the driver, whose stronger edges brought the lane's
       sampler clocks onto the model's (they rose 12 to 15 ps early at tt from a 100 ohm bench source).
     - logic case ``sharp_eyes`` (fails on the earlier trainer with 64-code windows); ``lane`` figure
       strobe_centre_error_ps at every corner
   * - L11
     - A negative energy per bit passed the max rows, and the logic, tie-high and vref supplies were left out
       without saying so.
     - serious
     - A non-positive energy fails; the logic supply is printed on its own.
     - test_lane (a supply current of the wrong sign fails); ``lane`` prints energy_logic_pj_per_bit apart
   * - L12
     - The quadrature skew covered two of the four spacings, so ck180 and ck270 both 8 ps late read 0 % duty and
       0 ps skew.
     - serious
     - All four spacings.
     - test_measure (ck180 and ck270 both 8 ps late read skew and pair duty); row skew_lane, now pending at
       10.2 ps at tt over the four spacings
   * - L13
     - In a stock-flow trial the trainer's window pick missed 125 MHz by 11.3 ns at the slow corner, though the logic
       routed with no violation.
     - serious
     - Window centres stored as the windows close, and a two-cycle pick.
     - logic cases pass with the stored centres and two-clock pick; the flow's slack rows are pending (flow
       bench not built)
   * - L14
     - A retraining kept the tried-window marks of the last one, so it picked a 20-code window where a fresh one
       picked 22, or failed with no dqs0 window although both eyes passed.
     - serious
     - Window state cleared at every training start.
     - logic case ``retraining``
   * - L15
     - A start taken on the word clock that finished a correction ran correction and training together and could
       leave done and fail both set.
     - serious
     - No start on that clock.
     - logic case ``start_at_finish``
   * - L16
     - Fail was kept for the whole block but done and trained per code set, the wake figure ignored whether the
       codes were kept, the error counters counted every wake, and the 1 Gb/s model read the 2 Gb/s strobe table.
     - minor
     - Fail and its cause per code set, the kept-codes flag checked at every corner, counting held after wake and
       during the fixed pattern, and the half-rate strobe tables read at 1 Gb/s.
     - logic cases ``status_per_set`` and ``counting_held``; ``blocks`` fails when the calibration's
       codes_kept is not 1 at any corner; test_model reads the 1 Gb/s strobe tables at 1 Gb/s
   * - L17
     - A whole run cost 188 CPU minutes without the clock bench, the flow or three of the faults, with the lane at
       about 4 CPU seconds a bit, while a CI machine may have 2 cores and a 120-minute limit.
     - serious
     - Each bench does only what its printed figures need, and the lane transient has no breakpoints from its
       sources. A store that shared characterisation decks between benches was tried and removed (K4).
     - the CPU of the whole ``.ci/run`` of a fresh clone with each bench's share in the README, pending
       (cpu_whole_run); ``lane`` prints cpu_s_per_bit, above 2 and pending (lane_cpu_per_bit)

Review of the changed plan
--------------------------

The plan as changed for L1 to L17 was read once more with the specification and the findings, and nothing was
simulated for that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The clock bench's walk from the model's codes could not end in FAIL, took the divider phase check from the
       model and decided only settled brackets, so the far case at the smallest skew step read about 0 ps of residual
       where the logic ends on a rail in FAIL.
     - serious
     - The phase check on the transistor detector in both start phases, each bracket decision after its select change
       with the sequence's settling, a rail reached with the decision outward failing the rows, and a make target that
       runs the whole sequence decision by decision.
     - the ``clock`` bench (one transient a case, driven decision by decision through ngspice's pipe mode, its
       codes bracketed by the deck's own comparator, the phase check after a divider release in both start phases,
       a rail with the decision outward failing the bench) at every corner and in eight samples; ``make sequence``
       runs the whole sequence in the logic's own timing beside the walk (doc/sequence.rst). The sequence found that
       the logic clocked the comparator before the window closed (it is now clocked three quarters into the word
       clock after the window, once the last pulse has run out), and that at
       ff a marginal code failed the logic's bracket check, which now moves the bracket a code at a time (cocotb case
       check_walk), and that the bench's 25 ps time step let decisions at a held code wander by 8 mV, which a 10 ps
       step removed. Codes equal at tt and ss; at ff they differ by a code in dcc90 and line0, where ck90's balance
       lies within half a millivolt of a code, open in review_P1
   * - P2
     - L5's offset was missing from the plan: the -6.6 ps draw ends at 10.0 to 12.3 ps at ss, and at the smallest
       step 31 steps of 1.94 ps cannot cover 60 ps plus the offset.
     - serious
     - p and n paths sized to 2.7 ps at 3 sigma or exchanged, skew step at least 2.05 ps at the smallest-step point,
       a budget line for the complement spacings, and the tt spread carried to ss.
     - the ``ranges`` bench's row skew_step_smallest at ff and 105 °C with 1.71 and 1.89 V (the step is smallest at
       1.89 V), and the far case in the ``clock`` bench at ff; the ``paths`` bench measures the spread of
       the p and n paths (row detector_paths_offset); pending (review_P2): the p and n path sizing and the ss figure
       with the tt samples' spread
   * - P3
     - A CPU cap of 160 minutes could not hold: blocks and lane alone came to 173 CPU minutes.
     - serious
     - A CPU table per bench, characterisation at most 5 CPU minutes a run, about 10 transistor decisions a rate,
       and the cap at 180 without the flow and 200 with it.
     - the CPU of the whole ``.ci/run`` with each bench's share against the plan's CPU table, recorded in the
       README; pending (cpu_whole_run)
   * - P4
     - The receive budget left about 34 ps a side for sampler offset and supply noise, stated no noise amplitude and
       had no mismatch line.
     - serious
     - A table whose lines cite the row that bounds them, 8 mV peak of receive-supply noise stated and run, and the
       worst of four offsets charged.
     - pending (review_P4): the receive mismatch line is in the datasheet; the seeded supply-noise lane run is
       not built yet
   * - P5
     - The margin was defined from the clock edge in one place and from the decision instant in another (155 against
       78 ps on the same waveform), and an unsigned nearest crossing could not show which bit a sampler took.
     - serious
     - One signed definition, from each decision instant to the two crossings that bound its own bit, in the model
       and the lane alike.
     - as L9; row model_agreement

Review of the corner work
-------------------------

The clock bench on the transistor detector, the crossings and three planted faults were read with the clock path,
detector, receive blocks, logic, benches and pending list, with one fresh-clone run of the whole CI, a few short
single-block runs (one clock-deck frame at several solver settings, the sampler at ss and -20 °C) and three lane runs
on an input distortion that no bench uses.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The four spacings carry the duty residues. The skew null is taken on rising edges only, so ck180 to ck270
       carries the whole difference of the two residues (up to a corrector step, 15.6 ps at ss), and the duty loops
       weigh each phase against the combiner's own inverted copy, so the s2d's complement error is never corrected.
       The clock bench reads 12.0 ps at ss and 11.7 ps at ff, and 14.8 ps in a tt sample, against 10.
     - serious
     - Duty weighed against the complement at the points of use, the skew null averaged over rising and falling
       edges, half-step skew searches, a corrector step of at most 13 ps at ss, and the duty term in the skew budget.
     - rows skew_clock and skew_clock_mismatch of the ``clock`` bench at tt, ss, ff and in eight samples, and
       skew_lane, all pending in signoff/pending (review_K1, skew_clock, skew_clock_mismatch, skew_lane) until the
       detector weighs the complements at the points of use and nulls the skew on both edges
   * - K2
     - At ss, -20 °C and 1.71 V the corrector step is 20.7 ps, so the common residue of the two duty loops alone
       reaches about 10.4 ps.
     - serious
     - The step's spread over process, supply and temperature cut where the switch and resistor allow, and the clock
       bench run once at that crossing.
     - the ``clock`` bench once at ss, -20 °C and 1.71 V, with the step cut; pending (review_K2,
       crossing_ss_cold_steps)
   * - K3
     - The clock bench took 346 of 521 to 598 CPU minutes of a whole run, about 90 minutes on 8 cores, over CI's
       120 minutes on a 2-core machine: a case is 311 to 723 simulated ns at about 1.9 CPU s a ns, and each frame
       held 7.3 ns of comparator hold in which the integrators moved by less than 0.01 mV.
     - serious
     - Fewer simulated nanoseconds (the comparator clocked once the last pulse has run out, shorter settling and
       coarse characterisation, the far case at ff only, both divider start phases at 2 Gb/s only, a sample's
       inversion taken from its release) and a cheaper nanosecond (device bypass, the dividers reduced to their
       clock stages), each checked at the decision level against a 5 ps run.
     - the held-code check ``make clock-check`` at ss and ff, each setting against a 5 ps run (doc/design_notes.rst,
       Clock bench cost a whole CI run its limit); the ``clock`` bench prints each case's simulated ns and CPU s a
       ns; the whole run's CPU with each bench's share in the README; pending (cpu_whole_run, clock_edges_step)
   * - K4
     - A store of characterisation decks in build/decks handed one bench's results to another, outlived a run, and
       its key left out the kit's model files, so a changed kit at the same path returned old results.
     - serious
     - No store: each bench simulates what it reports in its own run folder.
     - the store is gone from kutqa/spice.py, and test_spice checks that every run simulates its own deck; each bench
       works in its own run folder, and the ``lane`` bench characterises what its codes need itself
   * - K5
     - No circuit fault moves a row of the model: the corrector fault is caught by a transistor figure.
     - serious
     - A circuit slip that reaches a model row through the characterisation, on a short bench.
     - planted fault corrector_resistor_long (the corrector's coded-node resistor twice as long as the fixed node's),
       which the project row low_duty_flagged_typical catches on the model at tt: the 35 % input is corrected and
       done is asserted (``blocks`` outside CI and the CI run in the README)
   * - K6
     - model_agreement cannot see an aperture error: the lane's margin places each decision instant at the
       transistor clock edge plus the characterised aperture, the same aperture the model uses.
     - moderate
     - The figure named and documented as pad and clock timing with characterised apertures; a margin scan in
       transistors checks the apertures.
     - the lane's margin is named in the README and datasheet as pad and clock timing with the characterised
       apertures; the margin scan in transistors is pending (review_K6)
   * - K7
     - At 1 Gb/s the strobe line's reach is less than a unit interval plus an eye, so both passing windows are cut
       by the range ends and training centres the wider part, 3 codes from the eye centre at tt and up to about
       200 ps at ff. round_trip_1g fails, and with it the logic fault cannot count.
     - serious
     - At 1 Gb/s the trainer centres on the failing gap plus or minus half a unit interval.
     - logic cases round_trip_1g, training_1g_phases (gaps near both ends of the range), training_1g_no_gap and
       training_1g_without_pitch; logic_bench met with no listed miss, so duty_rail_off_by_one counts (``logic``
       bench and the CI run in the README)
   * - K8
     - At ss, -20 °C and 1.71 V the sampler's input pair has 0.11 V of overdrive; the apertures read 139 ps for
       rising data and 49 ps for falling, half the spread 45 ps against the budget's 18.
     - serious
     - A low-threshold input pair, the sweep placed from the measured clock delay, and the receive characterisation
       and the lane run once at that crossing.
     - pending (review_K8, crossing_ss_cold_receive): the low-threshold pair and the crossing runs
   * - K9
     - The strobe path delays the strobe by 3.70 ns at the trained code 42 at ss, twice the plan's 1.8 ns, because
       the trainer took the latest of three windows on a one-code difference in width, and its supply sensitivity
       scales with that delay.
     - serious
     - Training prefers the earliest window within one code of the widest; the receive budget takes the strobe
       path's supply sensitivity at the trained code.
     - logic case earliest_of_three_2g (windows 19, 19 and 20 codes wide, the earliest taken); at ss the strobes
       train at codes 7 and 7 where they took 42 and 41 before (``blocks`` and ``lane`` in the CI run in the README); the strobe path's supply
       sensitivity at the trained code and the supply-noise lane run are pending (review_L2)
   * - K10
     - The applied skew code is the mean of both searches rounded up, so it can lie a whole line step from the null
       (5.46 ps at ss).
     - moderate
     - Half-step resolution of the skew searches.
     - pending (review_K10), with K1
   * - K11
     - The pending list and this table disagreed: the lines for the circuit fault on a model row and for the
       transistor idle and wake case were dropped, several covered-by entries were stale, and the strobe_rise_fall
       row claimed a coverage at the locked corners that did not exist.
     - moderate
     - Pending lines restored, this table brought up to date, the claim made true.
     - this table and signoff/pending, brought up to date together; project row strobe_rise_fall_corners holds the
       strobe paths' rise-fall share at tt, ss and ff (``blocks``), so that the claim of strobe_rise_fall is true
   * - K12
     - At ss the worst strobe sits 0.94 of a step from the middle of its bits, next to a 46.9 ps step at the strobe
       line's segment boundary, while the lane's centring figure averaged isolated bits.
     - minor
     - The figure as half the difference of the worst leading and trailing margins; the step at the segment
       boundary evened.
     - ``lane`` prints strobe_centre_error_ps as half the difference of each strobe's worst leading and trailing
       margins (measure.strobe_centre_errors, tests in test_measure and test_lane); the step at the segment boundary
       is pending (review_K12)

Review of the plan changed for the corner work
----------------------------------------------

The plan as changed for K1 to K12 was read once more with the specification and the findings, and nothing was
simulated for that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Weighing ck0's high time against ck180's misses a delay common to both edges of the complement: with the
       complement 6 ps late on both edges both high times are 1000 ps and two spacings stay 6 ps off.
     - serious
     - Duty decisions weigh the rising-to-rising spacings of a phase and its complement through the dividers and the
       XOR, two units against two, told apart by the phase check's divider phase.
     - pending (review_M1): edge_comb at the points of use, with the measurement test of a complement late on both
       edges
   * - M2
     - In the far case at the smallest-step point the falling-edge search needs about 71 ps of reach against
       31 × 2.05 = 63.6 ps and ends on a rail in FAIL.
     - serious
     - Line step at least 2.3 ps at ff, 105 °C and 1.71 V.
     - pending (review_M2): the line step reads 2.43 ps at 1.71 V and 2.13 ps at 1.89 V at ff and 105 °C
       (``ranges``); the row skew_step_smallest still holds 2.05 ps
   * - M3
     - The detector's duty offset cannot be cancelled within one window, sizing would take about 27 times the area,
       and a second duty search per loop takes the correction to about 262 word clocks at five a decision.
     - serious
     - An exchanged bracket per duty loop with the mean applied, and decisions of four word clocks.
     - decisions of four word clocks in kutqa_sequencer (160 word clocks at 2 Gb/s, logic cases correction_2g and
       check_walk) and in the clock bench's sequence (``make sequence`` at tt, doc/sequence.rst); the exchanged duty
       brackets are pending (review_M3)
   * - M4
     - The clock lines of the CPU table needed 0.84 CPU s a simulated ns even with compact frames, while device bypass
       gave 1.4 and failed a 0.3 mV check.
     - serious
     - Clock lines from frame arithmetic at about 1.3 CPU s a ns, the decision-level check at 1 mV against a 5 ps
       run, and the whole run at about 183 CPU minutes before the drawn pair and the flow.
     - the held-code check at 1 mV against a 5 ps run (doc/design_notes.rst) and the clock bench's CPU s a ns in the
       README, where the whole run's CPU stands pending (cpu_whole_run)
   * - M5
     - The 1 Gb/s gap-centred training needs half a unit interval in codes, which one sweep shows only when two gaps
       lie in range, and a gap narrower than a step can vanish between codes.
     - serious
     - The unit interval from the 2 Gb/s training's window pitch, any error count above zero failing, and the
       2 Gb/s eye centre with that pitch where no gap lies in range.
     - as K7; the 2 Gb/s training keeps each strobe's window pitch with the 2 Gb/s set (register 0x18,
       doc/datasheet.rst)
