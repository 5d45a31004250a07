Design review
=============

The plan of the filter was read and checked by hand calculation against the
specification, the locked limits and the PDK's model parameters before design
work, and a second reading of the plan added DR-8 and DR-9. Neither reading
simulated anything. DR-10 to DR-16 came from running the first circuit with
mismatch, over the supply and with its reference nodes saved, and from a
reading of the revised plan. The table keeps each finding with its failing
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
     - The swing bench prints the bound with the pair's gm/Id beside it at
       every corner and at -40, 27 and 125 C (``make swing``, 2026-12-25).
       gm/Id is 7.86 at tt and 27 C (196.6 mV) and 12.35 at ff_hot and
       -40 C, the worst case, where the bound is 124.6 mV against 120 mV
       (see the note Input bound).
   * - DR-2
     - A second OTA pole at fp raises the cutoff by about 1.45 f0/fp, +2.9% at
       50 MHz and +7.4% at 20 MHz, while peaking hardly moves. A model built
       from DC figures alone then misses the 3% agreement row.
     - High
     - The OTA's second pole is held at 50 MHz or more. The model will take the
       magnitude and phase of Gm at 1 MHz, the OTA capacitances, and C1 and C2
       from the netlist.
     - The model bench takes the lag of Gm at 1 MHz (0.86, 0.72 and 1.07
       degrees at tt, ss_cold and ff_hot), the OTA capacitances and the MIM
       capacitors at the corner, and its cutoff agrees with the transistors'
       within 0.12%, 0.17% and 0.19% (``make model``, 2026-12-25). The
       self-test with a pole at 30 f0 in each OTA reads a shift of +4.859%
       against +4.865% from the equations (``tests/test_model.py``, see the
       note Real-number model).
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
       at code 15, so R was resized (see the note Trim range). The sign-off run of
       2026-12-25 picks codes 8 to 10, 13 to 14 and 2 to 4 at tt, ss_cold and
       ff_hot over the samples, with code 8 at 0.942 MHz at tt. The 16-code
       sweep at both passive extremes at 27 and 125 C (``make range``,
       2026-12-25) keeps the 1.014 MHz aim inside the range everywhere, with
       only code 15 above it at ss_cold and 125 C.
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
     - ``tests/faults/ota_pair_slip.patch`` doubles the pair's width. On a
       patched copy the swing bench reads 90.2 to 172.5 mV, and five of the
       nine points miss 120 mV: every corner at -40 C, and tt and ff_hot at
       27 C (see the note Input bound). The [[fault]] entry in the sign-off
       run of 2026-12-25 caught it with the same figures, 90.2 mV at tt and
       -40 C worst.
   * - DR-6
     - The published 3 MHz case is worked over 0 to 3 MHz. Over the product's
       0 to 10 MHz band the same code gives a 4% higher transadmittance peak.
     - Low
     - The top of the band is an argument of the input-limit calculation.
     - ``tests/test_input_limit.py`` reproduces the published case over 0 to
       3 MHz (1630 uA/V, 665 uA/V and 343.5 mV) and shows abs(Y1)max rising
       to 1692 uA/V and the bound falling to 331 mV over 0 to 10 MHz, with
       cases where Vs binds and where Is binds.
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
     - Built. ``signoff/lpf_bias_core.toml`` (kind analog) passes DRC and
       LVS on the drawn core and holds core_settle on its extraction, and
       ``signoff/lpf.toml`` gives the core its layout, so every filter bench
       and the cutoff row simulate the core as extracted by that run (a
       missing GDS fails the run). The planted layout slip (switch MS1 landed
       on tap0) fails LVS. Whether the cutoff row also sees that slip was not
       run.
   * - DR-10
     - With ten fixed seeds at each corner and temperature, 3 of 90 trimmed
       cutoffs fell outside 0.9 to 1.1 MHz (worst 1.174 MHz at ff_hot and
       -40 C), and samples stopped at code 0 (ff_hot) and code 15
       (ss_cold). The row passed before only because it ran without
       mismatch.
     - High
     - The cutoff rows carry ten samples at every corner and temperature.
       The reference was resized for matching and the trim range set by the
       corners times the mismatch (DR-11, DR-14).
     - The trim bench in the sign-off run and ``make mc``: all 90 cutoffs lie
       from 0.931 to 1.053 MHz, inside the 0.92 to 1.08 MHz budget, and no
       sample reaches code 0 or 15 (codes 8 to 10, 13 to 14, 2 to 4).
   * - DR-11
     - The reference current spanned 2.09 to 2.85 uA over 20 seeds at tt
       (sigma 8%), and the untrimmed cutoff had a sigma of 4.8%. M1 and M2
       were 0.7 um by 2 um units.
     - High
     - The NMOS units grew to W = 2.8 um, L = 8 um (with a self-cascode top
       device, DR-12), and the PMOS mirror units to W = 16 um, L = 8 um,
       because the kit's PMOS threshold mismatch is twice the NMOS one. The
       input pair was not grown (its gate area would load n1 and vout and
       cost the excess-phase budget).
     - ``make sigma`` (20 seeds at tt): reference current sigma 2.01%
       against 2%, untrimmed cutoff 2.54% against 1.5%. The OTAs' own B = 2
       mirrors set 2.3% of the cutoff sigma. Both budget lines stay on the
       pending list (notes on the reference spread and the OTA operating
       point).
   * - DR-12
     - At tt and code 8 the cutoff was 0.965, 0.985 and 1.003 MHz at 1.62,
       1.80 and 1.98 V. M2's drain followed the supply.
     - Medium
     - Self-cascoded reference units (longer devices alone did not cut the
       nfet_01v8_lvt drain conductance), and in the OTA cascoded NMOS
       mirrors and a cascode bias that no longer follows the supply.
     - ``ac --at vdd=1.62,1.8,1.98`` at the trimmed code: -0.81%/+0.64% at
       tt, -0.93%/+0.74% at ss_cold, -0.82%/+0.59% at ff_hot, of which the
       core gives 0.3% or less (``split``). The 0.5% budget is missed after
       three recorded attempts and stays on the pending list.
   * - DR-13
     - After the trim the cutoff fell 7.3% from 27 to 125 C at ss and 4.0% at
       tt, most of it the resistor's own coefficient.
     - High
     - The self-cascoded reference with the plain input pair makes Gm over
       gm1 rise with temperature as fast as R (note on the cutoff drift).
     - ``make drift`` gives the terms at each corner. Over the samples of
       ``make mc`` the trimmed cutoff moves -3.6% to +0.9% at -40 C at every
       corner, -2.4% to +0.7% at 125 C at tt, but -6.9% to -3.3% at ss_cold
       and up to +2.7% at ff_hot at 125 C, where the OTA runs out of headroom
       at the high trimmed code. The +2%/-4% budget is missed there and stays
       on the pending list; the cutoff row holds.
   * - DR-14
     - Sixteen codes of 3.5% cannot cover the corner spread of 1.71 (now
       1.78) times the mismatch, and the linear ladder's coarsest steps sit
       at the high codes where every ss part is trimmed.
     - High
     - Ten fixed strips and segments of 1, 2, 4 and 8 strips give a range of
       2.30. A graded ladder was worked out and dropped, because it spans
       only 2.06 to 2.14; the temperature line pays for the wider half
       step.
     - ``make steps`` gives the step at every code (3.8% at code 0 to 8.0% at
       code 13, note on the trim range). 3.5% is not reached, which the note
       says plainly.
   * - DR-15
     - Once the core is drawn, a command bench whose deck still defines the
       core or a leaf, or lists only lpf_ota, would simulate the schematic
       core while the row reads extracted.
     - Medium
     - The command benches list lpf_bias_core and lpf_ota and read
       ``$SIGNOFF_NETLIST`` before a top file that defines only lpf_top.
       ``tools/trimmed.py`` refuses a deck, or any file it includes, that
       defines the core, a leaf or lpf_ota. vbn, vbp, vbpc and rs are
       labelled in the core's top cell.
     - pytest cases refuse a deck that defines lpf_bias_core and one whose
       include defines lpf_rtrim. ``make pex`` puts the extracted and the
       schematic cutoff side by side (0.996 and 0.996 MHz at tt, -0.04%, on
       2026-12-25).
   * - DR-16
     - At ss and -40 C the first core drew nothing until the 10 us ramp
       passed about 1.5 V, 0.12 V under the minimum supply.
     - Medium
     - The self-cascode adds no bias branch and no device to a reference
       stack's headroom, and the start-up injector is unchanged.
     - ``make crossings`` (``start_supply`` deck, 1 ms ramp): the core
       starts at 1.16 V at code 0 and 1.34 V at code 15 at ss_cold, and at
       1.52 V at worst (code 15, ss at 125 C with low passives). The
       start-up bench settles within 0.01% at every corner, and the
       planted start-up slip still fails settle.
