# ashtrack_lpf

ashtrack_lpf is a 1 MHz second-order Butterworth gm-C low-pass filter on SKY130, placed ahead of an image sensor's column ADC as its anti-alias filter. Two symmetric OTAs integrate onto 8 pF and 4 pF of MIM capacitance (the 4 pF counts the ADC's 1 pF load). A beta-multiplier constant-gm reference biases both OTAs so that every transconductance is a fixed multiple of 1/R of one res_high_po resistor, and the cutoff follows an RC product of two PDK parts from -40 to 125 C on a 1.62 to 1.98 V supply. A 4-bit trim of that resistor, chosen once at 27 C, removes the process spread.

## Block diagram

```
                      lpf_bias_core (drawn in Magic)
  trim[3:0] --> +-----------+   +--------------+   +------------------+
                | lpf_rtrim |---| lpf_beta_ref |---| lpf_bias_mirrors |--ib1--+
                +-----------+   +--------------+   +------------------+--ib2--|--+
                                  | lpf_startup  |                            |  |
                                  +--------------+                            |  |
                       +----------+                   +----------+            |  |
  vin ------------->(+)| lpf_ota  |-- n1 --+------->(+)| lpf_ota  |-- vout --+--> ADC
               +--->(-)| (OTA1)   |  ib1   |    +--->(-)| (OTA2)   |  ib2     |  (1 pF)
               |       +----------+      C1 8 pF |     +----------+        C2 3 pF
               +---------------------------------+--------------------------+
```

| Port | Direction | Function |
|---|---|---|
| vin | input | signal, 0.9 V common mode |
| vout | output | filtered signal to the ADC (1 pF load) |
| vdd, vss | supply | 1.62 to 1.98 V |
| trim0 to trim3 | input | static trim code, code 8 by default, code 15 for the highest cutoff |

## Results

The figures below come from one whole sign-off run, `signoff run signoff/lpf.toml` on 2026-12-25, at the three corners (tt at 27 C and 1.8 V, ss_cold at -40 C and 1.62 V, ff_hot at 125 C and 1.98 V). Every filter bench simulates the drawn bias core as extracted by that run (capacitance only) around the schematic netlists of the OTAs and the capacitors, so each figure comes from the extracted core with schematic OTAs. Each is the worst over the corners, temperatures and mismatch samples that its row covers. The cutoff rows carry ten fixed mismatch samples at every corner and at -40, 27 and 125 C, and every sample is trimmed by its own 27 C code search. The ac, thd, noise and step benches run at the code that the search picks for the corner. The input bound comes from the model, the input-limit calculation on OTA sweeps at each corner and temperature, and the model row compares the real-number model with the transistor filter at the same corner and code.

The datasheet, `doc/datasheet.md`, is written from the same sign-off run by `make datasheet` and gives every row with its netlist, where its worst figure lies and the run that made it.

<!-- results: written by make datasheet -->

Figures from `signoff run signoff/lpf.toml` on 2026-12-25 09:43 UTC (SIGNOFF PASS), at commit e196a875631e216368f9ff3fd664c81ab9797e8b.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Cutoff after the 27 C trim (`cutoff`) | 0.9 to 1.1 MHz | 0.931 MHz | ss_cold, 125 C, sample 5 | met |
| Cutoff within 5% (`cutoff_5pct`) | 0.95 to 1.05 MHz | 0.931 MHz | ss_cold, 125 C, sample 5 | missed, stretch |
| Untrimmed cutoff at code 8 (`cutoff_untrimmed`) | none, reported | 0.6468 to 1.366 MHz | ss_cold, -40 C, sample 6 to ff_hot, -40 C, sample 10 | measured, stretch |
| Passband peaking (`peaking`) | at most 1 dB | 0.003261 dB | ff_hot, 125 C | met |
| THD, 100 mV peak at 200 kHz (`thd`) | at most -35 dBc | -50.02 dBc | ss_cold, -40 C | met |
| THD, 100 mV peak at 200 kHz (`thd_40`) | at most -40 dBc | -50.02 dBc | ss_cold, -40 C | met, stretch |
| Output noise, 1 kHz to 1 MHz (`noise`) | at most 200 uVrms | 175.2 uVrms | ff_hot, 125 C | met |
| Bias settling after start-up (`settle`) | at most 5% | 0.002703% | ss_cold, -40 C | met |
| Supply current (`idd`) | at most 80 uA | 43.75 uA | tt, 27 C | met |
| Input bound (`input_bound`) | at least 120 mV | 124.6 mV | ff_hot, -40 C | met |
| Rejection at 4 MHz, tt with mismatch (`function_tt`) | at least 20 dB | 24.65 dB | tt, 27 C, sample 10 | met |
| Rejection at 4 MHz, every corner (`function`) | at least 15 dB | 20.11 dB | ff_hot, 125 C | met |
| Overshoot for a 20 mV step (`stability`) | at most 15% | 4.716% | ff_hot, 125 C | met |
| Model against transistors (`model_agreement`) | at most 3% | 0.1901% | ff_hot, 125 C | met |
| Trim register bench (`logic_bench`) | at most 0 | 0 | no corner | met |
| Trim register reset (`logic_reset`) | at most 0 | 0 | no corner | met |
| Trim register routing (`route`) | at most 0 | 0 | no corner | met |
| Trim register setup slack (`setup_slack`) | at least 0 ns | 12.64 ns | no corner | met |
| Trim register hold slack (`hold_slack`) | at least 0 ns | 0.1725 ns | no corner | met |

<!-- end of results -->

The drawn core is signed off on its own by `signoff run signoff/lpf_bias_core.toml` (kind analog): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of its 60 devices, and core_settle of at most 0.0026% (ss_cold) on the extracted core alone, with each output loaded by the OTA's bias input. The cell is 92.4 um by 112.0 um, and the planted layout slip fails LVS.

The search picks codes 8 to 10 at tt, 13 to 14 at ss_cold and 2 to 4 at ff_hot over the samples, so no sample stops at either end of the range. Design figures that are not rows of the specification, and the budget lines that are still missed (supply and temperature drift of the cutoff, the mismatch sigmas, the OTA tail headroom), are recorded in the notes under `doc/` and listed in `signoff/pending`. The records of `make corners`, `make mc`, `make sigma`, `make steps`, `make drift` and `make crossings` are in the notes on corners and mismatch, the trim range, the cutoff drift and the crossings.

The whole sign-off of both configurations (`make signoff`) took 8 min 34 s of wall time on this machine's 8 cores (`nproc`), at about 455% CPU, on 2026-12-25. The whole of `.ci/run` on a clean clone with an empty HOME, with both sign-off runs, the four planted faults and the tests, took 9 min 15 s on the same day. Both sign-off runs give SIGNOFF PASS. The items that stay on `signoff/pending` are budget lines of the design and limits of the sign-off command, none of them a row of the specification.

## Setting up and running

You need `signoff`, the project's sign-off command, with ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD, the SKY130 PDK under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which the run prints.

Set up the Python packages, draw the core and run the typical corner of the whole filter:

    python3 -m pip install pytest==9.2.0 numpy==2.4.6 matplotlib==3.11.2
    make layout typ

Build everything from source and run the sign-off of both configurations and the tests, as CI does (`.ci/run`):

    make test

The other targets run outside CI and print a summary when they end. `JOBS` sets the cores (8 by default) and `OUT` the output folder.

| Target | What it runs |
|---|---|
| `make layout` | draws lpf_bias_core with `layout/lpf_bias_core.tcl` into `build/layout` |
| `make layout-png` | writes the picture of the drawn core in `doc/figures/` (needs `$PYTHON_EXE` with the klayout module) |
| `make pex` | the trim bench at tt on the extracted core and on the schematic core, side by side |
| `make corners` | the nominal set at the three corners, and the trim bench at -40, 27 and 125 C |
| `make mc` | the typical set over ten fixed mismatch seeds at every corner |
| `make sigma` | the reference current and the untrimmed cutoff over 20 seeds at tt |
| `make steps` | the cutoff at every trim code at 27 C and 1.8 V |
| `make range` | the cutoff at every trim code at both passive extremes, at 27 and 125 C |
| `make drift` | the terms of the cutoff's temperature drift at the trimmed code |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make ota` | the OTA operating point at tt and ss_cold |
| `make swing` | the input bound after the 27 C trim at every corner and at -40, 27 and 125 C |
| `make model` | the real-number model against the transistor filter at every corner |
| `make model-records` | THD over input level and a long spectrum on the model, with the parameters measured at tt |
| `make logic` | the trim register bench and reset test in Icarus |
| `make flow` | the trim register through the stock OpenROAD flow, timed at the slow and fast corners |
| `make datasheet` | the plots under `doc/figures/` and `doc/datasheet.md` from a whole sign-off run (`DATASHEET_RUN`, by default `build/signoff/lpf`) |

## Model and logic

The real-number model (`model/lpf_model.sv`) runs in Icarus and takes every parameter from OTA sweeps that its bench makes at the same corner (see `doc/model.rst`). The input bound is worked out by `tools/input_limit.py` from the same kind of sweeps (see `doc/input_bound.rst`). The trim register (`rtl/lpf_trim_reg.sv`) resets to code 8 and loads a code on a strobe. Its bench drives it together with the model, and `flow/run_flow.py` takes it through the stock OpenROAD flow on sky130hd (see `doc/trim_register.rst`).
