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
                       from 0.9 V to 1.55 V and to 0.1 V in 10 mV steps, the
                       excursion at which the current falls to 90% of its value
                       at 0.9 V, interpolated between steps, the lesser of the
                       two. A swing that reaches the end of its sweep is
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

From ``signoff run signoff/lpf.toml`` on 2026-12-25 at tt, ss_cold and
ff_hot, each at -40, 27 and 125 C, schematic OTAs with the extracted core.
The row input_bound asks for at least 120 mV, and the design aims at 132 mV
(10% of margin) at ff_hot and -40 C. gm/Id is that of one input device, not
the degenerated pair's Gm over its current, which is lower by 1 + x.

========  ======  ====  ======  =======  ======  ==========
Corner    Temp    Code  gm/Id   Is (uA)  Vs (V)  Bound (mV)
========  ======  ====  ======  =======  ======  ==========
tt        -40 C   9     19.93   7.10     0.65    151.8
tt        27 C    9     15.58   9.57     0.64    202.9
tt        125 C   9     11.90   12.95    0.56    279.1
ss_cold   -40 C   12    19.14   8.27     0.51    161.0
ss_cold   27 C    12    14.71   11.30    0.45    218.0
ss_cold   125 C   12    11.03   15.53    0.36    304.8
ff_hot    -40 C   4     20.90   5.81     0.65    141.9
ff_hot    27 C    4     16.67   7.68     0.65    186.1
ff_hot    125 C   4     12.95   10.26    0.63    252.7
========  ======  ====  ======  =======  ======  ==========

The saturation current binds at all nine points (is1/y1). The worst case is
ff_hot at -40 C, 141.9 mV, 18% above the row and 7.5% above the 132 mV aim.
There the low MIM capacitance sets the lowest trimmed current and the cold
pair its highest gm/Id, and the degeneration by 1 + x, near 2, is what keeps the
bound up.

The output swing Vs is 0.36 V at ss_cold and 125 C and 0.45 V at ss_cold and
27 C, against the 0.4 V budget at 1.62 V (architecture, Budgets). It does
not bind there, because the bound at that point is 304.8 mV, but the miss at
125 C is listed as open.

Planted OTA slip
----------------

``tests/faults/ota_degeneration_slip.patch`` draws the degeneration strips
at 2.85 um in place of 1.41 um, in the schematic and in the script that
writes it, so each half of Rs is a quarter of the reference ladder instead
of a half. x falls to about half, and the linear range shrinks with 1 + x.
The [[fault]] entry of the sign-off run of 2026-12-25 caught it on the
input_bound row: 9 values from 99.8 to 177.1 mV, and the three points at
-40 C (99.8 mV at tt the worst) below 120 mV.

An input pair of twice the width, the slip used with the plain pair, is no
longer caught. With the degeneration the bound depends on 1 + x more than
on the pair's gm/Id, and the doubled pair gave 131.7 mV.
