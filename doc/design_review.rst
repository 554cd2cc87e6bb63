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
       integrator ends outside 0.9 to 1.4 V; clock rows at 1 Gb/s pending (``clock`` bench not built)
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
     - logic case ``far_input`` on the model (ck0 100 ps long, skew of the other sign); row skew_lane in the lane;
       the transistor far case of the ``clock`` bench is pending
   * - R4
     - Integrator mismatch and comparator offset shifted the skew null and did not cancel.
     - serious
     - The skew search runs twice with the integrator sides exchanged and the decision inverted, and the mean code
       is applied.
     - logic case ``comparator_shift_1g``; row model_prbs_mismatch (eight samples); duty_clock_mismatch and
       skew_clock_mismatch pending (``clock`` bench not built)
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
     - logic case ``idle_wake`` and row wake_time (model); the transistor idle and wake case of the ``clock`` bench
       is pending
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
       residue at 1 Gb/s waits for the ``clock`` bench (rows skew_clock, pending)
   * - S3
     - The clock bench applies the model's codes, so a detector offset of the transistor netlist under test never
       reaches the measured phases, and the mismatch rows pass whatever that detector decides.
     - serious
     - In each sample and at each rate, the codes come from the decisions of the transistor detector in the same
       netlist and draw.
     - pending with the ``clock`` bench (rows duty_clock_mismatch and skew_clock_mismatch)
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
