Crossings
=========

Each sign-off corner ties its process corner to one supply, one temperature
and one passive corner. A part can meet the other combinations that the
ranges allow, so before the corners count as closed, the shortest bench of
each block runs once at the crossings below, outside CI.

===================  =======  ======  ===========  ========
Corner               Process  Supply  Temperature  Passives
===================  =======  ======  ===========  ========
ss_cold              ss       1.62 V  -40 C        high
ff_hot_low_supply    ff       1.62 V  125 C        low
ss_cold_low_rc       ss       1.62 V  -40 C        low
ss_hot_low_rc        ss       1.62 V  125 C        low
ss_hot_high_rc       ss       1.62 V  125 C        high
ff_cold_high_rc      ff       1.62 V  -40 C        high
ff_cold_low_rc       ff       1.62 V  -40 C        low
ff_hot_high_rc       ff       1.62 V  125 C        high
===================  =======  ======  ===========  ========

ss_cold is the locked sign-off corner and stands for ss at -40 C and 1.62 V.
The passive crossings set the transistors against the resistor and MIM
corners that pull the other way. ss_hot_high_rc and ff_cold_low_rc are the
two worst points of the OTA, the first for headroom (the highest trimmed
current at 125 C) and the second for the input bound (the coldest pair at
the lowest code). Every crossing runs at 1.62 V, because the
lowest supply leaves the bias core and the OTA the least headroom.

The benches are the ones that each block can be judged by on its own:

================  =====================================================
Bench             What it shows at a crossing
================  =====================================================
``core``          bias currents at codes 8, 0 and 15 after a supply ramp
``startup``       the whole filter from a ramp and from a released core
``start_supply``  the lowest supply at which the core starts
``ota``           OTA operating point and saturation at the trimmed code
``trim``          the 27 C code search and the trimmed cutoff
================  =====================================================

Running the crossings
---------------------

Run ``make crossings``. It calls ``signoff sim`` on
``crossings/lpf_crossings.toml`` with ``--samples 0``, so every bench runs
once at every crossing on the nominal parts, and then prints a table with
``tools/summary.py``. Set ``JOBS`` to the cores that you may use (8 by
default) and ``OUT`` to move the output folder (``build/signoff/crossings``
by default). The configuration is kept outside ``signoff/`` because CI runs
``signoff run`` on every configuration there. It includes the locked limits,
so the settle and idd rows are printed at each crossing as well, but no row
is signed off from this run.

A run that fails, such as an ngspice error, a failed measure or a trim search
that cannot finish, is printed as a line that begins with ``FAILED``, and its
figures are left out of the table. ``signoff sim`` exits non-zero for it, so
``make crossings`` fails too.

Misses
------

``make crossings`` prints a line that begins with ``MISS`` and the name of
the miss for each value that breaks one of these rules, and exits non-zero
when there is one.

===========================  ==============================================
Miss                         Rule
===========================  ==============================================
Dead bias                    a core current (``core.*_ua``) under 0.2 uA,
                             or a startup ``settle_pct`` above 5%
Core that needs more supply  ``start_vdd_code0_v`` or ``start_vdd_code15_v``
                             above 1.62 V
Trim code at a range end     ``code`` of the trim or ota bench at 0 or 15
OTA device near the knee     a ``least_sat_mv`` under 25 mV at any of the
                             three input common modes
Weak-inversion OTA device    a ``least_weak_mv`` under 0, that is a device
                             meant to be in weak inversion (MT1, MT2, MB,
                             MC, M1, M2) with Vds under 4 UT
===========================  ==============================================

The 0.2 uA bound lies well under the least current that a running core
delivers at any crossing (1.38 uA of reference current at ff_cold_high_rc),
while a core that never started reads picoamperes. The 5% bound is the
settle row of the specification.

Lowest start-up supply
----------------------

The ``start_supply`` deck holds the core alone, with each output into an
NMOS diode as in the core deck. At code 0 and at code 15 it first finds the
forced-on output current at the corner supply from a state near the running
one. It then ramps the supply from 0 V to 1.98 V over 1 ms with every core
node at zero current, the trim pins following the supply at code 15, and
prints the supply at the last rise of the output current through 90% of the
forced-on value. The last rise is taken because the start-up circuit can
drive a short surge through 90% while the supply is still low.

Note that the figure is an upper bound that depends on the ramp. At ss_cold
and code 0 the core kicks on at 1.15 V on the 1 ms ramp, at 1.05 V on a 3 ms
ramp and at 0.96 V on a 10 ms ramp. The 1 ms ramp keeps the bench short and
errs on the safe side.

Results
-------

The figures below come from one run of ``make crossings JOBS=4`` on
2026-12-25, on the schematic OTAs around the extracted bias core. It took
2 minutes beside a sign-off run. The ota deck holds the OTA's output at its input level and runs at the
trimmed code. Every bench ran, and the run has no miss.

===================  ====  ======  =====  ======  =======  =====  =====
Corner               Code  Cutoff  Iref   Ib1 at  Ib1 at   Start  Start
                           (MHz)   (uA)   code 0  code 15  code   code
                                          (uA)    (uA)     0 (V)  15 (V)
===================  ====  ======  =====  ======  =======  =====  =====
ss_cold              12    0.984   1.46   1.63    7.18     1.16   1.34
ff_hot_low_supply    4     0.976   3.87   3.81    20.61    1.02   1.49
ss_cold_low_rc       4     1.002   2.34   2.49    12.05    1.21   1.43
ss_hot_low_rc        4     0.986   4.22   4.08    21.40    1.09   1.52
ss_hot_high_rc       12    0.963   2.45   2.51    13.63    1.00   1.41
ff_cold_high_rc      12    0.972   1.37   1.55    6.63     1.12   1.28
ff_cold_low_rc       4     0.995   2.17   2.35    11.05    1.14   1.36
ff_hot_high_rc       12    0.950   2.28   2.37    12.49    0.93   1.34
===================  ====  ======  =====  ======  =======  =====  =====

The trim code follows the passives alone (4 with low, 12 with high), because
every Gm is a multiple of 1/R and the pair's degeneration follows the same
ladder. From its own 27 C value at 1.8 V, the trimmed cutoff moves -0.5% to
-0.9% at the cold crossings and -2.5% to -2.8% at the hot ones, inside the
+2% and -4% of the drift budget. The lowest cutoff, 0.950 MHz at
ff_hot_high_rc, is the one whose 27 C code lands lowest (0.977 MHz).

The whole filter settled within 0.001% at every crossing, from the ramp and
from the released core, and drew 29.9 to 79.6 uA. The highest current is at
ss_hot_high_rc, where code 12 and 125 C raise the bias current. The idd row
of the specification is set at tt only, where the filter draws 49.4 uA.

Least Vds - Vdsat of the OTA under test, in mV, with the device that sets it,
and the OTA's least DC gain over the three input levels:

===================  ============  ============  ============  =======
Corner               0.78 V        0.90 V        1.02 V        DC gain
===================  ============  ============  ============  =======
ss_cold              83 (MP3A)     78 (MP3A)     73 (MP3A)     58.3 dB
ff_hot_low_supply    45 (MP1C)     48 (MP1C)     52 (MP1C)     52.1 dB
ss_cold_low_rc       82 (MP1)      77 (MP3A)     73 (MP3A)     58.1 dB
ss_hot_low_rc        111 (MP1)     108 (MP1)     103 (MP3A)    53.0 dB
ss_hot_high_rc       91 (MN2)      88 (MN1)      44 (MP3C)     45.5 dB
ff_cold_high_rc      49 (MP1)      45 (MP1)      41 (MP3A)     56.5 dB
ff_cold_low_rc       48 (MP1)      44 (MP1)      40 (MP3A)     56.1 dB
ff_hot_high_rc       47 (MP1C)     51 (MP1C)     55 (MP1C)     46.3 dB
===================  ============  ============  ============  =======

Every device keeps at least 40 mV above Vdsat, and the least margin of a
weak-inversion device to 4 UT is 116 mV (the tails at ss_hot_high_rc and a
0.78 V input). The B = 2 mirror ratio lies within 0.9974 to 1.0038 of B on
the PMOS side and 0.9998 to 1.0042 on the NMOS side. The phase of Gm at
1 MHz lies from a 0.64 degree lead (ss_hot_low_rc) to a 0.58 degree lag
(ff_cold_high_rc), which a single pole would give only beyond 89 MHz. The
lowest DC gain is 45.5 dB at ss_hot_high_rc with a 1.02 V input, where the
output cascode MP3C keeps 44 mV. No trim code reached the end of its range,
no bias was dead, and the core started below 1.62 V at both codes
everywhere. The least margin to the minimum supply is 0.10 V, at code 15 and
ss_hot_low_rc (1.52 V on the 1 ms ramp).
