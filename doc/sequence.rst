Whole correction sequence on the transistor detector
====================================================

The ``clock`` bench walks each loop's bracket from the model's start codes, one decision at a time. ``make sequence``
checks that walk against the logic itself: at tt, ss and ff it runs, side by side, the clock bench's 2 Gb/s walk and
the whole correction sequence in one transient of the same deck (kutqa/clockbench.py, ``Sequence``). The sequence
makes every decision that kutqa_sequencer makes, in its order and with its timing: start-up with the dividers
released after eight word clocks, the phase check, five decisions and the bracket check of each duty loop, six and
the bracket check of each skew search, and the mean. Each decision takes the logic's five word clocks (apply, reset
with the codes arriving, integrate, hold and latch), the controls change a fixed logic delay (0.3 ns) after the word
clock's edges, and det_q is read at the edge that ends the latch step. The dividers are released where the ck90
divider takes the first rising edge, as in the walk's last phase check, so that both use the same inversion.

The table is written by the target into doc/sequence_table.rst from the records in build/sequence; the target fails
when the applied codes of a corner differ.

.. include:: sequence_table.rst

