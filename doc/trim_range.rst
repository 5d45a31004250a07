Trim range
==========

The reference resistor is one string of 25 res_high_po strips (W = 0.69 um,
L = 5.1 um, about 2.6 kOhm each at tt and 27 C) from rs to vss. Ten strips
form the fixed part, and four segments of 1, 2, 4 and 8 strips are each
bypassed by an nfet_01v8 switch (W = 40 um, nf = 8) when their trim bit is
high. R_lsb is one strip, so code 0 gives 2.5 times the resistance of code
15. The schematic is written by ``xschem/lpf_rtrim.py``, so that a change of
strip length or count is one argument or one table entry. The present one was
written with ``python3 xschem/lpf_rtrim.py --length 5.1 xschem/lpf_rtrim.sch``.
The layout script's size table must follow the same change.

How the range was set
---------------------

The range is set by the corners times the mismatch. At 27 C and 1.8 V, code
8 gives 0.716 MHz at ss_cold (res high, cap high) and 1.277 MHz at ff_hot
(res low, cap low), a spread of 1.78. With the untrimmed sigma of 2.5% at tt
the ten samples of each corner widen that to about 1.95, and a code in hand
at each end asks for more. The first ladder (seven fixed units, R_lsb half a
unit) spanned 2.0 and left 3 of 10 ss_cold samples at code 15 and 5 of 10
ff_hot samples at code 0.

Ten fixed strips against 15 of trim give a range of 2.30 in cutoff. The
strip length was then set so that the samples of the three corners sit
inside codes 1 to 14. In the sign-off trim bench (ten samples at each corner,
schematic OTAs and extracted core) the codes chosen at 27 C are:

========  =========  ==============
Corner    Codes      Codes in hand
========  =========  ==============
tt        8 to 10    
ss_cold   13 to 14   15
ff_hot    2 to 4     0 and 1
========  =========  ==============

No sample stops at code 0 or 15.

Step at every code
------------------

The cutoff moves as R to the power -0.86, and the resistance is linear in
the code, so the steps grow from the low codes to the high ones. The table
gives the cutoff at 27 C and 1.8 V at every code and the step to the next
code. It comes from ``make steps`` (the ``steps`` bench, ``benches/ac.sp``
at a fixed code) on 2026-12-25, schematic OTAs and extracted core.

====  ==============  ==========  ==============  ==========  ==============  ==========
Code  tt (MHz)        Step (%)    ss_cold (MHz)   Step (%)    ff_hot (MHz)    Step (%)
====  ==============  ==========  ==============  ==========  ==============  ==========
0     0.657           3.9         0.500           3.8         0.893           3.8
1     0.683           4.1         0.520           4.1         0.927           4.0
2     0.711           4.2         0.541           4.2         0.964           4.2
3     0.740           4.4         0.564           4.4         1.005           4.4
4     0.773           4.6         0.588           4.6         1.049           4.6
5     0.809           4.9         0.616           4.9         1.097           4.9
6     0.849           5.1         0.646           5.1         1.151           5.1
7     0.892           5.5         0.679           5.5         1.210           5.5
8     0.942           5.8         0.716           5.8         1.277           5.7
9     0.996           6.2         0.758           6.2         1.350           6.2
10    1.057           6.6         0.804           6.6         1.433           6.5
11    1.127           7.1         0.857           7.1         1.527           7.1
12    1.207           7.5         0.918           7.6         1.635           7.4
13    1.298           8.0         0.988           8.0         1.756           7.7
14    1.402           7.7         1.067           7.8         1.891           6.8
15    1.511                       1.150                       2.020
====  ==============  ==========  ==============  ==========  ==============  ==========

The step of about 3.5% that the specification describes is not reached.
Sixteen codes must cover 1.95 or more with a code in hand, which asks for
steps of 5.3% on average, and sixteen steps of 3.5% would span only 1.68,
less than the corner spread alone. The linear ladder makes its coarsest steps
(7.1% to 8.0%) at codes 11 to 14, where every ss_cold sample sits, so the
search can leave an ss_cold part up to 4% from its target at 27 C.

A graded ladder was worked out on paper: a second set of segments that only
the low codes keep in the string, bypassed with bit 3, evens the steps to
4.1% to 6.6% but spans only 2.06 to 2.14, short of the range that the
samples need, and it doubles the switches. The linear ladder was kept, and
the temperature line pays for the wider half step at the high codes (see the
note on the cutoff drift).

Range at the passive extremes
-----------------------------

``make range`` repeats the 16-code sweep at ss_cold (high res and cap) and
ff_hot (low res and cap), each at 27 and 125 C and at 1.8 V. The table comes
from its run on 2026-12-25, schematic OTAs and extracted core.

====  ===============  ================  ===============  ================
Code  ss_cold, 27 C    ss_cold, 125 C    ff_hot, 27 C     ff_hot, 125 C
      (MHz)            (MHz)             (MHz)            (MHz)
====  ===============  ================  ===============  ================
0     0.500            0.506             0.893            0.910
1     0.520            0.525             0.927            0.943
2     0.541            0.545             0.964            0.979
3     0.564            0.567             1.005            1.018
4     0.588            0.592             1.049            1.061
5     0.616            0.618             1.097            1.107
6     0.646            0.646             1.151            1.158
7     0.679            0.678             1.210            1.214
8     0.716            0.714             1.277            1.277
9     0.758            0.753             1.350            1.346
10    0.804            0.798             1.433            1.423
11    0.857            0.847             1.527            1.505
12    0.918            0.901             1.635            1.587
13    0.988            0.955             1.756            1.655
14    1.067            1.001             1.891            1.706
15    1.150            1.038             2.020            1.743
====  ===============  ================  ===============  ================

The 1.014 MHz aim lies inside the range at both extremes and both
temperatures. At ss_cold and 125 C only code 15 lies above it, and the top
steps shrink to 4.6% and 3.7%, because the OTA runs short of headroom at
the high codes when hot (see the note on the cutoff drift). The search runs
at 27 C, where ss_cold parts take codes 13 and 14 and keep one code in hand.

Switches
--------

Each switch is W/L = 267, which puts its on-resistance near 20 Ohm at 1.62 V
by hand calculation from the model's mobility and threshold, under 2% of
R_lsb. That figure was not simulated on its own. The segments sit at the low
end of the string, so every switch sees at most the I R drop of the
reference (0.1 to 0.16 V) with its gate at the supply.

The first ladder
----------------

The first resistor had ten fixed units of L = 6.8 um and segments of 0.5, 1,
2 and 4 units. It put code 8 at 0.93 MHz at tt and ran ss_cold out of range
at code 15, because R_fixed was 20 times R_lsb and the range was only 1.58.
Seven fixed units of L = 8.4 um then centred the range without mismatch
(codes 9, 14 and 1 at tt, ss_cold and ff_hot) but, with ten mismatch samples,
left samples at both ends. Both are kept here as the first two attempts at
the range.
