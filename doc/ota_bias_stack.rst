Bias stack for the NMOS cascodes
================================

The NMOS cascodes MN1C and MN2C take their gate from ib, which a second
diode MBC lifts above MB.

Failure
-------

With MBC as L = 1 and W = 20 with its body on vss, ib reached 1.24 V at
ss_cold. There the bias core's output current is 0.4% below its 0.3 V value
at 1.0 V, 0.75% below at 1.2 V and 1% below at 1.25 V, falling faster above
1.2 V.

Cause
-----

With its body on vss, MBC's source sits at MB's Vgs (about 0.6 V at -40 C)
and the body effect adds about 0.1 V to its threshold.

Fix
---

MBC is L = 2 and W = 40 in its own p-well with its body on its source, so
ib is 1.12 V at ss_cold (1.14 V at code 15), 0.98 V at tt and 0.79 V at
ff_hot. MN1C and MN2C were widened to L = 1 and W = 8 so that MN1 and MN2
keep 71 mV of saturation margin at ff_hot.

These sizes belong to the plain-pair OTA. The degenerated OTA that replaced
it keeps its own sizes and their reasons in its schematic (see the note OTA
operating point).
