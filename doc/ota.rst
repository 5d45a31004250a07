OTA operating point
===================

The ``ota`` deck biases one OTA from the real bias core, with the second
bias output loaded by a second OTA as in the filter. The output is held at
0.9 V through an ammeter, and the inputs are driven differentially about an
input common mode of 0.78, 0.90 and 1.02 V, which is the 0.9 V input level
plus and minus the 120 mV input bound. Like the filter benches, the deck runs
at the code that the 27 C trim search picks for the corner.

Run it with ``make ota``, which calls ``signoff sim signoff/lpf.toml ota`` at
tt and at ss_cold (-40 C, 1.62 V). The sign-off run does not run this deck,
because no row of the specification uses its figures. The tables below were
typed from the logs of that command on the schematic netlists, after the trim
range was centred.

Typical corner (tt, 27 C, 1.8 V, code 9)
----------------------------------------

=================================  =======  =======  =======
Input common mode (V)              0.78     0.90     1.02
=================================  =======  =======  =======
Gm (uA/V)                          34.9     35.9     36.3
Phase of Gm at 1 MHz (deg)         -0.97    -0.94    -0.93
Single pole with that lag (MHz)    59.3     60.9     61.5
Output conductance (uA/V)          0.217    0.228    0.234
DC gain (dB)                       44.1     43.9     43.8
gm/Id of the pair (1/V)            7.86     7.62     7.52
OTA supply current (uA)            15.5     16.4     16.8
Tail node (V)                      0.084    0.194    0.310
Least Vds - Vdsat (mV)             35       146      261
=================================  =======  =======  =======

Slow, cold corner (ss_cold, -40 C, 1.62 V, code 14)
---------------------------------------------------

=================================  =======  =======  =======
Input common mode (V)              0.78     0.90     1.02
=================================  =======  =======  =======
Gm (uA/V)                          36.6     39.9     40.5
Phase of Gm at 1 MHz (deg)         -0.84    -0.78    -0.77
Single pole with that lag (MHz)    68.2     73.4     74.5
Output conductance (uA/V)          0.234    0.271    0.280
DC gain (dB)                       43.9     43.4     43.2
gm/Id of the pair (1/V)            9.35     8.58     8.42
OTA supply current (uA)            13.8     16.3     16.8
Tail node (V)                      0.041    0.140    0.254
Least Vds - Vdsat (mV)             3        102      216
=================================  =======  =======  =======

Vds - Vdsat of each device at ss_cold, in mV:

======  =====  =====  =====
Device  0.78   0.90   1.02
======  =====  =====  =====
M1      592    460    338
M2      592    460    338
MT      3      102    216
MB      559    559    559
MC      403    403    403
MN1     652    656    657
MN2     734    720    717
MPB     763    763    763
MP1     664    669    670
MP2     664    669    670
MP3A    247    225    220
MP3B    247    225    220
MP4A    251    228    223
MP4B    251    228    223
MP3C    224    227    227
MP3D    224    227    227
MP4C    305    290    286
MP4D    305    290    286
======  =====  =====  =====

Every device stays in saturation at both corners and all three input levels,
and the excess phase of Gm is equivalent to a pole above 59 MHz, which clears
the 50 MHz budget. The DC gain is 43 to 44 dB, above the 40 dB that keeps Q
and the passband gain within about 1% of their ideal values.

The tail is the weak point. At ss_cold the trimmed code raises the bias
current, so the pair's Vgs grows to 0.74 V at a 0.78 V input and the tail
keeps only 41 mV, 3 mV above its Vdsat, where the budget asks for 0.1 V and a
Vgs of at most 0.68 V. Gm falls 8% at that input level against its value at
0.90 V. The thd bench still reads -48.5 dBc at ss_cold, but the input bound
will carry the cost, and this item stays on the pending list until the swing
bench judges it.

One longer input pair was tried on the netlists only. Drawing the reference
devices and the pair at L = 4 um and W = 1.4 um, the same W/L, lowers their
threshold, so at ss_cold the tail keeps 65 mV (27 mV above Vdsat) at 0.78 V
and THD improves to -51.8 dBc. The larger gate area, however, moves the
single pole of Gm's phase to 51 MHz at tt and 43 MHz at ff_hot, below the
50 MHz budget, and gm/Id at ss_cold rises to 9.06. The schematic keeps
L = 2 um until the mirror capacitance can be cut to pay for that area.
