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

The runs below were made with ``make -j3 sequence`` on the schematic netlists at commit cd4420d, outside CI, and at
ff again with the bracket checks' moves (commit b089b72). Each gives the applied codes of the walk and of the sequence
and the transistor decisions each took (doc/sequence_table.rst, written by the same target):

.. include:: sequence_table.rst

At tt and ss the applied codes are equal. The searches' own results differ by a code (24 against 25 at tt, 27
against 26 at ss in the first search), and the mean of the two searches gives the same line codes. The sequence takes
32 decisions and 215 word clocks from the first bench rise, against 192 word clocks of correction on the model,
which counts from the reset release.

At ff the codes are not equal, and review_P1 stands in signoff/pending:

- In the first run the logic's ck0 search ended on code 26, decided there at +1.0 mV, and its bracket check read the
  same code at -4.1 mV and failed, so the logic would have ended in fail. The walk had read code 26 at +0.5 mV and
  applied 27. The bracket checks now move a code at the balance, as the walk does (doc/datasheet.rst, Operation).
- With the moves, the check moved to code 25, which raised at +11.9 mV, and the logic applied 26; the skew search with
  the sides exchanged moved one code too. The sequence took 33 decisions and 221 word clocks and applied 26, 21, 21
  and 10 against the walk's 27, 21, 22 and 10.

A run at ff that held code 26 for five decisions in a row read +2.1 to -6.1 mV (doc/design_notes.rst, Decisions at
a held code drift at ff), so which code a marginal decision takes depends on when it is made, and the walk and the
sequence reach the same code at different times.

Two trials at tt were made while the bench was built:

- With the logic's first timing (comparator clocked on the edge where the window request fell), the sequence raised
  at every trial code of the ck0 duty loop and ended on code 31 in FAIL, where the walk bracketed code 23. This found
  that the comparator decided before the window closed; the logic now holds for a word clock first.
- With the hold step in the logic and the walk still clocking its comparator 2.4 ns after the window closed, the
  sequence's ck0 search ended on code 22 and read code 23 at -0.1 mV against the walk's +2.3 mV. The walk now holds
  as the logic does.
