Cascode on the mirror diodes
============================

A low-voltage cascode on the diode side of each PMOS mirror (MP1 under a
cascode on vbpc, with the gate taken at the cascode's drain) gives the diode
and its outputs the same Vsd, so the B = 2 ratio would no longer depend on
the cascode bias or on the supply.

Failure
-------

At ff_hot the diode's cascode was 290 mV out of saturation at every input
level, and the single pole of Gm's phase fell from 48.8 to 38.9 MHz.

Cause
-----

The pfet_01v8_lvt threshold is so low at ff and 125 C that the diode's Vsg
is only 0.40 to 0.42 V at 2.2 uA. The diode's cascode gets that Vsg less the
mirror's Vsd, while the mirror alone needs a Vdsat of 0.25 V and the
cascode 0.165 V. Moving the mirrors into strong inversion (L = 1.5, W = 1)
to raise Vsg moved the single pole of Gm's phase at tt to 33 to 42 MHz.

Fix
---

None. The diodes stay uncascoded and the mirrors' Vsd is held apart from
the supply by the bias branch instead (see the note on the supply
sensitivity).
