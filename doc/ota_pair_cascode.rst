Cascode of the input pair
=========================

The input pair's Vds follows the supply under the PMOS diodes, and that
alone moves the cutoff about 0.22% over 1.62 to 1.98 V at tt. With an NMOS
cascode on each pair drain and an ideal 1.35 V gate bias, the pair's share
fell to 0.03%.

Failure
-------

Three real gate biases were tried, and none fits:

- The gate on a stacked ib diode (about 1.0 V at tt, 0.8 V at ff_hot): at a
  1.02 V input the pair was 70 mV out of saturation at tt and 238 mV at
  ff_hot, where Gm fell to 20 uA/V. The pair's Vdsat in the kit's model is
  0.24 V, so the gate must sit about 1.27 V above vss less the pair's Vgs
  plus the cascode's Vgs, and the bias core cannot deliver ib above about
  1.15 V at ss_cold.
- A self-cascode pair (a wide L = 0.5 device above each input device, same
  gate) cut the pair's share to 0.1%, but the lower device sat 15 to 40 mV
  below its Vdsat, the pair's Vgs rose 10 to 15 mV (less tail headroom) and
  the single pole of Gm's phase at ff_hot fell to 47.5 MHz.
- A gate that follows the tail through a diode fed by a PMOS source: the
  diode's current comes out of the tail, its own supply sensitivity enters
  the pair current, and the cutoff moved -0.73% at 1.62 V at tt and -2.97%
  at ff_hot.

Fix
---

None. The pair keeps L = 2 and W = 0.7 without a cascode, and its share of
the supply sensitivity is recorded in the OTA operating point note.

These sizes belong to the plain-pair OTA. The degenerated OTA that replaced
it keeps its own sizes and their reasons in its schematic (see the note OTA
operating point).
