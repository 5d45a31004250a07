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
ff_cold_high_rc      ff       1.62 V  -40 C        high
ff_hot_high_rc       ff       1.62 V  125 C        high
===================  =======  ======  ===========  ========

ss_cold is the locked sign-off corner and stands for ss at -40 C and 1.62 V.
The four passive crossings set the transistors against the resistor and MIM
corners that pull the other way. Every crossing runs at 1.62 V, because the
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
Unsaturated OTA device       a negative ``least_sat_mv`` at any of the
                             three input common modes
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

The figures below come from one run of ``make crossings JOBS=8`` on
2026-12-25, on the schematic OTAs around the extracted bias core. It took
under a minute on eight cores.

===================  ====  ======  =====  ======  =======  =====  =====
Corner               Code  Cutoff  Iref   Ib1 at  Ib1 at   Start  Start
                           (MHz)   (uA)   code 0  code 15  code   code
                                          (uA)    (uA)     0 (V)  15 (V)
===================  ====  ======  =====  ======  =======  =====  =====
ss_cold              13    0.965   1.46   1.63    7.18     1.16   1.34
ff_hot_low_supply    3     1.009   3.87   3.81    20.61    1.02   1.49
ss_cold_low_rc       5     0.997   2.34   2.49    12.05    1.21   1.43
ss_hot_low_rc        5     1.008   4.22   4.08    21.40    1.09   1.52
ff_cold_high_rc      12    0.961   1.37   1.55    6.63     1.12   1.28
ff_hot_high_rc       12    0.971   2.28   2.37    12.49    0.93   1.34
===================  ====  ======  =====  ======  =======  =====  =====

The whole filter settled within 0.001% at every crossing, from the ramp and
from the released core, and drew 26.2 to 79.0 uA (ss_hot_low_rc).

Least Vds - Vdsat of the OTA under test, in mV, with the device that sets it
and the OTA's DC gain at a 0.90 V input:

===================  ============  ============  ============  =======
Corner               0.78 V        0.90 V        1.02 V        DC gain
===================  ============  ============  ============  =======
ss_cold              7 (MT)        20 (MC)       20 (MC)       55.1 dB
ff_hot_low_supply    9 (MC)        9 (MC)        9 (MC)        49.0 dB
ss_cold_low_rc       23 (MC)       23 (MC)       23 (MC)       55.4 dB
ss_hot_low_rc        -8 (MC)       -8 (MC)       -8 (MC)       47.6 dB
ff_cold_high_rc      37 (MC)       37 (MC)       37 (MC)       56.1 dB
ff_hot_high_rc       -19 (MP3C)    -18 (MP3C)    -18 (MP3C)    41.4 dB
===================  ============  ============  ============  =======

No trim code reached the end of its range, no bias was dead and the core
started below 1.62 V at both codes everywhere. The least margin to the
minimum supply is 0.10 V, at code 15 and ss_hot_low_rc (1.52 V on the 1 ms
ramp). The run has six misses, all of them OTA saturation at 125 C and
1.62 V:

- At ff_hot_high_rc the output cascodes MP3C and MP3D sit 18 to 19 mV below
  saturation at every input level, and the DC gain falls to 41.4 dB, just
  above the 40 dB budget. The trim code there is 12, so the OTA draws 22 uA.
- At ss_hot_low_rc the cascode bias sink MC sits 8 mV below saturation under
  its self-cascode MCT, and the tail MT 7 mV below at a 0.78 V input.

Both crossings pair 125 C with the lowest supply and with a trim code that
raises the bias current, the same conditions that make the ss_cold cutoff
fall at 125 C (see the note on the cutoff drift). The trimmed cutoff still
lands at 1.008 and 0.971 MHz there. These misses stay on the pending list;
no row of the configuration covers them, because the ota deck has no row.
