Design review
=============

The plan of the filter was read and checked by hand calculation against the
specification, the locked limits and the PDK's model parameters before design
work, and a second reading of the plan added DR-8 and DR-9. Neither reading
simulated anything. DR-10 to DR-16 came from running the first circuit with
mismatch, over the supply and with its reference nodes saved, and from a
reading of the revised plan. DR-17 to DR-28 came from a third reading of the
signed-off filter and of the plan for the second phase. The table keeps each
finding with its failing case, its severity, the fix now in the circuit or
the benches, and the test or run that covers it. The last column says whether that test or run exists yet
and, where it has run, what it gave. Figures come from the runs named in each row, all made on
2026-12-25 with the present circuit: the sign-off run (``signoff run
signoff/lpf.toml``, schematic OTAs with the extracted core) or a make target
(``make crossings``, ``make mc``, ``make sigma`` and ``make drift``).
DR-25 to DR-27 concern the drawn OTA, the capacitor array and the power-down
mode, which are not built yet, and are listed in ``signoff/pending``.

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
       every corner and at -40, 27 and 125 C (sign-off run). The degenerated
       pair widens the linear range by 1 + x, near 2: the bound is 202.9 mV
       at tt and 27 C and 141.9 mV at ff_hot and -40 C, the worst case,
       against 120 mV (see the note Input bound).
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
       at code 15, so R was resized (see the note Trim range). The sign-off
       run picks codes 9, 12 and 4 at tt, ss_cold and ff_hot for every
       sample, with code 8 at 0.948 MHz at tt (``make corners``). The 16-code
       sweep at both passive extremes at 27 and 125 C (``make range``) keeps
       the 1.014 MHz aim inside the range everywhere, with codes 13 to 15
       above it at ss_cold and 125 C.
   * - DR-4
     - With every node at 0 V a dead reference settles to its own zero final
       value, so a bench that judges settling against the run's own end reads
       0% error and misses a start-up slip.
     - Medium
     - The ``startup`` bench judges a supply ramp and a release from the
       zero-current state at full supply against a separate forced-on run.
     - The ``startup`` bench reads under 0.001% at every corner in the
       sign-off run. The planted start-up slip (the injector's gate tied to
       vss) fails settle there through the released-core transient, 99.9998%
       at ss_cold, while the ramp alone still starts the core.
   * - DR-5
     - The bound goes as 2/(gm/Id) and does not depend on B, and the 27 C
       re-trim restores a halved tail, so those planted OTA slips would go
       unseen.
     - Medium
     - The planted OTA slip now halves the pair's degeneration (strips of
       2.85 um in place of 1.41 um), which narrows the linear range by the
       change in 1 + x whatever the re-trim does. With the degenerated pair
       a doubled pair width gave 131.7 mV and is no longer a slip that the
       row can see.
     - ``tests/faults/ota_degeneration_slip.patch``. The [[fault]] entry of
       the sign-off run caught it on input_bound: 99.8 mV at tt and -40 C,
       three of nine points under 120 mV (see the note Input bound).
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
     - The pair sits in its own p-well with the bodies on the degeneration's
       centre tap, the split tails are weak-inversion devices, and the
       mirrors are pfet_01v8_lvt with cascoded diodes.
     - ``make crossings``: the tail node is 0.216 V at ss_cold and a 0.78 V
       input and 0.253 V at ss_hot_high_rc, the tails keep 116 mV or more
       above 4 UT, and every device keeps 40 mV or more above Vdsat at all
       eight crossings. The ``thd`` bench reads -47.0 dBc at ss_cold in the
       sign-off run.
   * - DR-8
     - THD, noise, peaking and overshoot were judged at code 8. At ss_cold the
       trimmed filter needs about 1.3 times the Gm and 1.7 times the current,
       which costs headroom, and at ff_hot the trim raises the noise density
       about 13%. Both rows could pass at code 8 and fail at the trimmed code.
     - Medium
     - The ``ac``, ``thd``, ``noise`` and ``step`` benches run the same 27 C
       code search as the ``trim`` bench and then simulate the corner at the
       chosen code. Code 8 is kept for the untrimmed cutoff only.
     - The four benches print the code they ran at. The sign-off run judges
       THD (-47.0 dBc at ss_cold), noise (154.1 uVrms at ff_hot), peaking
       and overshoot at the trimmed codes 9, 12 and 4 of tt, ss_cold and
       ff_hot.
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
     - The trim bench in the sign-off run: all 90 cutoffs lie from 0.960 to
       1.048 MHz, inside the 0.95 to 1.05 MHz of the stretch row, and every
       sample takes code 9, 12 or 4 at tt, ss_cold and ff_hot, far from
       code 0 or 15.
   * - DR-11
     - The reference current spanned 2.09 to 2.85 uA over 20 seeds at tt
       (sigma 8%), and the untrimmed cutoff had a sigma of 4.8%. M1 and M2
       were 0.7 um by 2 um units.
     - High
     - The NMOS units grew to W = 2.8 um, L = 8 um (with a self-cascode top
       device, DR-12), and the PMOS mirror units to W = 16 um, L = 8 um,
       because the kit's PMOS threshold mismatch is twice the NMOS one. The
       OTA's mirror diodes are cascoded like their outputs since DR-18.
     - ``make sigma`` (20 seeds at tt): reference current sigma 2.01%
       against 2%, which stays on the pending list (note on the reference
       spread), and untrimmed cutoff 0.954% against 1.5%, met since the
       OTA's mirrors were cascoded and degenerated (DR-18).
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
     - The pair's inversion level against the self-cascoded reference unit
       makes Gm over gm1 rise with temperature nearly as fast as R (note on
       the cutoff drift, DR-18).
     - ``make drift`` prints each term at each corner (note on the cutoff
       drift). Over the samples of the sign-off run the trimmed cutoff moves
       -0.81% to +0.94% at -40 C and -3.47% to -2.04% at 125 C from its
       27 C value, inside +2% and -4% at every corner.
   * - DR-14
     - Sixteen codes of 3.5% cannot cover the corner spread of 1.71 (now
       1.78) times the mismatch, and the linear ladder's coarsest steps sit
       at the high codes where every ss part is trimmed.
     - High
     - Ten fixed strips and segments of 1, 2, 4 and 8 strips give a range of
       2.30. A graded ladder was worked out and dropped, because it spans
       only 2.06 to 2.14; the temperature line pays for the wider half
       step.
     - ``make steps`` gives the step at every code (4.4% at code 0 to 10.4%
       at code 14, note on the trim range). The degeneration copies the
       ladder, so Gm follows R to the power -1.1 and the steps grew with the
       range (2.69). 3.5% is not reached, which the note says plainly.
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
       schematic cutoff side by side (1.0103 and 1.0105 MHz at tt, code 9,
       -0.02%).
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
   * - DR-17
     - At ss with high passives, 125 C and 1.62 V the output cascodes sat 34
       to 77 mV below saturation, MC and the tail 13 to 39 mV below, and the
       trimmed cutoff fell 6.9% from 27 C (0.931 MHz).
     - High
     - The OTA was reworked as a degenerated pair with split tails, a
       trimmed copy of the ladder as Rs and cascoded mirror diodes (note OTA
       operating point).
     - ``make crossings``: every device keeps 40 mV or more above Vdsat at
       all eight crossings and three input levels (least MP3A at
       ff_cold_low_rc), the DC gain is 45.5 dB or more. The cutoff rows keep
       every sample inside 0.960 to 1.048 MHz in the sign-off run.
   * - DR-18
     - The uncascoded B = 2 mirror ratio ran 0.933 to 1.004 over -40 to
       125 C, and half of the temperature cancellation came from it.
     - High
     - The diode side has its own cascode, the same device at the same
       current as the outputs', and the cancellation is the pair's
       inversion level against the reference unit (note on the cutoff
       drift).
     - ``make drift`` prints ``mirror_ratio``, ``pair_over_gm1`` and
       ``degeneration`` on their own lines: the ratio lies within 0.9987 to
       1.0049 at -40, 27 and 125 C at every corner, and the pair term rises
       11.2% to 11.4% from 27 to 125 C. ``make crossings`` gives 0.9974 to
       1.0042.
   * - DR-19
     - The OTA schematic had no wire loads and no well diodes.
     - Medium
     - ``xschem/lpf_ota.py`` puts 10 fF on each inner net, 2 fF on each
       strap between strips, and 82 fF and 67 fF of p-well junction on the
       tap and on ibl, worked out from the kit's pw2dn diode at the planned
       well outlines. The diode itself stops the operating point in the
       kit's combined model set, so the junctions are capacitors
       (``kit_well_diode`` in ``signoff/pending``).
     - The OTA netlist holds them, and every bench of the sign-off run,
       the ac and model benches included, ran with them.
   * - DR-20
     - Sizing reasons of M1, MP1 (lpf_beta_ref) and MSN (lpf_startup)
       described an older circuit, and M1T, M2AT to M2DT and MNBT had none.
     - Medium
     - Every device carries its present reason, and the 1.014 MHz aim is
       explained where ``tools/trimmed.py`` sets it.
     - Read in the schematics and the script. No test.
   * - DR-21
     - The idd row came from code 8, while the tt part runs at its trimmed
       code.
     - Medium
     - The start-up bench runs through ``tools/trimmed.py`` at the code of
       the tt search.
     - The idd row of the sign-off run: 49.4 uA at tt, code 9, against the
       50 uA budget and the 80 uA limit.
   * - DR-22
     - Pending rows started with 'tool:' for documented behaviour, the
       datasheet cross-checked the command's own tables, and this table
       quoted older runs.
     - Medium
     - values_netlist_label and run_record are gone, cutoff_5pct is met and
       needs no row, the datasheet takes the command's table as it is and
       says that it compared the commit and a clean tree, and this table
       quotes the runs it names.
     - ``tests/test_datasheet.py`` and a reading of ``signoff/pending``.
   * - DR-23
     - No plain pair meets both the tail's headroom at a 0.78 V input at ss
       and 125 C and the input bound at ff and -40 C.
     - High
     - A wide nfet_01v8_lvt pair (W = 7.5 um, L = 4 um) degenerated by a
       trimmed copy of the ladder between split tails, x from 0.95 to 1.24.
     - The tail node is 0.253 V at ss_hot_high_rc and a 0.78 V input
       (``make crossings``), and the input bound is 141.9 mV at ff_hot and
       -40 C (sign-off run), 7.5% above the 132 mV aim.
   * - DR-24
     - The 50 uA budget cannot hold at code 15.
     - Medium
     - The budget stands at the code of the tt search, and the code-15
       figure is recorded.
     - 49.4 uA at code 9 in the sign-off run, and the code-15 figure in the
       note on the trim range.
   * - DR-28
     - The output offset had a sigma of 13 mV over 20 seeds at tt, and no
       row named it.
     - Medium
     - A row of the project's own, offset_sigma, at most 5 mV at tt over
       20 seeds, with each device pair's share in the OTA note. The
       datasheet gives the offset and the supply rejection.
     - The offset row of the sign-off run and ``make sigma``: 5.99 mV over
       the 20 seeds (-10.9 to +9.8 mV). The PMOS mirror units set 59% of
       the variance, and three attempts to shrink it cost the second pole
       or the headroom, so the row is open in ``signoff/pending``. Supply
       rejection -81.6 dB at 1 kHz and -49.8 dB at 1 MHz at tt.
   * - Untrimmed spread
     - The results gave the untrimmed cutoff, which has no limit, as one
       worst figure, the first measured.
     - Medium
     - The results give its lowest and highest figures with their places.
     - ``tests/test_datasheet.py`` and the sign-off run's results.
