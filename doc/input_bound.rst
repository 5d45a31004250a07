Input bound
===========

The input bound is the largest input peak that the filter takes before an
OTA runs out of current or output swing. It is the least of Vs_k/abs(Hk)max
and Is_k/abs(Yk)max over the band, where Hk is the gain from vin to OTA k's
output node, Yk the transadmittance from vin to OTA k's output current, Vs_k
the OTA's saturation voltage about 0.9 V and Is_k its saturation current.
The form follows Analog Signal Processing, section 8.3 (limits on the input
signal level). This filter is judged over 0 to 10 MHz, because an
anti-alias filter sees input above its cutoff, and abs(Y1) peaks at 1.27 f0.

Calculation
-----------

``tools/input_limit.py`` evaluates H1, H2, Y1 and Y2 of the two-OTA low-pass
from Gm1, Gm2, C1 and C2, finds each maximum on a logarithmic grid from DC
to the top of the band and refines an inner peak, and returns the bound with
the term that binds. You can run it by hand::

    python3 tools/input_limit.py --gm1 1.33e-3 --gm2 1.33e-3 --c1 100e-12 --c2 50e-12 \
      --vs1 3.27 --vs2 3.27 --is1 560e-6 --is2 560e-6 --top 3e6

which is the published 3 MHz case and prints abs(Y1)max 1630 uA/V,
abs(Y2)max 665 uA/V and a bound of 343.5 mV (published: 1632 uA/V, 666 uA/V
and 0.34 V). Over 0 to 10 MHz the same parts give 1692 uA/V and 331 mV. The
pytest cases in ``tests/test_input_limit.py`` hold both bands, a case where
Vs binds and one where Is binds, the weaker OTA in either place, and inputs
that must fail.

Swing bench
-----------

The swing bench (``tools/swing.py``) runs the 27 C code search of the trim
bench, then ``benches/ota_limits.sp`` at the corner's supply and temperature
and the chosen code. That deck places the bias core and both OTAs as in
lpf_top, OTA1 on ib1 and OTA2 on ib2, each with its inputs driven about its
own common mode and its output held by a source.

=====================  ============================================================
Figure                 Sweep
=====================  ============================================================
Is                     output at 0.9 V, each input stepped away from the common
                       mode in 25 mV steps up to 0.5 V, the output current where
                       the off device of the pair carries 1% of the tail. The
                       least of the sourced and sunk current over common mode
                       0.78, 0.90 and 1.02 V
Vs                     pair switched by 0.8 V at 0.9 V common mode, output swept
                       from 0.9 V to 1.55 V and to 0.1 V, the excursion at which
                       the current falls to 90% of its value at 0.9 V, the lesser
                       of the two. A swing that reaches the end of its sweep is
                       taken as the sweep's span (0.65 V), a lower bound
Gm                     10 kHz, output at AC ground
gm/Id                  input device M1 at 0.9 V common mode, printed as
                       ``gmid_pair`` (the greater of the two OTAs)
=====================  ============================================================

C1 and C2 are the MIM capacitors on n1 and vout as read from the lpf_top
netlist and the bench's 1 pF load, each simulated at the corner, plus the
wire loads in the netlist and the OTAs' input and output capacitance at
1 MHz from the same deck. The bench prints ``bound_mv`` with the binding term.

Results
-------

From ``signoff sim signoff/lpf.toml swing`` on 2026-12-25 at tt, ss_cold and
ff_hot, each at -40, 27 and 125 C, schematic OTAs with the extracted core.
The row input_bound asks for at least 120 mV.

========  ======  ====  ======  =======  ======  ==========
Corner    Temp    Code  gm/Id   Is (uA)  Vs (V)  Bound (mV)
========  ======  ====  ======  =======  ======  ==========
tt        -40 C   9     10.63   6.30     0.65    144.3
tt        27 C    9     7.86    8.71     0.60    196.6
tt        125 C   9     5.68    12.08    0.52    273.9
ss_cold   -40 C   13    9.00    8.20     0.47    169.1
ss_cold   27 C    13    6.53    11.50    0.40    234.0
ss_cold   125 C   13    4.73    15.24    0.31    303.6
ff_hot    -40 C   3     12.35   4.85     0.65    124.6
ff_hot    27 C    3     9.35    6.55     0.65    165.6
ff_hot    125 C   3     6.94    8.99     0.64    224.7
========  ======  ====  ======  =======  ======  ==========

The saturation current binds at eight of the nine points (is1/y1), and there
the least current is the one sourced at a 0.78 V common mode. Each such bound
lies within 3% of the budget's 1.57/(gm/Id). The worst case is ff_hot at
-40 C, where low MIM capacitance and the cold pair give gm/Id 12.3 and
124.6 mV. The pair switches fully at 0.26 V of differential input there and
at up to 0.57 V at ss_cold and 125 C.

At ss_cold and 125 C the output swing binds (vs1/h1). It is 0.31 V there,
short of the 0.4 V budget at 1.62 V, and the miss is listed as open. The
current at that point goes on rising past full switching (15.2 uA at full
switching and 17.1 uA at 0.8 V of drive, from a run of the deck by hand),
because the tail sits below its
saturation voltage and the tail node rises with the input.

Planted OTA slip
----------------

``tests/faults/ota_pair_slip.patch`` draws the input pair at twice its width
for the same tail current, which raises gm/Id. The re-trim then lowers the
bias current to bring Gm back, so the bound falls further. The swing bench
on a patched copy (``signoff sim signoff/lpf.toml swing`` at every corner and
temperature, 2026-12-25) read the following.

========  ====  ==========  ==========  ==========
Corner    Code  -40 C (mV)  27 C (mV)   125 C (mV)
========  ====  ==========  ==========  ==========
tt        3     90.2        116.1       151.6
ss_cold   8     97.7        128.6       172.5
ff_hot    0     90.2        115.7       151.3
========  ====  ==========  ==========  ==========

Five of the nine points catch the slip: every corner at -40 C, and tt and
ff_hot at 27 C. At ff_hot the search also ends at code 0. The [[fault]]
entry reruns the row at every corner and temperature in the sign-off run.
