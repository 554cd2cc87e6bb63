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

