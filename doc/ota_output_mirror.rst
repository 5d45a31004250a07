Short NMOS output mirror
========================

Once MN1 and MN2 were low-voltage cascoded, the DC gain no longer needed
L = 3, and L = 1 moved the single pole of Gm's phase at ff_hot from 48.8 to
above 57 MHz.

Failure
-------

The untrimmed cutoff sigma at tt rose from 2.56% to 3.57% over 60 seeds.
With mismatch on MN1 and MN2 alone the sigma was 1.79%, against 0.46% for
the L = 3 mirror.

Cause
-----

At L = 1 and W = 2 the mirror has a third of the gate area and runs closer
to weak inversion, so both its threshold mismatch and its gm/Id rise.

Fix
---

MN1 and MN2 are L = 2 and W = 2, which gives 0.62% of cutoff sigma and
still leaves 53 MHz at ff_hot. W = 3 at L = 2 did not lower the output
noise (161 against 162 uVrms at tt).

These sizes belong to the plain-pair OTA. The degenerated OTA that replaced
it keeps its own sizes and their reasons in its schematic (see the note OTA
operating point).
