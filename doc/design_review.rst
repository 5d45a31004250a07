Design review
=============

The plan of the filter was read and checked by hand calculation against the
specification, the locked limits and the PDK's model parameters before design
work, and a second reading of the plan added the last two findings. Neither
reading simulated anything. The table keeps each finding with its failing
case, its severity, the fix now in the circuit or the benches, and the test or
run that covers it. The last column says whether that test or run exists yet
and, where it has run, what it gave. Figures come from the schematic netlists,
from the sign-off run (``signoff run signoff/lpf.toml``) or from ``make ota``
as named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - The reference loop holds gm, so gm/Id of the input pair rises as
       1/(n UT) when cold. From gm/Id 10 at tt the input bound would fall to
       about 110 mV at -40 C with low MIM after the trim.
     - High
     - The pair runs at gm/Id of at most 8 at tt and 27 C, which leaves about
       135 mV in the worst case. The input_bound row runs at -40, 27 and
       125 C at every corner.
     - The ``ota`` deck prints the pair's gm/Id (exists, ``make ota``): 7.62
       at tt and 0.90 V, 8.58 at ss_cold, both at the trimmed code. The swing
       bench with the bound beside gm/Id does not exist yet and is on the
       pending list.
   * - DR-2
     - A second OTA pole at fp raises the cutoff by about 1.45 f0/fp, +2.9% at
       50 MHz and +7.4% at 20 MHz, while peaking hardly moves. A model built
       from DC figures alone then misses the 3% agreement row.
     - High
     - The OTA's second pole is held at 50 MHz or more. The model will take the
       magnitude and phase of Gm at 1 MHz, the OTA capacitances, and C1 and C2
       from the netlist.
     - The ``ota`` deck prints the phase of Gm at 1 MHz (exists, ``make
       ota``): -0.94 degrees at tt, a single pole at 61 MHz, and 73 MHz at
       ss_cold. The model bench and its self-test with a pole at 30 f0 do not
       exist yet and are on the pending list.
   * - DR-3
     - Equal resistor steps left code 8 off centre, so ff_hot ran out of range
       at code 0 near 1.04 MHz and reached 1.08 to 1.11 MHz at -40 C. Switch
       resistance and gm1 R near 0.86 shifted the range further.
     - High
     - R is sized from a tt simulation of the whole filter so that code 8 sits
       near 0.98 MHz, R_lsb is about 3.6% of R at code 8, and every bypass
       switch stays under 2% of R_lsb.
     - The ``trim`` bench prints its code at every corner and temperature
       (exists). It first found code 8 at 0.93 MHz and ss_cold out of range
       at code 15, so R was resized (see the note Trim range off centre). The
       sign-off run now picks codes 9, 14 and 1 at tt, ss_cold and ff_hot,
       with code 8 at 0.985 MHz at tt. The 16-code sweep at both passive
       extremes in ``make crossings`` does not exist yet and is on the pending
       list.
   * - DR-4
     - With every node at 0 V a dead reference settles to its own zero final
       value, so a bench that judges settling against the run's own end reads
       0% error and misses a start-up slip.
     - Medium
     - The ``startup`` bench judges a supply ramp and a release from the
       zero-current state at full supply against a separate forced-on run.
     - The ``startup`` bench (exists) reads under 0.001% at every corner in the
       sign-off run. The planted start-up slip (the injector's gate tied to
       vss) fails settle there, through the released-core transient, which
       reads 99.999% at tt, while the ramp alone still starts the core.
   * - DR-5
     - The bound goes as 2/(gm/Id) and does not depend on B, and the 27 C
       re-trim restores a halved tail, so those planted OTA slips would go
       unseen.
     - Medium
     - The planted OTA slip is an input pair drawn at twice the reference
       device's width per unit current, which raises gm/Id.
     - The fault run of input_bound does not exist yet (it needs the swing
       bench) and is on the pending list.
   * - DR-6
     - The published 3 MHz case is worked over 0 to 3 MHz. Over the product's
       0 to 10 MHz band the same code gives a 4% higher transadmittance peak.
     - Low
     - The top of the band is an argument of the input-limit calculation.
     - Tests for both bands do not exist yet (the calculation is on the pending
       list).
   * - DR-7
     - At ss, -40 C and 1.62 V the tail would keep only 0.08 V at a 0.78 V
       input, and pfet_01v8 mirror diodes would push OTA2's pair out of
       saturation at 1.02 V.
     - Medium
     - The pair sits in its own p-well with the body on the common source, the
       tail is a weak-inversion device, and the mirrors are pfet_01v8_lvt with
       Vsg of at most 1.1 V.
     - The ``ota`` deck prints each device's Vds - Vdsat at input common mode
       0.78, 0.90 and 1.02 V (exists, ``make ota``). At ss_cold and its trimmed
       code every device is saturated, but the tail keeps 41 mV, only 3 mV
       above Vdsat, at 0.78 V, and the pair's Vgs is 0.74 V. That part of the
       fix is not met and is on the pending list. The ``thd`` bench reads
       -48.5 dBc at ss_cold in the sign-off run.
   * - DR-8
     - THD, noise, peaking and overshoot were judged at code 8. At ss_cold the
       trimmed filter needs about 1.3 times the Gm and 1.7 times the current,
       which costs headroom, and at ff_hot the trim raises the noise density
       about 13%. Both rows could pass at code 8 and fail at the trimmed code.
     - Medium
     - The ``ac``, ``thd``, ``noise`` and ``step`` benches run the same 27 C
       code search as the ``trim`` bench and then simulate the corner at the
       chosen code. Code 8 is kept for the untrimmed cutoff only.
     - The four benches print the code they ran at (exist). The case held:
       at ss_cold the trimmed code 14 takes the OTA tail from 82 mV at code 8
       to 41 mV at a 0.78 V input (``make ota``). The sign-off run judges THD
       (-48.5 dBc), noise (164.5 uVrms at ff_hot), peaking and overshoot at
       the trimmed codes.
   * - DR-9
     - No run checks the drawn bias core or puts its extraction into the
       cutoff row, so a layout with a shorted or misrouted trim strip would
       pass every row.
     - High
     - The bias core gets a configuration of kind analog (DRC, LVS and the
       extracted start-up), and the trim bench must instantiate the extracted
       core and fail when that netlist is missing or older than the layout.
     - Not built yet. The layout, the analog configuration and the extracted
       cutoff are on the pending list, and until then the cutoff row runs on
       the schematic core.
