Trim range off centre
=====================

The first resistor had ten fixed res_high_po units of L = 6.8 um and trim
segments of 0.5, 1, 2 and 4 units. The trim bench (``signoff sim``, schematic)
found code 8 at 0.93 MHz at tt, 27 C, and at ss_cold the search ran to code 15,
which still gave only 0.939 MHz at 27 C and 1.8 V. ff_hot chose code 1. The
range of about 1.58 in cutoff was too short for the spread of 1.71 between the
ss and ff corners, and it sat low.

The cause is twofold. R_fixed was 20 times R_lsb, so code 0 gave only 1.75
times the resistance of code 15. The cutoff also moves less than 1/R: from the
search runs the exponent is 0.85 to 0.88, because the pair and the reference
device do not follow the constant-gm law exactly.

The fix cuts R_fixed to seven units (14 times R_lsb, so code 0 gives twice the
resistance of code 15) and lengthens every unit to L = 8.4 um (4.39 kOhm at tt
and 27 C), which scales the whole range and keeps its shape. The same bench
then chose these codes at 27 C and 1.8 V.

========  ====  ===========================  ======================
Corner    Code  Cutoff at 27 C, 1.8 V (MHz)  Code 8 (MHz)
========  ====  ===========================  ======================
tt        9     1.027                        0.985
ss_cold   14    1.027                        0.765
ff_hot    1     1.024                        1.308
========  ====  ===========================  ======================

Each corner keeps one code in hand at its end of the range. After the trim the
cutoff row holds from 0.932 to 1.060 MHz over the three corners and
temperatures. The stretch row of 5% is still missed at ss_cold and 125 C
(0.932 MHz), where the ss corner drifts 7.3% from 27 to 125 C against 4% at
tt. This is the first recorded attempt at that stretch row.
