Design review
=============

The plan of the filter was reviewed before design work by reading and hand
calculation against the specification, the locked limits and the PDK's model
parameters. A second reading of the plan added the last two findings. Nothing in
either reading was simulated. The table keeps each finding with its failing
case, its severity, the fix now in the circuit or the benches, and the test or
run that covers it. The status column says whether that test or run exists in
this project yet.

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
     - The ``ota`` bench prints the pair's gm/Id at every corner (exists). The
       swing bench with the bound beside gm/Id does not exist yet and is on the
       pending list.
   * - DR-2
     - A second OTA pole at fp raises the cutoff by about 1.45 f0/fp, +2.9% at
       50 MHz and +7.4% at 20 MHz, while peaking hardly moves. A model built
       from DC figures alone then misses the 3% agreement row.
     - High
     - The OTA's second pole is held at 50 MHz or more. The model will take the
       magnitude and phase of Gm at 1 MHz, the OTA capacitances, and C1 and C2
       from the netlist.
     - The ``ota`` bench prints the excess phase of Gm at 1 MHz at every corner
       (exists). The model bench and its self-test with a pole at 30 f0 do not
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
       (exists). The 16-code sweep at both passive extremes in
       ``make crossings`` does not exist yet and is on the pending list.
   * - DR-4
     - With every node at 0 V a dead reference settles to its own zero final
       value, so a bench that judges settling against the run's own end reads
       0% error and misses a start-up slip.
     - Medium
     - The ``startup`` bench judges a supply ramp and a release from the
       zero-current state at full supply against a separate forced-on run.
     - The ``startup`` bench (exists). The planted start-up slip that must fail
       settle at every corner does not exist yet and is on the pending list.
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
     - The ``ota`` bench prints the least Vds - Vdsat at input common mode
       0.78, 0.90 and 1.02 V (exists, run at ss_cold), and the ``thd`` bench
       runs at ss_cold (exists).
   * - DR-8
     - THD, noise, peaking and overshoot were judged at code 8. At ss_cold the
       trimmed filter needs about 1.3 times the Gm and 1.7 times the current,
       which costs headroom, and at ff_hot the trim raises the noise density
       about 13%. Both rows could pass at code 8 and fail at the trimmed code.
     - Medium
     - The ``ac``, ``thd``, ``noise`` and ``step`` benches run the same 27 C
       code search as the ``trim`` bench and then simulate the corner at the
       chosen code. Code 8 is kept for the untrimmed cutoff only.
     - The four benches print the code they ran at (exist).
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
