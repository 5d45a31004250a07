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
tt        9          10 to 15
ss_cold   12         13 to 15
ff_hot    4          0 to 3
========  =========  ==============

Every sample of a corner takes the same code, and no sample comes near code
0 or 15.

Step at every code
------------------

The cutoff moves as R to the power -1.1, because the pair's degeneration is
a copy of the same ladder and follows the code too, and the resistance is
linear in the code, so the steps grow from the low codes to the high ones. The table
gives the cutoff at 27 C and 1.8 V at every code and the step to the next
code. It comes from ``make steps JOBS=4`` (the ``steps`` bench,
``benches/ac.sp`` at a fixed code) on 2026-12-25, schematic OTAs and
extracted core. The range from code 0 to 15 is 2.69 in cutoff.

====  ==============  ==========  ==============  ==========  ==============  ==========
Code  tt (MHz)        Step (%)    ss_cold (MHz)   Step (%)    ff_hot (MHz)    Step (%)
====  ==============  ==========  ==============  ==========  ==============  ==========
0     0.618           4.4         0.481           4.5         0.827           4.4
1     0.645           4.9         0.502           4.8         0.863           4.8
2     0.677           4.8         0.527           4.8         0.905           4.8
3     0.709           5.6         0.552           5.6         0.948           5.6
4     0.749           5.3         0.583           5.4         1.001           5.3
5     0.789           5.8         0.614           5.9         1.054           5.8
6     0.835           5.9         0.650           5.9         1.115           5.8
7     0.884           7.2         0.689           7.2         1.179           7.1
8     0.948           6.6         0.739           6.7         1.263           6.5
9     1.010           7.3         0.788           7.4         1.346           7.2
10    1.085           7.5         0.847           7.6         1.442           7.4
11    1.166           8.7         0.911           8.8         1.549           8.5
12    1.267           8.7         0.991           8.8         1.681           8.4
13    1.377           9.7         1.079           9.9         1.823           9.5
14    1.510           10.2        1.185           10.4        1.996           9.9
15    1.665                       1.308                       2.194
====  ==============  ==========  ==============  ==========  ==============  ==========

The step of about 3.5% that the specification describes is not reached.
Sixteen codes must cover 1.95 or more with a code in hand, which asks for
steps of 5.3% on average, and sixteen steps of 3.5% would span only 1.68,
less than the corner spread alone. The linear ladder makes its coarsest steps
(8.4% to 10.4%) at codes 11 to 14, where the parts with high passives sit,
so the search can leave such a part up to 4.4% from its target at 27 C.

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
from its run with ``JOBS=4`` on 2026-12-25, schematic OTAs and extracted
core.

====  ===============  ================  ===============  ================
Code  ss_cold, 27 C    ss_cold, 125 C    ff_hot, 27 C     ff_hot, 125 C
      (MHz)            (MHz)             (MHz)            (MHz)
====  ===============  ================  ===============  ================
0     0.481            0.470             0.827            0.810
1     0.502            0.491             0.863            0.845
2     0.527            0.515             0.905            0.886
3     0.552            0.540             0.948            0.927
4     0.583            0.571             1.001            0.979
5     0.614            0.601             1.054            1.029
6     0.650            0.637             1.115            1.088
7     0.689            0.674             1.179            1.149
8     0.739            0.723             1.263            1.232
9     0.788            0.771             1.346            1.310
10    0.847            0.828             1.442            1.402
11    0.911            0.890             1.549            1.501
12    0.991            0.967             1.681            1.626
13    1.079            1.051             1.823            1.756
14    1.185            1.151             1.996            1.912
15    1.308            1.266             2.194            2.081
====  ===============  ================  ===============  ================

The 1.014 MHz aim lies inside the range at both extremes and both
temperatures, with codes 13 to 15 above it at ss_cold and 125 C. From 27 to
125 C every code falls by 2.0% to 3.1% at ss_cold and by 2.1% to 5.1% at
ff_hot, so the steps keep their size when hot and the degenerated OTA no
longer runs short of headroom at the high codes.

Supply current at the trimmed code and at code 15
-------------------------------------------------

The supply budget of 50 uA stands at the code that the tt search picks, and
the idd row of the specification (80 uA) is taken there. The ``startup_code``
bench runs the start-up deck at a fixed code. From ``signoff sim
signoff/lpf.toml startup_code --corner tt --at code=9,15`` on 2026-12-25
(schematic OTAs, extracted core):

=======================  ===============  ============
Code at tt, 27 C, 1.8 V  Supply current   Budget
=======================  ===============  ============
9 (the tt search)        49.4 uA          50 uA
15                       116.2 uA         recorded
=======================  ===============  ============

At code 15 the reference current is 2.6 times that at code 8 (11.7 to
12.4 uA of ib1 against 4.4 to 4.7 uA over the 20 seeds of ``make sigma``),
because Gm must rise 1.65 times and the pair runs in moderate inversion,
where current rises faster than gm. Code 15 is only reached by a part whose
passives sit far above their typical values, and the idd row judges the
code that the part is trimmed to.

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
