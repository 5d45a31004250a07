Reference current following the supply
======================================

The first reference moved its current 2.4% each way over 1.62 to 1.98 V at tt
and code 8, and the cutoff 1.9%. M2's drain sits at vbp under the PMOS diode
and follows the supply, while M1's drain stays at its own Vgs.

Longer devices were tried first, on the schematic netlists with the ``core``
deck and an operating-point deck that prints each device's gds/Id. M1, M2 and
MNB at W = 2.8 um, L = 8 um left gds/Id of M2 at 0.085/V, and L = 16 um at
0.075/V, so the current still moved 1.5% each way. The nfet_01v8_lvt model
keeps a large drain conductance even at L = 16 um, so length alone cannot buy
the 0.5% budget.

The fix makes every reference unit a self-cascoded pair: a bottom device
W = 2.8 um, L = 8 um under a top device W = 11.2 um, L = 4 um, both gates on
vbn. The top device, eight times wider per length, holds the bottom device's
drain near a fixed voltage, so M2 no longer sees the supply. The reference
current then moves 0.3% each way at tt, and the reference's share of the
cutoff (the OTAs held at 1.8 V, only the core's supply swept) is 0.2% each way
at tt, 0.3% at ss_cold and 0.16% at ff_hot. The same pair is used for M1 and
MNB, so the diode and the cascode-bias branch match M2. A low-voltage cascode
with its own bias branch would have done the same, but it adds a branch, a
bias node for the start-up to reach, and current.

The rest of the supply sensitivity is in the OTAs, whose input-pair drains sit
under their own PMOS diodes (see the OTA operating point note).

Whole filter
------------

The table gives the cutoff's change at 1.62 and 1.98 V against 1.8 V at a
fixed code, the one that the 27 C search picks at 1.8 V, each corner at its
own temperature. The whole filter comes from ``signoff sim signoff/lpf.toml
ac --corner CORNER --at vdd=1.62,1.8,1.98`` and the OTAs' share from the
``split`` bench, which holds the core at 1.8 V and sweeps only the OTAs'
supply, at code 8. Both were run on 2026-12-25, schematic OTAs and extracted
core.

========  =================  =================
Corner    Whole filter       OTAs alone
========  =================  =================
tt        -0.81% / +0.64%    -0.56% / +0.43%
ss_cold   -0.93% / +0.74%    -0.59% / +0.48%
ff_hot    -0.82% / +0.59%    -1.13% / +0.49%
========  =================  =================

The budget of 0.5% each way is missed at every corner. Three attempts are
recorded: longer reference devices (above), the self-cascoded reference
(above, which leaves the core's share at 0.3% or less), and the OTA's
cascodes and cascode bias, with a cascode of the input pair that did not fit
the 1.02 V input level (the notes on the OTA's supply sensitivity and on the
pair cascode). The item stays open with these figures.
