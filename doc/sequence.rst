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

The target writes its table into doc/sequence_table.rst from the records in build/sequence, and fails when the applied
codes of a corner differ.

Runs
----

No run of the target has finished at the three corners with the final circuits and timing, so the codes are not yet
recorded equal and review_P1 stands in signoff/pending. Two trials at tt were made while the bench was built:

- With the logic's first timing (comparator clocked on the edge where the window request fell), the sequence raised
  at every trial code of the ck0 duty loop and ended on code 31 in FAIL, where the walk bracketed code 23. This found
  that the comparator decided before the window closed; the logic now holds for a word clock first.
- With the hold step in the logic and the walk still clocking its comparator 2.4 ns after the window closed, the
  sequence's ck0 search ended on code 22 and read code 23 at -0.1 mV against the walk's +2.3 mV. The walk now holds
  as the logic does. The trial was stopped at the bracket check to free the machine for the whole CI run.

