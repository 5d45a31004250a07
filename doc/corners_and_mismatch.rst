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
``make sigma``    core, trim and offset at 27 C              tt         ``SIGMA_SAMPLES`` (20)  ``sigma``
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
with ``JOBS=4`` on 2026-12-25, on the schematic OTAs around the extracted
bias core, beside a sign-off run. The three runs took 4.8, 13.9 and 2.8
minutes of wall time.
``make sigma`` exits non-zero, because the offset row that it runs is
missed.

Nominal parts (``make corners``):

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Trim code                          9         12        4
Trimmed cutoff at -40 C (MHz)      1.008     0.984     1.002
Trimmed cutoff at 27 C (MHz)       1.010     0.988     1.003
Trimmed cutoff at 125 C (MHz)      0.986     0.963     0.981
Cutoff at code 8, 27 C (MHz)       0.948     0.736     1.266
Passband peaking (dB)              0         0.0002    0
Rejection at 4 MHz (dB)            23.7      28.1      19.2
THD at 100 mV, 200 kHz (dBc)       -49.1     -47.0     -49.5
Output noise (uVrms)               126.9     108.0     154.1
Overshoot (%)                      4.25      4.37      4.15
Supply current (uA)                49.4      43.3      52.1
Bias settling, worst (%)           0.00002   0.0001    0.00002
Reference current (uA)             2.28      1.46      3.90
=================================  ========  ========  ========

Ten mismatch seeds at every corner (``make mc``), least to greatest:

=================================  ==============  ==============  ==============
Figure                             tt              ss_cold         ff_hot
=================================  ==============  ==============  ==============
Trim code                          9               12              4
Trimmed cutoff, -40 C (MHz)        0.997 to 1.048  0.974 to 1.025  0.993 to 1.044
Trimmed cutoff, 27 C (MHz)         1.004 to 1.039  0.982 to 1.017  0.998 to 1.034
Trimmed cutoff, 125 C (MHz)        0.981 to 1.005  0.960 to 0.982  0.977 to 1.003
Cutoff at code 8, 27 C (MHz)       0.942 to 0.976  0.730 to 0.764  1.260 to 1.296
Passband peaking (dB)              0 to 0.007      0 to 0.016      0 to 0.003
THD (dBc)                          -50.1 to -48.8  -48.5 to -46.6  -50.4 to -49.2
Output noise (uVrms)               126.6 to 127.6  107.7 to 109.0  153.7 to 154.8
Supply current (uA)                48.2 to 51.6    41.9 to 45.6    50.7 to 53.7
Bias settling, worst (%)           0.0001          0.0004          0.0001
Reference current (uA)             2.20 to 2.37    1.40 to 1.54    3.79 to 4.00
=================================  ==============  ==============  ==============

All 90 trimmed cutoffs lie from 0.960 MHz (ss_cold, 125 C, sample 9) to
1.048 MHz (tt, -40 C, sample 3), inside the 0.9 to 1.1 MHz row and the
0.95 to 1.05 MHz stretch row. Every sample of a corner takes the same code,
far from code 0 or code 15. The supply current at tt is 49.4 uA on the
nominal parts against the 50 uA budget, and up to 51.6 uA over the seeds
(sample 7), which is listed as open.

Spread at tt and 27 C over 20 seeds (``make sigma``):

=========================  ========  ========  ===========
Figure                     Mean      Sigma     Sigma/mean
=========================  ========  ========  ===========
Reference current (uA)     2.287     0.046     2.01%
Cutoff at code 8 (MHz)     0.949     0.0091    0.954%
Output offset (mV)         -0.38     5.99      -
=========================  ========  ========  ===========

The reference current sits on its 2% budget, the untrimmed cutoff meets its
1.5% budget, and the output offset misses its 5 mV budget (see the notes on
the reference spread and the OTA operating point).
