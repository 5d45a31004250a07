OTA operating point
===================

Each OTA is a symmetric OTA with a degenerated input pair. The pair M1 and
M2 (nfet_01v8_lvt, W = 7.5 um, L = 4 um) sits in one p-well with both bodies
on the centre tap of the degeneration. Each source has its own tail, MT1 and
MT2, each carrying I0 = ib/2 in weak inversion, and each source is tied to
the tap by half of Rs. The pair's drain currents go to two pfet_01v8_lvt
mirrors of ratio B = 2 (MP1 into MP3A and MP3B, MP2 into MP4A and MP4B,
units of W = 3 um, L = 2 um). Every mirror device, the diodes included, is
cascoded by the same device (W = 50 um, L = 1.25 um) on vbpc, so the diode
and its outputs see the same Vsd. The n-side current is turned round by the
NMOS mirror MN1 and MN2, cascoded by MN1C and MN2C from the top of the ib
diode stack.

The small-signal transconductance is

    Gm = B gm / (1 + x),      x = (gm + gmb) Rs

where gm is that of one input device. Each half of Rs is a copy of the trim
ladder (ten fixed strips, then segments of 1, 2, 4 and 8 strips bypassed by
switches on the trim bits) in res_high_po strips of twice the reference
width, so it is half the reference resistor at every code and corner. Gm
therefore stays a fixed multiple of 1/R, as the constant-gm reference
requires, and the trim moves Gm and the degeneration together. x lies from
0.95 to 1.24 over the crossings. The degeneration widens the pair's linear
range by 1 + x, which is what lets a pair wide enough for the tail's
headroom still meet the input bound when cold (DR-23 of the design review).

The pins trim0 to trim3 drive the eight bypass switches of the two half
ladders, so each OTA has the trim bits as ports:

=====================  =========  ==========================================
Port                   Direction  Function
=====================  =========  ==========================================
vdd, vss               supply     1.62 to 1.98 V
ib                     input      bias current from the core, 2 I0
inp, inn               input      pair gates
out                    output     current output
trim0 to trim3         input      trim bits, the same as the core's
=====================  =========  ==========================================

The mirror poles lag about 2.5 degrees at 1 MHz. MCD1 and MCD2 (pfet_01v8_lvt
gate capacitors, W = 13.5 um, L = 10 um, from s1 and s2 to vdd) put a zero
beside each half of Rs that leads by nearly as much. Both the lag and the
lead go as gate capacitance over gm once the trim has set Rs, so they track
over process and temperature. A MIM capacitor in the same place left a spread
of 1.1 degrees each way.

The bias current ib enters a stacked diode, MBC over MB. MB's gate (ibl)
drives the tails and the cascode bias sink MC, and the top of the stack
biases MN1C and MN2C. MC feeds the bias diode MPB, which sets vbpc.

Until the OTA is drawn, its schematic carries estimated parasitics: 10 fF of
wire on each inner net, 2 fF on each strap between strips, and the p-well to
deep n-well junctions of the isolated p-wells of the pair (82 fF on tap) and
of MBC (67 fF on ibl), to vdd. The junctions are the capacitance of the
kit's pw2dn diode at the planned well outlines (250 um2 with 64 um of edge,
and 196 um2 with 56 um), worked out with the ngspice model set at the
diodes' reverse bias at 1.62 V. They are plain capacitors, because the
diode in the kit's combined model set, which the sign-off simulates, has a
series resistance of 900e-12 Ohm over its area. That conductance stops the
operating point from converging, and the fault is listed as
``kit_well_diode`` in ``signoff/pending``.

``xschem/lpf_ota.py`` writes ``xschem/lpf_ota.sch`` from its size table and
the sizing reason of each device. Change the sizes there and run it again.

Targets at the crossings
------------------------

The ``ota`` deck biases one OTA from the real bias core at the code that the
27 C trim search picks, with the second bias output loaded by a second OTA
as in the filter. The output is held at the input level through an ammeter,
and the inputs are driven differentially about 0.78, 0.90 and 1.02 V. It
prints each device's Vds - Vdsat, the margin of each weak-inversion device
to 4 UT, the PMOS and NMOS mirror ratios over B, the DC gain and the phase
of Gm at 1 MHz. ``make crossings`` runs it at the eight crossings (see the
note Crossings). From that run on 2026-12-25 (schematic OTAs, extracted
core):

=======================================  ==========  ====================  ==============================
Target                                   Limit       Worst figure          Where
=======================================  ==========  ====================  ==============================
Vds - Vdsat of every device              25 mV       40 mV (MP3A)          ff_cold_low_rc, 1.02 V
Weak-inversion Vds over 4 UT             0 mV        116 mV (MT1, MT2)     ss_hot_high_rc, 0.78 V
PMOS mirror ratio over B                 0.99-1.01   0.9974                ss_cold_low_rc, 1.02 V
NMOS mirror ratio over B                 0.99-1.01   1.0042                ff_hot_low_supply, 0.78 V
DC gain                                  40 dB       45.5 dB               ss_hot_high_rc, 1.02 V
Single pole with the phase at 1 MHz      50 MHz      89 MHz (0.64 lead)    ss_hot_low_rc, 0.90 V
Input bound at ff_hot and -40 C          132 mV      141.9 mV              ``signoff run``, input_bound
=======================================  ==========  ====================  ==============================

Every target is met at every crossing. The second pole is judged by the
phase of Gm at 1 MHz, as the cutoff sees it (DR-2). The physical mirror
poles lie lower, and MCD1 and MCD2 cancel their phase at 1 MHz.

Operating point at the sign-off corners
---------------------------------------

``make ota`` runs the same deck at tt, ss_cold and ff_hot, each at its own
supply and temperature, on the schematic netlists (``--schematic``, because
it probes devices). From its run on 2026-12-25, at a 0.90 V input, with the
spread over 0.78 to 1.02 V where it matters:

=================================  ================  ================  ================
Figure                             tt, code 9        ss_cold, code 12  ff_hot, code 4
=================================  ================  ================  ================
Gm (uA/V)                          36.92             40.20             31.75
Phase of Gm at 1 MHz (degrees)     +0.13             -0.08             +0.18
DC gain (dB)                       60.5              59.5              59.2
gm/Id of one input device (1/V)    15.58             19.14             12.95
x = (gm + gmb) Rs                  1.09              1.05              1.14
PMOS mirror ratio over B           1.0012            0.9987            1.0049
OTA supply current (uA)            15.7              13.7              16.8
Tail node, 0.78 to 1.02 V (V)      0.27 to 0.50      0.22 to 0.45      0.33 to 0.57
Least Vds - Vdsat, 0.78 to 1.02 V  75 to 81 (MP1)    73 to 83 (MP3A)   37 to 44 (MP1C)
=================================  ================  ================  ================

A positive phase is a lag. At ff_hot the diode cascode keeps less than at
any crossing, because the low threshold at 125 C leaves the diode little
Vsg, but it stays above the 25 mV target.

Filter figures
--------------

From ``signoff run signoff/lpf.toml`` on 2026-12-25 (schematic OTAs,
extracted core) unless another run is named:

================================================  ==========================  ============================
Figure                                            Value                       Run
================================================  ==========================  ============================
Output noise, 1 kHz to 1 MHz, tt                  126.9 uVrms (budget 150)    ``noise``
Same at ss_cold / ff_hot                          108.0 / 154.1 uVrms         ``noise``
Untrimmed cutoff sigma at tt, code 8, 20 seeds    0.954% (budget 1.5%)        ``make sigma``
Output offset sigma at tt, 20 seeds               5.99 mV (budget 5 mV)       ``offset``
Supply rejection at 1 kHz, tt                     -81.6 dB                    ``offset``
Supply rejection at 1 MHz, tt                     -49.8 dB                    ``offset``
Supply current at tt, code 9                      49.4 uA (budget 50)         ``startup``
Supply current at tt, code 15                     116.2 uA                    ``startup_code``
THD, 100 mV at 200 kHz                            -49.1 / -47.0 / -49.5 dBc   ``thd``, tt / ss_cold / ff_hot
Step overshoot                                    4.3 / 4.4 / 4.1%            ``step``, tt / ss_cold / ff_hot
Rejection at 4 MHz                                23.7 / 28.2 / 19.2 dB       ``func``, tt / ss_cold / ff_hot
Input bound, least                                141.9 mV                    ``swing``, ff_hot and -40 C
================================================  ==========================  ============================

Over 1.62 to 1.98 V at the trimmed code the cutoff moves -0.39% to +0.31%
at worst (ss_cold), inside the 0.5% budget (note on the OTA supply). The
supply current at tt is 48.2 to 51.6 uA over the ten seeds of ``make mc``,
so the 50 uA budget holds for the nominal part only.

Output offset
-------------

At DC the loop forces the output to the input plus OTA1's input offset, so
the filter's output offset is that offset. Its sigma over the 20 fixed seeds
of the offset row is 5.99 mV at tt (-10.9 to +9.8 mV), against a budget of
5 mV. The degeneration raises every mirror's share by 1 + x, because a
mirror's current error is referred to the input through Gm rather than gm.

The share of each device pair was estimated on the same 20 seeds (``signoff
sim signoff/lpf.toml offset --corner tt --samples 20``, 2026-12-25) by
growing one group's area k times at the same W/L and taking the drop in
variance as (1 - 1/k) of that group's share:

=========================  ====================  =========  ===============
Group                      Grown to              Sigma      Share
=========================  ====================  =========  ===============
None                       (as built)            5.99 mV    -
PMOS mirror units          W = 4.5, L = 3 um     4.92 mV    59% (4.6 mV)
NMOS mirror MN1, MN2       W = 8, L = 8 um       5.50 mV    21% (2.8 mV)
Input pair                 W = 15, L = 8 um      5.57 mV    18% (2.6 mV)
Tails and the rest         by difference         -          2%
=========================  ====================  =========  ===============

Three attempts were made on the PMOS units, which set most of it:

1. Units of W = 4.5 um, L = 3 um: 4.92 mV, but the phase of Gm at 1 MHz lags
   3.4 degrees at ff_cold_low_rc (a 17 MHz single pole) against 0.58 before.
2. Units of W = 6 um, L = 4 um: 4.42 mV, with the single pole at 7.5 MHz.
3. Units of W = 3 um, L = 4 um (less gm per unit current): 4.25 mV, but the
   units sit 19 mV above Vdsat at ss_hot_high_rc, 37 to 48 mV below it at
   ff_hot_high_rc, and the single pole falls to 8.5 to 16 MHz.

Meeting 5 mV with margin would take PMOS units of about twice the area with
the NMOS mirror and the pair grown too, and a lead that cancels about three
times the present mirror lag. The offset_sigma row stays open with 5.99 mV.

Candidates
----------

Five candidates were run on the ota deck at the two worst crossings
(ss_hot_high_rc and ff_cold_low_rc) on 2026-12-25, each in its own copy of
the project. Each is kept here with the figure that stopped it.

=========  ===============================================  ===========================================
Candidate  Circuit                                          Figure that stopped it
=========  ===============================================  ===========================================
A          The plan: pair W = 3, L = 2 um, fixed Rs of      Input bound 100.8 mV at ff_hot and -40 C.
           seven strips a side, x near 0.65                 Gm follows C while a fixed Rs follows the
                                                            resistor corner, so x spreads 1.64 to 1
B          Pair W = 7, L = 2 um near weak inversion,        Input bound 95.5 mV. The OTA current spread
           x near 1.1, fixed Rs                             5.8 to 1 over the corners, the phase pole
                                                            fell to 24 MHz and the DC gain to 31.5 dB
C          Short low-coefficient strips for Rs,             Input bound 98.4 mV and an offset sigma of
           pfet_01v8 mirror units, pair body on vss         20.1 mV
D          Triode-MOS degeneration biased from a replica,   Offset sigma 5.59 mV, untrimmed cutoff
           a MIM lead, no change of ports                   sigma 1.81%, and the cutoff moved -0.60 to
                                                            -0.71% over the supply at a fixed code
E          Rs a trimmed copy of the ladder, cascoded        Chosen. Offset sigma 5.99 mV on the
           mirror diodes, MOS lead (this circuit)           sign-off seeds, listed as open
=========  ===============================================  ===========================================

Candidate E itself went through these steps on the same two crossings. The
first cut (units W = 2, L = 2 um, cascodes W = 16, L = 0.5 um) left
devices 50 mV below Vdsat and 36 dB of gain, with the phase
lagging 2.2 to 3.0 degrees. Cascodes of L = 1.25 um and units of W = 3 um
brought the saturation and the gain. An NMOS mirror of W = 4, L = 4 um in
place of 2 by 2 took the output noise from 158 to 130 uVrms and the offset
from 6.5 to 5.2 mV, and the pair of W = 7.5, L = 4 um in place of 3 by 2 took
the offset to 4.7 mV on that copy's seeds. A MIM lead left a spread of 1.1
degrees each way, so the MOS lead was chosen, at the cost of THD (-57 to
-47 dBc) and supply rejection at 1 MHz (-55 to -46 dB).

With the plain pair that this circuit replaced, the output cascodes sat 34
to 77 mV below saturation at ss with high passives, 125 C and 1.62 V, the
uncascoded mirror diodes drifted 0.93 to 1.00 over temperature, and the
untrimmed sigma was 2.54% with an output offset sigma of 13 mV.
