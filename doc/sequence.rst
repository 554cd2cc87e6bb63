Whole correction sequence on the transistor detector
====================================================

The ``clock`` bench walks each loop's bracket from the model's start codes, one decision at a time. ``make sequence``
checks that walk against the logic itself: at tt, ss and ff it runs, side by side, the clock bench's 2 Gb/s walk and
the whole correction sequence in one transient of the same deck (kutqa/clockbench.py, ``Sequence``). The sequence
makes every decision that kutqa_sequencer makes, in its order and with its timing: start-up with the dividers
released after eight word clocks, the phase check, five decisions and the bracket check of each duty loop, six and
the bracket check of each skew search, and the mean. Each decision takes the logic's four word clocks (apply, reset
with the codes arriving, integrate and latch), the controls change a fixed logic delay (0.3 ns) after the word
clock's edges, the comparator is clocked three quarters into the latch word clock and released a quarter into the
next, and det_q is read at the edge that ends the latch step. The dividers are released where the ck90
divider takes the first rising edge, as in the walk's last phase check, so that both use the same inversion.

The target writes its table into doc/sequence_table.rst from the records in build/sequence, and fails when the applied
codes of a corner differ.

Runs
----

The run below was made with ``make sequence`` at tt on the schematic netlists at commit ddc1620, with four-word
decisions, outside CI, in 3027 CPU s and 49 minutes of wall time beside a CI run. It gives the applied codes of the walk
and of the sequence and the transistor decisions each took (doc/sequence_table.rst, written by the same target):

.. include:: sequence_table.rst

The duty codes and line90 are equal, and line0 is a code apart: the walk's searches ended on 24 and 24, the
sequence's on 24 and 25, whose mean gives line0 19 where the walk gives 20. Both searches' decisions at search code 25
lie at the balance. The walk decided it at -0.48 mV and +0.14 mV between the integrators, and the sequence's search
and bracket check at -0.17 and -0.11 mV in the first search and +0.02 and -0.06 mV in the second. So the walk still
decides what the logic decides, a code apart only where both decide within half a millivolt of balance, as the plan's
test allows. The sequence takes 33 decisions and 155 word clocks from the first bench rise, against 160 word clocks of
correction on the model, which counts from the reset release. The residual duty and skew of the sequence's code set
are not read by the target, and ss and ff were not run with four-word decisions; both stand in review_P1.

With five-word decisions, at commit b3dd53a (``make -j3 sequence``, 8011 CPU s), the applied codes were equal at tt
and ss and differed at ff. ck90's balance lay at code 20 within half a millivolt: the sequence's search decided code
20 at +0.32 mV after a jump from code 24, and its bracket check decided the same code at -0.05 mV after code 21, so the
check moved the bracket down and the logic applied 20 where the walk applied 21. The skew searches then ran with ck90
at code 19 and the search unit in place of 20 and the unit, and ended a line code apart (23 and 22 on line0). At ff a
corrector code moves the integrators' difference by about 9 mV, so the two ck90 codes lay within a twentieth of a code
of the balance.

Earlier runs, at commits cd4420d and b089b72 with the bench's 25 ps maximum step, differed at ff by a code in dcc0
and line0. There, repeated decisions at one held code wandered by up to 8 mV from the transient's integration error
(doc/design_notes.rst, Decisions at a held code drift at ff); in the first of those runs the logic's ck0 bracket
check read code 26 at -4.1 mV after the search had read it at +1.0 mV and failed, which led to the bracket checks'
moves (doc/datasheet.rst, Operation).

Two trials at tt were made while the bench was built:

- With the logic's first timing (comparator clocked on the edge where the window request fell), the sequence raised
  at every trial code of the ck0 duty loop and ended on code 31 in FAIL, where the walk bracketed code 23. This found
  that the comparator decided before the window closed; the logic now holds for a word clock first.
- With the hold step in the logic and the walk still clocking its comparator 2.4 ns after the window closed, the
  sequence's ck0 search ended on code 22 and read code 23 at -0.1 mV against the walk's +2.3 mV. The walk now holds
  as the logic does.
