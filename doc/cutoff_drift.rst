Cutoff drift with temperature
=============================

The cutoff follows Gm/C, and in this filter Gm = (gm1 R / R) (Gm / gm1),
where gm1 is the transconductance of the reference diode (M1 over M1T) and
R the trimmed resistor. The MIM capacitors of the kit have no temperature
coefficient in the model, so every drift comes from Gm and from the OTA's
excess phase. The ``drift`` bench (``benches/drift.sp``) prints each term at
the corner's trimmed code: R from the voltage on rs and the M2 currents, gm1
from a replica of M1 and M1T whose gate copies vbn, and Gm and its phase
from one OTA in its filter bias. Run it with ``make drift``. The figures
below come from that run on 2026-12-25 on the schematic (the deck probes
devices inside the core, so it runs with ``--schematic``), with the nominal
parts, each change taken from the corner's own value at 27 C.

=================================  ===============  ===============  ===============
Term, change from 27 C             tt, code 9       ss_cold, code 13 ff_hot, code 3
                                   -40 / 125 C      -40 / 125 C      -40 / 125 C
=================================  ===============  ===============  ===============
R                                  -2.5% / +5.3%    -2.5% / +5.3%    -2.5% / +5.3%
gm1 R                              +2.5% / -2.8%    +2.1% / -2.8%    +2.7% / -2.3%
Gm over gm1                        -6.3% / +7.7%    -5.8% / +4.2%    -6.6% / +9.0%
Capacitors                         0 / 0            0 / 0            0 / 0
Gm                                 -1.6% / -0.5%    -1.3% / -3.8%    -1.7% / +1.1%
Excess phase (2.5% a degree)       +0.1% / -0.2%    +0.1% / -0.2%    +0.1% / -0.2%
Trimmed cutoff (``trim`` bench)    -1.7% / -0.5%    -1.4% / -4.0%    -1.8% / +1.3%
=================================  ===============  ===============  ===============

The resistor's coefficient is not cancelled by gm1 R, as the ashtrack_lpf
architecture (Trim and cutoff error) expected.
The self-cascoded reference unit holds gm1 R nearly flat and falling with
temperature. What cancels the resistor is the ratio of the OTA's Gm to gm1:
the input pair (W = 0.7 um, L = 2 um, one plain device) carries the same
current as the reference diode but is not the same device, and its gm per
unit of current falls less with temperature than the self-cascoded diode's.
At tt and ff_hot that ratio rises as fast as R, so Gm stays within 1.7% of
its 27 C value.

At ss_cold and 125 C the cancellation fails. The trimmed code there is 13,
the reference current is 4.8 uA (against 2.5 uA at tt and 27 C), and the
OTA runs out of headroom at 1.62 V: the tail MT keeps 87 mV at a 0.90 V
input, about 2.5 UT, where a weak-inversion tail delivers 92% of its
current, and the output cascodes MP3C and MP3D sit 29 mV below saturation.
Gm over gm1 then rises only 4.2%, and the cutoff falls 4.0%.

Over the ten mismatch samples of each corner (``make mc``, same day), the
trimmed cutoff moves from its 27 C value by:

========  =====================  =====================
Corner    -40 C                  125 C
========  =====================  =====================
tt        -3.3% to +0.7%         -2.4% to +0.7%
ss_cold   -2.4% to +0.9%         -6.9% to -3.3%
ff_hot    -3.6% to +0.7%         -0.8% to +2.7%
========  =====================  =====================

The budget of +2% and -4% is missed at ss_cold and 125 C (down to -6.9%)
and at ff_hot and 125 C (up to +2.7%). The cutoff row still holds every
sample, with the least value 0.931 MHz at ss_cold and 125 C, because the
search aims at 1.014 MHz and the other lines of the budget are small.

Attempts
--------

1. The first circuit fell 7.3% from 27 to 125 C at ss and 4.0% at tt after
   its trim, the resistor's coefficient with little cancellation.
2. The self-cascoded reference and the larger mirrors (see the notes on the
   reference supply and mismatch) brought the nominal drift from 27 to
   125 C at code 8 to -0.5% at tt and -0.6% at ss_cold, but at the trimmed
   ss_cold code of 13 to 14, with its higher current, it stayed near -4%.
3. The OTA's cascode bias was reworked (the OTA operating point note), and
   the cascode-bias diode MPB was swept from W = 0.75 um to 3 um, the sink's
   self-cascode MCT from W = 8 um to 24 um, and a cascode was put on the
   mirror diodes. Each moved the saturation margin from one device to
   another (MP3C, MP3A, MC, or the diode cascode at ff_hot) without lifting
   the tail, whose Vds is the input level less the pair's Vgs. A wider pair
   would lift the tail but raise gm/Id at ff_hot and -40 C (12.4 now), where
   the input bound is tightest.

The item stays open with these figures.
