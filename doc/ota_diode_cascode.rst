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

The degenerated OTA (see the note OTA operating point) cascodes the diodes
after all. Its units are W = 3 um, L = 2 um, which keeps the diode's Vsg
0.19 V above Vdsat at ff and 125 C, and every cascode, the diodes' included,
is the same W = 50 um, L = 1.25 um device at the same current, so it needs
little Vsg of its own. The MOS lead capacitors on the pair's sources win back
the phase that the larger mirror nodes cost. In ``make crossings`` of
2026-12-25 the diode cascodes MP1C and MP2C keep 44.8 mV or more above Vdsat
(ff_hot_low_supply), and the mirror ratio stays within 0.26% of B at every
crossing.
