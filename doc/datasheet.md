<!-- Written by make datasheet (tools/datasheet.py) from the sign-off run in build/signoff/lpf. Edit the generator, not this file. -->

# ashtrack_lpf datasheet

ashtrack_lpf is a 1 MHz second-order Butterworth gm-C low-pass filter on SKY130, placed ahead of an image sensor's column ADC as its anti-alias filter. Two symmetric OTAs integrate onto MIM capacitors, and a beta-multiplier constant-gm reference sets their transconductance to a multiple of 1/R of one res_high_po resistor, so the cutoff follows an RC product of two PDK parts. A 4-bit trim of that resistor, chosen once at 27 C, removes the process spread.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | input | signal from a source of about 1 kOhm, 0.9 V common mode |
| vout | output | filtered signal to the ADC, which loads it with 1 pF |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| trim0 to trim3 | input | static trim code, trim0 the least significant bit, code 8 by default and code 15 for the highest cutoff |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Input common mode | 0.9 V |
| Source | 0.9 V through 1 kOhm, 1 ns edges, in every testbench |
| Load | 1 pF of cap_mim_m3_1 on vout (the ADC input) |
| Trim code | static on trim0 to trim3, chosen once at 27 C and 1.8 V for each part, code 8 by default |

The rows are judged at these corners, each as its definition below gives.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high res, high cap |
| ff_hot | ff | 1.98 V | 125 C | low res, low cap |

The 27 C search of the run chose these codes over its parts.

| Corner | Codes chosen |
|---|---|
| tt | 8 to 10 |
| ss_cold | 13 to 14 |
| ff_hot | 2 to 4 |

## Results

Every figure below comes from the sign-off run in `build/signoff/lpf`, made by `signoff run signoff/lpf.toml` and written on 2026-12-25 09:43 UTC, whose verdict is SIGNOFF PASS. The work tree was at commit e196a875631e216368f9ff3fd664c81ab9797e8b when this datasheet was written. The 9 inputs that the run records equal those of the work tree. The run simulates lpf_bias_core from its layout as extracted by Magic (capacitance only) and lpf_ota from its schematic netlist. The Netlist column gives what each figure comes from. The run's values.csv calls a figure schematic when any cell of its bench is schematic, so a transistor figure there is one of the schematic OTAs with the extracted core.

| Row | Limit | Worst | Where | Figures | Netlist | Status |
|---|---|---|---|---|---|---|
| Cutoff after the 27 C trim (`cutoff`) | 0.9 to 1.1 MHz | 0.931 MHz | ss_cold, 125 C, sample 5 | 90 | schematic OTAs with the extracted core | met |
| Cutoff within 5% (`cutoff_5pct`) | 0.95 to 1.05 MHz | 0.931 MHz | ss_cold, 125 C, sample 5 | 90 | schematic OTAs with the extracted core | missed, stretch |
| Untrimmed cutoff at code 8 (`cutoff_untrimmed`) | none, reported | 0.6468 to 1.366 MHz | ss_cold, -40 C, sample 6 to ff_hot, -40 C, sample 10 | 90 | schematic OTAs with the extracted core | measured, stretch |
| Passband peaking (`peaking`) | at most 1 dB | 0.003261 dB | ff_hot, 125 C | 3 | schematic OTAs with the extracted core | met |
| THD, 100 mV peak at 200 kHz (`thd`) | at most -35 dBc | -50.02 dBc | ss_cold, -40 C | 3 | schematic OTAs with the extracted core | met |
| THD, 100 mV peak at 200 kHz (`thd_40`) | at most -40 dBc | -50.02 dBc | ss_cold, -40 C | 3 | schematic OTAs with the extracted core | met, stretch |
| Output noise, 1 kHz to 1 MHz (`noise`) | at most 200 uVrms | 175.2 uVrms | ff_hot, 125 C | 3 | schematic OTAs with the extracted core | met |
| Bias settling after start-up (`settle`) | at most 5% | 0.002703% | ss_cold, -40 C | 4 | schematic OTAs with the extracted core | met |
| Supply current (`idd`) | at most 80 uA | 43.75 uA | tt, 27 C | 1 | schematic OTAs with the extracted core | met |
| Input bound (`input_bound`) | at least 120 mV | 124.6 mV | ff_hot, -40 C | 9 | model (input-limit calculation) on OTA sweeps of schematic OTAs with the extracted core | met |
| Rejection at 4 MHz, tt with mismatch (`function_tt`) | at least 20 dB | 24.65 dB | tt, 27 C, sample 10 | 10 | schematic OTAs with the extracted core | met |
| Rejection at 4 MHz, every corner (`function`) | at least 15 dB | 20.11 dB | ff_hot, 125 C | 3 | schematic OTAs with the extracted core | met |
| Overshoot for a 20 mV step (`stability`) | at most 15% | 4.716% | ff_hot, 125 C | 3 | schematic OTAs with the extracted core | met |
| Model against transistors (`model_agreement`) | at most 3% | 0.1901% | ff_hot, 125 C | 3 | real-number model in Icarus against schematic OTAs with the extracted core | met |
| Trim register bench (`logic_bench`) | at most 0 | 0 | no corner | 1 | RTL and real-number model in Icarus | met |
| Trim register reset (`logic_reset`) | at most 0 | 0 | no corner | 1 | RTL and real-number model in Icarus | met |
| Trim register routing (`route`) | at most 0 | 0 | no corner | 1 | routed trim register, sky130hd cells | met |
| Trim register setup slack (`setup_slack`) | at least 0 ns | 12.64 ns | no corner | 1 | routed trim register, sky130hd cells | met |
| Trim register hold slack (`hold_slack`) | at least 0 ns | 0.1725 ns | no corner | 1 | routed trim register, sky130hd cells | met |

A stretch row gates nothing. A pending row is listed in `signoff/pending` below.

### Untrimmed spread

At the default code 8 the cutoff lies between 0.6468 MHz (ss_cold, -40 C, sample 6) and 1.366 MHz (ff_hot, -40 C, sample 10) over the 90 figures of row `cutoff_untrimmed`. The trim removes this spread.

### Row definitions

| Row | Definition | Judged at |
|---|---|---|
| `cutoff` | -3 dB cutoff with the code chosen at 27 C and nominal supply for each sample at its process corner, every mismatch sample, transistors with the extracted bias core | tt, ss_cold, ff_hot at -40, 27, 125 C, 10 mismatch samples |
| `cutoff_5pct` | -3 dB cutoff within 5% after the 27 C trim, every mismatch sample | tt, ss_cold, ff_hot at -40, 27, 125 C, 10 mismatch samples |
| `cutoff_untrimmed` | -3 dB cutoff at the default code 8 over process, mismatch and temperature, reported as the untrimmed spread | tt, ss_cold, ff_hot at -40, 27, 125 C, 10 mismatch samples |
| `peaking` | passband peaking, transistors | tt, ss_cold, ff_hot, each at its own temperature |
| `thd` | THD for a 100 mV peak input at 200 kHz, transistors | tt, ss_cold, ff_hot, each at its own temperature |
| `thd_40` | THD for a 100 mV peak input at 200 kHz, stretch | tt, ss_cold, ff_hot, each at its own temperature |
| `noise` | output noise from 1 kHz to 1 MHz, estimated from .noise on transistors | tt, ss_cold, ff_hot, each at its own temperature |
| `settle` | bias error 20 us after the end of a 10 us supply ramp, against its final value, transistors | tt, ss_cold, ff_hot, each at its own temperature |
| `idd` | supply current after start-up, taken from the transient, transistors | tt at 27 C |
| `input_bound` | input bound, least of Vs/abs(Hk)max and Is/abs(Yk)max over 0 to 10 MHz, with Vs and Is from OTA sweeps at the corner and temperature after the 27 C trim, model | tt, ss_cold, ff_hot at -40, 27, 125 C |
| `function_tt` | whole filter from power-up: gain at 200 kHz over gain at 4 MHz, typical corner with mismatch, transistors | tt at 27 C, 10 mismatch samples |
| `function` | whole filter from power-up: gain at 200 kHz over gain at 4 MHz, every corner, transistors | tt, ss_cold, ff_hot, each at its own temperature |
| `stability` | overshoot of the output for a 20 mV input step, transistors | tt, ss_cold, ff_hot, each at its own temperature |
| `model_agreement` | cutoff of the real-number model against the transistors at the same corner and code | tt, ss_cold, ff_hot, each at its own temperature |
| `logic_bench` | failures of the self-checking trim register bench around the model | no corner, because the trim register and the model run in Icarus, where no process, supply or temperature applies |
| `logic_reset` | outputs of the trim register that are unknown after reset | no corner, because the trim register and the model run in Icarus, where no process, supply or temperature applies |
| `route` | violations left in the routed trim register | no corner, because the flow script runs the stock flow once and times the slow and fast Liberty corners itself |
| `setup_slack` | worst setup slack of the routed trim register at the slow and fast corners with a 5% derate | no corner, because the flow script runs the stock flow once and times the slow and fast Liberty corners itself |
| `hold_slack` | worst hold slack of the routed trim register at the slow and fast corners with a 5% derate | no corner, because the flow script runs the stock flow once and times the slow and fast Liberty corners itself |

## Plots

`make figures` draws these plots from the same run, and each names the run and its netlists underneath.

![AC response after the 27 C trim](figures/ac_response.png)

*AC response after the 27 C trim*

![Trimmed and untrimmed cutoff against temperature](figures/cutoff_temperature.png)

*Trimmed and untrimmed cutoff against temperature*

![Output spectrum of the THD testbench at the worst corner](figures/thd_spectrum.png)

*Output spectrum of the THD testbench at the worst corner*

![Output noise density](figures/noise_density.png)

*Output noise density*

![Supply current through the supply ramp at ss_cold](figures/startup.png)

*Supply current through the supply ramp at ss_cold*

![The drawn bias core (make layout-png)](figures/lpf_bias_core_layout.png)

*The drawn bias core (make layout-png)*

## Open items

These items of `signoff/pending` are open. No release is cut while a binding row stands there.

| Item | Reason |
|---|---|
| `ota_tail_headroom` | the OTA tail keeps 48 mV (7 mV above Vdsat) at a 0.78 V input at ss_cold and its trimmed code 13, short of the 0.1 V budget, and at ss_cold and 125 C it is 7 to 39 mV below Vdsat; the pair needs 0.73 V of Vgs and a wider or longer pair costs the input bound at ff_hot and -40 C or the 50 MHz pole (schematic OTA, make ota and make crossings, OTA operating point note); three attempts recorded there |
| `supply_sensitivity` | cutoff over 1.62 to 1.98 V at a fixed code is -0.81/+0.64% at tt, -0.93/+0.74% at ss_cold and -0.82/+0.59% at ff_hot against 0.5% each way (ac bench with --at vdd, schematic OTAs, extracted core); the core gives 0.3% or less and the OTAs the rest; three attempts in the notes on the reference supply, the OTA supply and the pair cascode |
| `temperature_drift` | after the 27 C trim the cutoff moves -6.9% to -3.3% at ss_cold and up to +2.7% at ff_hot at 125 C over the mismatch samples, against +2% and -4% (make mc, schematic OTAs, extracted core); the OTA runs out of headroom at 125 C, 1.62 V and the high trimmed code; three attempts in the note on the cutoff drift |
| `reference_sigma` | reference current sigma 2.01% over 20 seeds at tt against a 2% budget (make sigma); larger NMOS or PMOS units did not lower it within the scatter of 20 seeds (note on the reference spread) |
| `cutoff_sigma_untrimmed` | untrimmed cutoff sigma 2.54% over 20 seeds at tt against a 1.5% budget (make sigma); the OTA B = 2 mirrors set 2.3%, and cutting that share at the 50 MHz pole budget costs about fifteen times their current (OTA operating point note) |
| `crossings_ota_saturation` | make crossings misses: at ff with high passives, 125 C and 1.62 V the output cascodes MP3C and MP3D sit 19 mV below saturation (DC gain 41.4 dB), and at ss with low passives, 125 C and 1.62 V the sink MC and the tail MT sit 8 and 7 mV below (crossings record); the trimmed cutoff there is 0.971 and 1.008 MHz |
| `ota_swing_budget` | output swing Vs 0.31 V at ss_cold and 125 C and 0.40 V at ss_cold and 27 C against the 0.4 V budget at 1.62 V (ashtrack_lpf architecture, Budgets); the input bound there is 304 mV, set by that swing (swing bench, schematic OTAs, extracted core, input bound note); not yet attempted |
| `noise_tt_budget` | output noise 162 uVrms at tt against the 150 uVrms budget (ashtrack_lpf architecture, Budgets; the specification limit of 200 uVrms is met, 175 uVrms worst at ff_hot); the OTA NMOS cascodes and the shorter output mirror added 17 uVrms (OTA operating point note) |
| `area_budget` | the drawn bias core alone is 92.4 um by 112.0 um (10,347 um2), against 2,000 um2 for the OTAs and the core (ashtrack_lpf architecture, Budgets), because the matched PMOS mirrors take about 1,000 um2 of gate (layout note) |
| `cutoff_5pct_stretch` | tool: signoff takes no pending row under a stretch row, so the missed stretch row cutoff_5pct is listed here; best figure 0.931 MHz at ss_cold, 125 C, sample 5 (0.95 to 1.05), 6 of 90 samples outside, schematic OTAs with the extracted core; attempts in the notes on the trim range and the cutoff drift |
| `values_netlist_label` | tool: spec/values.csv and the row lines of signoff run call a figure "schematic" whenever any cell of its bench is schematic, so every filter figure reads schematic although the bias core is simulated from its extraction; the datasheet names the netlists from the run's netlists folder instead (tools/datasheet.py) |
| `run_record` | tool: a sign-off run folder records neither its command line nor its date, so the datasheet builds the command from report.json and the folder and takes the date from the time of spec/values.csv |
