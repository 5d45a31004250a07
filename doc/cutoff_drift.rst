Cutoff drift with temperature
=============================

The cutoff follows Gm/C, and in this filter Gm = (gm1 R / R) (Gm / gm1),
where gm1 is the transconductance of the reference diode (M1 over M1T) and
R the trimmed resistor. The MIM capacitors of the kit have no temperature
coefficient in the model, so every drift comes from Gm and from the OTA's
excess phase. Over 27 to 125 C the resistor rises 5.3%, and gm1 R falls
2.8%, so Gm over gm1 must rise about 7.9% to hold Gm, and so the cutoff.

Cancellation
------------

Gm over gm1 is the product of three terms, each printed by the ``drift``
bench on its own line:

=====================  ===========================================================
Term                   What sets it
=====================  ===========================================================
``mirror_ratio``       MP3A and MP3B over MP1, the B = 2 mirror (target: within
                       1% of 1 from -40 to 125 C)
``pair_over_gm1``      gm of one input device over gm1, the inversion level of the
                       pair against the reference unit
``degeneration``       Gm over 2 B gm, which is 1/(1 + x) with x = (gm + gmb) Rs
=====================  ===========================================================

The cancellation is the pair term. The pair (W = 7.5 um, L = 4 um) runs
nearer weak inversion than the self-cascoded reference unit (gm/Id about
15.6 against 7.3 at tt and 27 C), at about the same current per device. A device
in weak inversion has gm/Id = 1/(n UT), which falls as 1/T, while the
reference loop holds gm1 near 1/R, so the pair's gm over gm1 rises with
temperature. The pair's W/L of 1.9 sets the size of that rise. Because Rs is a
copy of the trim ladder at half its value, x follows gm R, and the
degeneration term takes back part of the rise (about 40%). The mirror is
cascoded on both sides with the same device at the same current, so it adds
no temperature term. No device leaves saturation at any crossing (see the
note Crossings), so none of the cancellation rests on a device at the edge of
saturation.

Terms at the trimmed code
-------------------------

``make drift`` runs ``benches/drift.sp`` at tt, ss_cold and ff_hot, each at
-40, 27 and 125 C, at the code that the 27 C trim search picks. It probes
devices inside the OTA and the core, so it runs on the schematic netlists
(``--schematic``). The figures below come from that run on 2026-12-25, with
the nominal parts, each change taken from the corner's own value at 27 C.

=================================  ===============  ================  ===============
Term, change from 27 C             tt, code 9       ss_cold, code 12  ff_hot, code 4
                                   -40 / 125 C      -40 / 125 C       -40 / 125 C
=================================  ===============  ================  ===============
R                                  -2.5% / +5.3%    -2.5% / +5.3%     -2.5% / +5.3%
gm1 R                              +2.5% / -2.8%    +2.2% / -2.8%     +2.7% / -2.4%
Pair gm over gm1                   -9.1% / +11.4%   -8.9% / +11.2%    -9.3% / +11.3%
Degeneration 1/(1 + x)             +3.8% / -4.4%    +3.8% / -4.3%     +3.8% / -4.9%
Mirror ratio                       +0.01% / +0.04%  -0.07% / +0.04%   +0.10% / +0.11%
Gm over gm1                        -5.7% / +6.6%    -5.5% / +6.5%     -5.8% / +6.0%
Gm                                 -0.9% / -1.6%    -0.9% / -1.7%     -0.9% / -1.7%
Phase of Gm at 1 MHz (degrees)     -0.15 / +0.43    -0.08 / +0.44     -0.31 / +0.18
=================================  ===============  ================  ===============

A positive phase is a lag. At 27 C the phase is +0.13, +0.16 and +0.02
degrees. The mirror ratio is 1.0012, 0.9994 and 1.0038 at 27 C, and stays
within 0.9987 to 1.0049 over the three temperatures, inside 1% of B. Gm
falls 1.6% to 1.7% from 27 to 125 C, and the growing lag adds about 0.3
degrees, which lowers the cutoff by a further 0.7% (2.5% a degree).

Trimmed cutoff over the samples
-------------------------------

The cutoff rows of ``signoff run signoff/lpf.toml`` (2026-12-25, schematic
OTAs with the extracted core) trim ten mismatch samples at every corner at
27 C and hold the code at -40 and 125 C. From the trim bench's figures of
that run, each sample's cutoff moves from its 27 C value by:

========  =====  =====================  =====================
Corner    Code   -40 C                  125 C
========  =====  =====================  =====================
tt        9      -0.62% to +0.84%       -3.31% to -2.24%
ss_cold   12     -0.81% to +0.71%       -3.47% to -2.25%
ff_hot    4      -0.50% to +0.94%       -2.97% to -2.04%
========  =====  =====================  =====================

Every sample stays within the budget of +2% and -4% (architecture,
Budgets). The worst point is -3.47% at ss_cold and 125 C, 0.53% inside the
budget. All 90 trimmed cutoffs lie from 0.9598 to 1.0480 MHz, inside the
0.95 to 1.05 MHz of cutoff_5pct. The high end is the tt sample 3 at -40 C,
0.2% from the limit, where the trim step and the cold drift add up.

Attempts
--------

1. The first circuit fell 7.3% from 27 to 125 C at ss and 4.0% at tt after
   its trim, the resistor's coefficient with little cancellation.
2. The self-cascoded reference and the larger mirrors (see the notes on the
   reference supply and mismatch) brought the nominal drift from 27 to
   125 C at code 8 to -0.5% at tt and -0.6% at ss_cold. Half of the
   cancellation then came from an error of the uncascoded B = 2 mirrors
   (ratio 0.93 at -40 C and 1.00 at 125 C), and at the trimmed ss_cold code
   of 13 to 14 the OTA ran out of headroom at 125 C and 1.62 V, so the
   samples fell down to -6.9%.
3. The OTA was reworked as a degenerated pair with cascoded mirror diodes
   (see the note OTA operating point). The cancellation moved into the
   pair's inversion level, and the drift above is the result.
