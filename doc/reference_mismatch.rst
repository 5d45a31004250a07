Reference spread set by the PMOS mirror
=======================================

The first reference had a current sigma of 8% over 20 fixed seeds at tt, and
the untrimmed cutoff a sigma of 4.8%. Growing M1, M2 and MNB sixteen times in
gate area (W = 2.8 um, L = 8 um, same W/L) cut the sigma only to 6.8% of the
output current, and the cutoff sigma to 4.2% (``core`` and ``ac`` decks at
code 8, 20 seeds at tt, schematic).

The cause is the PMOS mirror. The PDK's mismatch model gives pfet_01v8_lvt a
threshold coefficient of 10.9 mV um, twice that of nfet_01v8_lvt (5.5 mV um),
and the first mirror units were W = 4 um, L = 2 um. At K = 4 a ratio error of
the reference's mirror moves the current one for one, and the error of the
output mirrors MO1A to MO2B moves each OTA's current directly.

The fix draws MP1, MP2 and the four output mirror units at W = 16 um, L = 8 um
(four fingers of 4 um), the same W/L as before, so their Vsg and the headroom
stay. With the self-cascoded NMOS units the output current sigma is 2.2% and
the untrimmed cutoff sigma 3.0% at tt over 20 seeds. What remains of the
cutoff spread comes mostly from the OTAs' own mirrors.

With the degenerated OTA, ``make sigma`` (20 fixed seeds at tt and 27 C,
2026-12-25, schematic OTAs and extracted core) gives:

=========================================  ==============  ======
Figure                                     sigma / mean    Budget
=========================================  ==============  ======
Reference current (ib1 / 2, core deck)     2.01%           2%
Untrimmed cutoff at code 8 (trim bench)    0.954%          1.5%
Output offset (offset bench), sigma        5.99 mV         5 mV
=========================================  ==============  ======

The reference current sits on its budget line, and a larger NMOS unit
(W = 3.5 um, L = 10 um) or larger PMOS units (W = 20 um, L = 10 um) did not
lower it within the scatter of 20 seeds, so what is left is spread over the
mirror cascodes and the output mirrors. The item stays open. The untrimmed
cutoff now meets its budget with 36% in hand. Its sigma fell from 2.54%
with the plain-pair OTA. The OTA's mirror units are larger than before
(W = 3 um, L = 2 um) and see equal Vsd on both sides, and with x near 1 an
error in the pair's own gm moves Gm by only half as much. The share of each
change was not measured. The
output offset misses its budget, and the OTA note gives each device pair's
share and the attempts.
