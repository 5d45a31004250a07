Figures lost between analyses
=============================

The first runs of the ``startup``, ``func`` and ``ota`` decks printed their
first figures and then failed with ``RHS ... invalid`` or ``no such variable``,
so ``settle_pct`` and ``rejection_db`` were never measured.

The cause is that every ngspice analysis opens a new plot, and a vector made
with ``meas`` or ``let`` belongs to the plot that was current when it was made.
The forced-on supply current of ``startup`` and the pass-tone amplitude of
``func`` were made in the first transient and could not be read after the
second.

The fix copies each figure that a later analysis needs into a control variable
right after it is measured (``set idd_on_text = "$&idd_on"``) and uses the
variable afterwards. The ``ota`` deck prints each operating-point figure before
its AC runs for the same reason.
