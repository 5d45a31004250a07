Corners and mismatch
====================

The filter is signed off at three corners, and its cutoff rows also carry ten
fixed mismatch seeds at every corner and temperature, because each part is
trimmed at 27 C with its own mismatch.

=======  =======  ======  ===========  ==========================
Corner   Process  Supply  Temperature  Passives
=======  =======  ======  ===========  ==========================
tt       tt       1.80 V  27 C         typical
ss_cold  ss       1.62 V  -40 C        res high, cap high
ff_hot   ff       1.98 V  125 C        res low, cap low
=======  =======  ======  ===========  ==========================

Three make targets run these benches outside CI and print a summary of what
``signoff sim`` left in its output folders.

================  =========================================  =========  ======================  ================
Target            Benches                                    Corners    Seeds                   Folder
================  =========================================  =========  ======================  ================
``make corners``  core, startup, func, ac, noise, thd, step  all three  none                    ``corners``
\                 trim at -40, 27 and 125 C                  all three  none                    ``corners_trim``
``make mc``       core, startup, ac, noise, thd, trim        all three  ``SAMPLES`` (10)        ``mc``
``make sigma``    core and trim at 27 C                      tt         ``SIGMA_SAMPLES`` (20)  ``sigma``
================  =========================================  =========  ======================  ================

``JOBS`` sets the cores (8 by default) and ``OUT`` the parent of the folders
(``build/signoff`` by default). The seeds are fixed, so a run repeats exactly
on the same netlists.

``make corners`` passes ``--samples 0``, which runs every bench once on the
nominal parts but also leaves out every row that carries samples. The cutoff
rows are such rows, so the trimmed cutoff comes from the trim bench itself,
which still runs and prints ``cutoff_mhz``, ``untrimmed_mhz`` and ``code``.
A second call of ``signoff sim`` runs the trim bench alone with
``--at temp=-40,27,125``, the three temperatures of the cutoff rows. The ac bench prints ``cutoff_mhz`` at the trimmed code too,
at the corner's own temperature.

Reading the summary
-------------------

``tools/summary.py`` reads ``spec/values.csv`` and the log of every run in
the folders that it is given (``command.log`` of a command bench, ``run.log``
of a deck). It prints one line for each bench figure and corner, with the
count, least, greatest, mean, sigma (over n - 1) and sigma/mean in percent,
and the samples where the least and greatest values fell. Mismatch samples
are summed up apart from the nominal run of the same corner (``tt mismatch``
against ``tt``). A line for each row of ``values.csv`` follows, with where
its least and greatest values lie.

A run whose ngspice log reports an error, or whose trimmed-run command
reports one, is printed as a line that begins with ``FAILED``, its figures
are left out and the summary exits non-zero. The summary fails at once, and
prints no table, when a folder has no ``values.csv``, when that file or a run
folder's name cannot be read, or when a run left no log, no figures or a
figure that is not a number. ``make corners``, ``make mc`` and ``make sigma``
fail as well when ``signoff sim`` reports a failed run.

Results
-------

The figures below come from ``make corners``, ``make mc`` and ``make sigma``
with ``JOBS=8`` on 2026-12-25, on the schematic OTAs around the extracted
bias core. The three runs took about 1, 2.5 and 0.5 minutes of wall time on
eight cores.

Nominal parts (``make corners``):

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Trim code                          9         13        3
Trimmed cutoff at -40 C (MHz)      0.979     0.965     0.992
Trimmed cutoff at 27 C (MHz)       0.996     0.978     1.010
Trimmed cutoff at 125 C (MHz)      0.991     0.939     1.023
Cutoff at code 8, 27 C (MHz)       0.941     0.710     1.284
Passband peaking (dB)              0.0020    0.0012    0.0033
Rejection at 4 MHz (dB)            25.5      30.9      20.1
THD at 100 mV, 200 kHz (dBc)       -55.2     -50.0     -59.6
Output noise (uVrms)               162.1     150.0     175.3
Overshoot (%)                      4.63      4.56      4.72
Supply current (uA)                43.7      27.0      77.1
Bias settling, worst (%)           0.0001    0.0027    0.00004
Reference current (uA)             2.28      1.46      3.90
=================================  ========  ========  ========

Ten mismatch seeds at every corner (``make mc``), least to greatest:

=================================  ==============  ==============  ==============
Figure                             tt              ss_cold         ff_hot
=================================  ==============  ==============  ==============
Trim code                          8 to 10         13 to 14        2 to 4
Trimmed cutoff, -40 C (MHz)        0.964 to 1.011  0.951 to 1.038  0.974 to 1.046
Trimmed cutoff, 27 C (MHz)         0.986 to 1.032  0.969 to 1.035  1.003 to 1.039
Trimmed cutoff, 125 C (MHz)        0.980 to 1.035  0.931 to 0.973  1.018 to 1.053
Cutoff at code 8, 27 C (MHz)       0.902 to 1.004  0.676 to 0.764  1.236 to 1.356
Passband peaking (dB)              0 to 0.012      0 to 0.012      0 to 0.011
THD (dBc)                          -56.3 to -53.8  -51.8 to -45.9  -60.2 to -58.8
Output noise (uVrms)               161.0 to 162.6  149.4 to 150.5  173.5 to 175.9
Supply current (uA)                42.2 to 45.8    25.9 to 28.6    75.0 to 79.7
Bias settling, worst (%)           0.0001          0.0097          0.00007
Reference current (uA)             2.20 to 2.37    1.40 to 1.54    3.79 to 4.00
=================================  ==============  ==============  ==============

All 90 trimmed cutoffs lie from 0.931 MHz (ss_cold, 125 C, sample 5) to
1.053 MHz (ff_hot, 125 C, sample 8), inside the 0.9 to 1.1 MHz row and
inside the 0.92 to 1.08 MHz budget of the cutoff error. Six of them lie
outside the 5% stretch row: four at ss_cold and two at ff_hot, all at 125 C. No sample reached
code 0 or code 15.

Spread at tt and 27 C over 20 seeds (``make sigma``):

=========================  ========  ========  ===========
Figure                     Mean      Sigma     Sigma/mean
=========================  ========  ========  ===========
Reference current (uA)     2.287     0.046     2.01%
Cutoff at code 8 (MHz)     0.935     0.024     2.54%
=========================  ========  ========  ===========

The reference current sits on its 2% budget and the untrimmed cutoff misses
its 1.5% budget (see the note on the reference spread).
