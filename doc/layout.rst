Bias core layout
================

The bias core, lpf_bias_core, is drawn as one cell by the Magic Tcl script
``layout/lpf_bias_core.tcl``. The script places the kit's own device
generators (``magic::gencell``) at coordinates that it computes itself and
wires them on metal 1 to metal 3. ``make layout`` runs it in batch and writes
``build/layout/lpf_bias_core.gds`` in under a second. The cell measures
92.4 um by 112.0 um (10,347 um2).

.. image:: figures/lpf_bias_core_layout.png
   :width: 600

The picture is written from the GDS by ``make layout-png``
(``doc/figures/plot_layout.py``).

Floorplan
---------

Three blocks are stacked from the bottom up. Inside a block, each
source, drain and gate reaches an m2 track on a short m1 stub. Every net that
leaves its block runs on its tracks to an m3 spine of its own along the right
edge of the cell. Every port and the inner nets vbn, vbp, vbpc and rs are
labelled on their spines in the top cell, so a bench can probe
``v(xdut.xcore.vbn)`` on the extracted core.

=====================  ==============================================  ===================
Block                  Contents                                        Guard
=====================  ==============================================  ===================
Trim (bottom)          29 res_high_po strips, switches MS0 to MS3      substrate tap ring
Reference (middle)     reference units with dummies, MSN and MSI       substrate tap ring
PMOS (top)             mirrors, cascodes, MPB, pull-ups MU1 to MU4     n-well tap ring and
                                                                       two tap strips
=====================  ==============================================  ===================

The two tap strips cross the PMOS block between its rows, so that every
diffusion lies within 12 um of a tap (the latch-up rule asks for 15 um).

Arrays
------

Every device size and every array pattern is set in the tables at the top of
the script. The reference units stand in eight columns, each a bottom device
(W = 2.8 um, L = 8 um) under its top device (W = 11.2 um, L = 4 um):

======  =====  =====  =====  =====  =====  =====  =====
dummy   M2A    M2B    M1     M2C    M2D    MNB    dummy
======  =====  =====  =====  =====  =====  =====  =====

M1 stands at the centroid of M2A to M2D. Every terminal of a dummy is on vss,
so LVS drops it.

The six PMOS mirror devices share four rows of eight 4 um fingers (L = 8 um).
Each drain strip serves two fingers, so each device owns two strips, placed
point-symmetric about the centre of the array. The end finger of each row is
a dummy tied to vdd.

=====  ======  =====  ======
Row    Strip   Strip  Strip
=====  ======  =====  ======
1      MO2A    MP1    MO1A
2      MO1B    MP2    MO2B
3      MO2B    MP2    MO1B
4      MO1A    MP1    MO2A
=====  ======  =====  ======

The trim string has 25 unit strips (W = 0.69 um, L = 5.1 um) between two
dummy strips at each end. The bit 0 strip is in the middle of the array, the
bit 1, bit 2 and bit 3 strips are mirrored about it, and the fixed part is
split over both ends:

    fixed x5, bit3 x4, bit2 x2, bit1, bit0, bit1, bit2 x2, bit3 x4, fixed x5

Neighbouring strips of the string join by an m1 jumper, and the others by a
short m2 track over the strips. Each switch is one 8-finger nfet_01v8 with
its gate contacts alternating top and bottom, as the generator draws them at
L = 0.15 um.

Checks
------

The results below come from ``signoff run signoff/lpf_bias_core.toml -j 2``,
which ended SIGNOFF PASS in about 13 s.

=====================================  ==========================================
Check                                  Result
=====================================  ==========================================
DRC, the kit's KLayout deck            0 errors
DRC, Magic's full rules                0 errors
LVS, Magic and Netgen                  60 devices and 8 ports match
Wiring capacitance (extracted, C)      958.6 fF
Area                                   10,347 um2
Planted fault ``layout_slip``          caught by LVS
=====================================  ==========================================

The planted fault, ``tests/faults/layout_slip.patch``, lands switch MS1 on
tap0 in place of tap1.

Start-up of the extracted core
------------------------------

``benches/core_settle.sp`` simulates the extracted core alone at code 8, with
each output through an ammeter into a copy of the OTA's bias input
(``benches/ota_bias_load.spice``: the diode stack XMBC on XMB and the gates
on ibl and ib). It judges each output 20 us after a 10 us supply ramp and
20 us after release from the zero-current state, against a forced-on run,
and prints the worse output of each transient as ``settle_pct``. The figures
come from the extracted layout, from the ``signoff run
signoff/lpf_bias_core.toml`` of ``.ci/run`` on 2026-12-25. The limit is 5%.

=========  ==================  ===============  =================
Corner     Output, forced on   After the ramp   After the release
=========  ==================  ===============  =================
tt         4.554 uA            0.00011%         0.00011%
ss_cold    2.921 uA            0.00003%         0.0026%
ff_hot     7.796 uA            0.00001%         0.00001%
=========  ==================  ===============  =================

Changing the circuit
--------------------

When a size changes in ``xschem/``, change the same entry in the script's
size table, then run ``make netlist layout`` and
``signoff extract signoff/lpf_bias_core.toml lpf_bias_core``, which repeats
the match in seconds and writes ``build/extracted/lpf_bias_core.spice``. W in
the table is the total width, and the script divides it by nf. The script
stops with a message when a pattern no longer fits its finger count, when
two stubs of different nets would meet, or when the switch fingers are too
short for the tracks over them.
