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

The figures below come from runs on the schematic netlists of every block
on 2026-12-25, with ``make corners JOBS=2``, ``make mc JOBS=2`` and
``make sigma JOBS=2`` and the output folder moved by ``OUT``. The circuit
was being resized at the time, so take them as a first record. The three
runs took 72 s, 5 min 26 s and 40 s of wall time on two cores.

Nominal parts (``make corners``):

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Trim code                          9         13        3
Trimmed cutoff at -40 C (MHz)      0.973     0.956     0.991
Trimmed cutoff at 27 C (MHz)       0.992     0.972     1.010
Trimmed cutoff at 125 C (MHz)      0.989     0.931     1.024
Cutoff at code 8, 27 C (MHz)       0.939     0.709     1.280
Passband peaking (dB)              0.0009    0.0003    0.0017
Rejection at 4 MHz (dB)            25.5      30.9      20.1
THD at 100 mV, 200 kHz (dBc)       -53.8     -49.3     -57.7
Output noise (uVrms)               145.2     131.5     164.3
Overshoot (%)                      4.53      4.45      4.62
Supply current (uA)                43.8      27.0      77.4
Bias settling, worst (%)           0.00007   0.0006    0.00006
Reference current (uA)             2.28      1.47      3.90
=================================  ========  ========  ========

Ten mismatch seeds at every corner (``make mc``), least to greatest:

=================================  ==============  ==============  ==============
Figure                             tt              ss_cold         ff_hot
=================================  ==============  ==============  ==============
Trim code                          9 to 10         13 to 14        2 to 4
Trimmed cutoff, -40 C (MHz)        0.958 to 1.026  0.944 to 1.003  0.978 to 1.019
Trimmed cutoff, 27 C (MHz)         0.983 to 1.040  0.964 to 1.018  1.002 to 1.040
Trimmed cutoff, 125 C (MHz)        0.985 to 1.038  0.928 to 0.955  1.008 to 1.059
Cutoff at code 8, 27 C (MHz)       0.906 to 0.976  0.678 to 0.742  1.242 to 1.321
Passband peaking (dB)              0 to 0.023      0 to 0.030      0 to 0.018
THD (dBc)                          -54.2 to -52.5  -49.9 to -45.7  -58.1 to -57.3
Output noise (uVrms)               143.8 to 146.2  130.7 to 132.5  162.7 to 165.8
Supply current (uA)                41.6 to 46.1    25.1 to 28.7    74.8 to 80.5
Bias settling, worst (%)           0.0001          0.0021          0.00006
Reference current (uA)             2.17 to 2.39    1.37 to 1.55    3.77 to 4.04
=================================  ==============  ==============  ==============

All 90 trimmed cutoffs lie from 0.928 MHz (ss_cold, 125 C, sample 7) to
1.059 MHz (ff_hot, 125 C, sample 7), inside the 0.9 to 1.1 MHz row and inside
the 0.92 to 1.08 MHz budget (ashtrack_lpf architecture, Trim and cutoff
error). Twelve of them lie outside the 5% stretch row. No sample reached code 0 or code 15. Note that sample 5
at ff_hot draws 80.5 uA, over the 80 uA of the supply current row, which the
specification sets at tt only.

Spread at tt and 27 C over 20 seeds (``make sigma``):

=========================  ========  ========  ===========
Figure                     Mean      Sigma     Sigma/mean
=========================  ========  ========  ===========
Reference current (uA)     2.275     0.055     2.42%
Cutoff at code 8 (MHz)     0.939     0.024     2.52%
=========================  ========  ========  ===========

Both are above the mismatch budget, a sigma of 2% on the reference current
and 1.5% on the untrimmed cutoff (ashtrack_lpf architecture, Trim and cutoff
error).
