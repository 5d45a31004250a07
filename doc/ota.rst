OTA operating point
===================

Each OTA is a symmetric OTA with an nfet_01v8_lvt input pair (M1, M2) in its
own p-well, body on the common source. The pair's drain currents go to two
pfet_01v8_lvt mirrors of ratio B = 2 (MP1 into MP3A and MP3B, MP2 into MP4A
and MP4B), whose outputs are cascoded by MP3C to MP4D. The n-side current is
turned round by the NMOS mirror MN1 and MN2. Both NMOS devices are
low-voltage cascoded by MN1C and MN2C, so they see the same Vds and the DC
gain is set by cascodes on both sides of the output.

The bias current ib enters a stacked diode, MB below MBC. MB's gate (ibl)
drives the weak-inversion tail MT and the cascode bias sink MC. The top of
the stack (ib, 0.79 to 1.12 V over the corners) biases MN1C and MN2C, so the
NMOS cascodes need no branch of their own. MC sits under the self-cascode
MCT and feeds the bias diode MPB, which sets the gate voltage vbpc of every
PMOS cascode. Because MCT takes the supply swing of vbpc, the current of MC,
and so the Vsd of the mirrors, no longer follows vdd.

The ``ota`` deck biases one OTA from the real bias core, with the second
bias output loaded by a second OTA as in the filter. The output is held at
0.9 V through an ammeter, and the inputs are driven differentially about an
input common mode of 0.78, 0.90 and 1.02 V. Like the filter benches, the
deck runs at the code that the 27 C trim search picks for the corner. Run it
with ``make ota``. No row of the specification uses its figures, so the
sign-off run does not run it.

The figures below come from the schematic netlists. They were made on
2026-12-25 with ``signoff sim signoff/lpf.toml ota --corner
tt,ss_cold,ff_hot -j 2``, with the deck's saturation list extended to MBC,
MCT, MN1C and MN2C. The filter figures further down were made the same day
with the ``signoff sim`` command named beside each.

Typical corner (tt, 27 C, 1.8 V, code 9)
----------------------------------------

=================================  =======  =======  =======
Input common mode (V)              0.78     0.90     1.02
=================================  =======  =======  =======
Gm (uA/V)                          33.98    34.83    35.19
Phase of Gm at 1 MHz (deg)         -0.885   -0.864   -0.855
Single pole with that lag (MHz)    64.8     66.3     67.0
Output conductance (uA/V)          0.047    0.051    0.052
DC gain (dB)                       57.1     56.8     56.6
gm/Id of the pair (1/V)            8.06     7.85     7.76
OTA supply current (uA)            14.61    15.33    15.67
Tail node (V)                      0.090    0.203    0.318
Least Vds - Vdsat (mV)             19 (MC)  19 (MC)  19 (MC)
=================================  =======  =======  =======

Slow, cold corner (ss_cold, -40 C, 1.62 V, code 13)
---------------------------------------------------

=================================  =======  =======  =======
Input common mode (V)              0.78     0.90     1.02
=================================  =======  =======  =======
Gm (uA/V)                          35.56    38.10    38.60
Phase of Gm at 1 MHz (deg)         -0.765   -0.720   -0.710
Single pole with that lag (MHz)    74.9     79.6     80.7
Output conductance (uA/V)          0.057    0.067    0.069
DC gain (dB)                       55.9     55.1     54.9
gm/Id of the pair (1/V)            9.62     9.00     8.84
OTA supply current (uA)            13.07    14.83    15.26
Tail node (V)                      0.048    0.151    0.266
Least Vds - Vdsat (mV)             7 (MT)   20 (MC)  20 (MC)
=================================  =======  =======  =======

Vds - Vdsat of each device at ss_cold, in mV:

======  =====  =====  =====
Device  0.78   0.90   1.02
======  =====  =====  =====
M1      596    467    345
M2      596    467    345
MT      7      111    226
MB      562    562    562
MBC     472    472    472
MC      20     20     20
MCT     402    402    402
MN1     335    321    318
MN2     336    322    319
MN1C    258    273    276
MN2C    370    372    373
MPB     748    748    748
MP1     662    666    667
MP2     662    666    667
MP3A    247    231    228
MP3B    247    231    228
MP4A    252    236    232
MP4B    252    236    232
MP3C    262    265    266
MP3D    262    265    266
MP4C    371    363    361
MP4D    371    363    361
======  =====  =====  =====

At ff_hot (125 C, 1.98 V, code 3) the single pole of Gm's phase is 53.2 to
54.2 MHz over the three input levels, the DC gain is 55.7 to 56.3 dB and the
least margin is 12 mV (MC). Every device is saturated at all three corners
and input levels.

Filter figures
--------------

================================================  ==========================  ===========================
Figure                                            Value                       Command (bench, corners)
================================================  ==========================  ===========================
Cutoff change, OTAs alone on 1.62 / 1.98 V, tt    -0.56% / +0.43%             ``split``, code 8  
Same at ss_cold                                   -0.59% / +0.48%             ``split``, code 8  
Same at ff_hot                                    -1.13% / +0.49%             ``split``, code 8  
Untrimmed cutoff sigma at tt, code 8, 20 seeds    2.74% (mean 0.940 MHz)      ``steps --samples 20``
Same over 60 seeds                                2.56% (mean 0.942 MHz)      ``steps --samples 60``
Supply current at tt                              43.8 uA                     ``startup``
THD, 100 mV at 200 kHz                            -55.2 / -50.0 / -59.6 dBc   ``thd``, tt / ss_cold / ff_hot
Output noise, 1 kHz to 1 MHz                      162 / 150 / 175 uVrms       ``noise``, tt / ss_cold / ff_hot
Step overshoot                                    4.6 / 4.6 / 4.7%            ``step``, tt / ss_cold / ff_hot
Passband peaking                                  0.002 / 0.001 / 0.003 dB    ``ac``, tt / ss_cold / ff_hot
Rejection at 4 MHz                                25.5 / 30.9 / 20.1 dB       ``func``, tt / ss_cold / ff_hot
Trimmed cutoff, 10 samples, 3 temperatures        0.934 to 1.059 MHz          ``trim``, all corners
Trim codes over the samples                       9-10 / 13-14 / 2-4          ``trim``, tt / ss_cold / ff_hot
================================================  ==========================  ===========================

The ``split`` deck holds the bias core at 1.8 V and puts only the two OTAs
on the swept supply, so its figures are the OTA's own share of the supply
sensitivity. The input pair was not resized, so its tracking of the
reference over temperature is unchanged. For the record, the mean drift of
the trimmed cutoff from 27 C is -1.5% at -40 C and -0.7% at 125 C at tt,
-1.1% and -4.8% at ss_cold, and -1.7% and +1.2% at ff_hot.

Trade-offs
----------

The supply sensitivity has four causes, and the design now removes or
shrinks three of them. The output cascodes ran out of Vsd at ff, 125 C and
1.62 V, the cascode bias sink MC followed vbpc (5.3% of current over the
supply range), and the mirrors ran close to the knee of their output
characteristic, where the small-signal mirror gain moves 0.07% for each mV
of Vsd. MCT, the wider cascodes and the stronger MPB address these. The
fourth cause is the input pair itself. Its drains sit at vdd - Vsg under
the PMOS diodes, and its small-signal current rises 0.22% over 1.62 to
1.98 V at tt, which alone uses most of the 0.3% allowed each way. An NMOS
cascode of the pair fixes that in simulation with an ideal gate bias, but
no gate bias referred to vss or to the tail fits the 1.02 V input level at
ss_cold (see the notes on the pair cascode). At ff_hot and 1.62 V the
mirrors' Vsd (0.53 V at code 3, more at code 8) still leaves the output
cascodes at the edge of saturation, which gives the -1.14%.

The untrimmed cutoff sigma is not improved. The PMOS mirrors set 2.34% of
it, the NMOS mirror 0.62%, the tail mirror 0.36% (0.64% before MB and MT
went to L = 2), the cascodes and their bias 0.18%, the pair 0.08% and the
bias core 1.22% (60 seeds each, with mismatch on that group alone). A
mirror's share goes as the square root of its gm/Id times its pole
frequency divided by its current, so at a fixed excess-phase budget only a
lower gm/Id or more current helps. By that scaling, W/L = 0.5 mirrors at the
same poles would cut the share by about a quarter, and reaching 1.5% for the
whole filter (a PMOS share near 0.6%) would cost about fifteen times the
mirror current. A larger unit at the same gm/Id is no way out: mirrors of
L = 1.5 and W = 3 moved the single pole of Gm's phase at tt from 71 to
36 MHz.

The tail keeps 48 mV (7 mV above Vdsat) at a 0.78 V input at ss_cold,
against the 0.1 V budget. The pair needs 0.73 V of Vgs there at its trimmed
current. A longer pair lowers its threshold (L = 4 and W = 1.4 gain 34 mV),
but its gate area moves the single pole of Gm's phase from 53 to 42 MHz at
ff_hot, so the pair stays at L = 2 and W = 0.7.

The NMOS cascodes raise the DC gain to 55 dB or more, which lets MN1 and MN2
shrink from L = 3 to L = 2. With the other changes, the single pole of Gm's
phase at ff_hot moves from 48.8 MHz (the OTA as first designed, on the
present bias core) to 53.2 MHz. The price is a larger NMOS share of the
cutoff sigma (0.46% to 0.62%) and 17 uVrms more output noise at tt (145 to
162 uVrms), which now exceeds the 150 uVrms tt budget of the architecture
while meeting the 200 uVrms of the specification. The stacked MBC lifts ib to 1.12 V at ss_cold, where the bias
core's output current is 0.6% below its value at 0.3 V.
