Plots of the sign-off run
=========================

The plots in ``doc/figures`` are drawn from one whole sign-off run of
``signoff/lpf.toml`` by ``doc/figures/plot_figures.py``. Every filter bench of
that run simulates the schematic OTAs around the extracted bias core, and each
plot names its run (command and date) and its netlists underneath.

Run the sign-off, then write the plots and the datasheet::

    signoff run signoff/lpf.toml
    make datasheet

``make datasheet`` runs ``make figures`` first, so the datasheet and its plots
come from the same run. ``tools/datasheet.py`` refuses a plot whose note names
another run. To take another run folder, set ``DATASHEET_RUN``, for example
``make datasheet DATASHEET_RUN=build/signoff/h3_run``. The plots need
matplotlib (``python3 -m pip install matplotlib==3.11.2``).

========================  ====================================================  ==========================================
File                      Plot                                                  Data
========================  ====================================================  ==========================================
ac_response.png           Gain at tt, ss_cold and ff_hot, each at its own       ``spec/trim/*/trimmed_codeNN.txt``
                          temperature, after the 27 C trim of every sample      (``vdb(vout)`` written by the trim bench)
cutoff_temperature.png    Trimmed and untrimmed cutoff at -40, 27 and 125 C     ``spec/values.csv``, rows ``cutoff`` and
                          over the mismatch samples, at the three corners       ``cutoff_untrimmed``
thd_spectrum.png          Output spectrum of the thd bench at the corner with   ``spec/thd/CORNER/thd.txt``
                          the highest THD, as ``tools/thd.py`` reads it
noise_density.png         Output noise density from ``.noise`` at the three     ``spec/noise/CORNER/noise_density.txt``
                          corners
startup.png               Supply and supply current through the 10 us supply    ``spec/startup/ss_cold/startup_ramp.txt``
                          ramp at ss_cold
lpf_bias_core_layout.png  The drawn bias core, written by ``make layout-png``   ``build/layout/lpf_bias_core.gds``
                          (``doc/figures/plot_layout.py``)
========================  ====================================================  ==========================================

The startup deck saves only the supply current, so the supply voltage in
``startup.png`` is the deck's own PWL ramp, read from the run's deck with the
corner's supply, and not a simulated node. The shaded window is where the
``settle`` row is judged.

The script stops with an error, and replaces no plot, when a run folder, a
data file or a temperature is missing or when a run failed. It draws from a
``signoff sim`` run as well, one plot at a time while you work::

    python3 doc/figures/plot_figures.py --run build/signoff/h3_sim --only noise_density.png

Each PNG is stored with a palette at 120 dpi and must stay under 80 kB.
