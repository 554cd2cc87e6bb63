Crossed corners
===============

The locked corners pair slow transistors with hot, low supply and slow passives, and fast transistors with cold,
high supply and fast passives. The specification's ranges (1.71 to 1.89 V, -20 to 105 °C, and the kit's process and
passive corners) allow other pairings, and each block group's shortest bench runs once at six of them, outside CI,
with ``make crossings`` (kutqa/crossings.py). Each run takes the development header of its crossing, with the
xhigh_po coefficient applied as in every bench, and the table below is written by the same target into
doc/crossings_table.rst.

.. list-table::
   :header-rows: 1
   :widths: 20 20 10 10 20 20

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
     - what it probes
   * - ss_cold
     - ss
     - 1.71 V
     - -20 °C
     - high
     - slow and cold: tails and thresholds at their weakest, xhigh_po at 1.11 times
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 °C
     - low
     - fast and hot at low supply: the smallest corrector and skew steps
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 °C
     - nominal
     - n and p transistors at opposite corners: rise against fall
   * - ss_passives_low
     - ss
     - 1.71 V
     - 105 °C
     - low
     - passives at the opposite extreme from the transistors
   * - ff_passives_high
     - ff
     - 1.89 V
     - -20 °C
     - high
     - passives at the opposite extreme from the transistors

Results
-------

.. include:: crossings_table.rst

What failed
-----------

The six runs were made with ``make -j6 crossings`` on the schematic netlists, outside CI, beside a whole CI run. Every
range holds at every crossing that ran: the corrector's reach is 111 to 228 ps, the skew line's 75 to 153 ps and its
smallest step 2.42 ps (ff, 105 °C, 1.71 V). Two groups failed at ss with -20 °C, and both stand in signoff/pending:

- The detector's characterisation stopped because its skew frames, at -12 and +12 ps of input skew, did not bracket
  the offset of the sides as drawn, 16.95 ps (crossing_ss_cold_detector). That offset alone exceeds the 10 ps skew
  row, so the residual skew at ss, -20 °C and 1.71 V fails the row.
- The receive characterisation stopped because a sampler's decisions did not change once over its offset sweep
  (crossing_ss_cold_receive). In an earlier run of the same characterisation at ss and -20 °C the samplers' aperture
  was 130 ps for rising data against 48 ps for falling, so half the spread, 41 ps, exceeds the receive budget's 18 ps
  line, which was taken at ss and 105 °C.

At ss, -20 °C and 1.71 V the ``ranges`` bench reads a corrector step of 20.7 ps and a skew line step of 7.48 ps,
against the residual budgets' 11 and 3.6 ps at ss (crossing_ss_cold_steps). The skew line's rise less fall is 2.6 to
3.1 ps at the fast and hot crossings and with the passives opposite, as at the locked ss and ff corners, against the
1 ps that the plan asks of it; no row holds it.
