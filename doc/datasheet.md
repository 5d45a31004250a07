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

The input is 0.9 V through 1 kOhm, the load 1 pF of cap_mim_m3_1 on vout, and the trim code is chosen once at 27 C and 1.8 V for each part. The rows are judged at these corners.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high res, high cap |
| ff_hot | ff | 1.98 V | 125 C | low res, low cap |

The 27 C search of the run chose these codes over its parts.

| Corner | Codes chosen |
|---|---|
| tt | 9 |
| ss_cold | 12 |
| ff_hot | 4 |

## Results

Every figure below comes from the sign-off run in `build/signoff/lpf`, made by `signoff run signoff/lpf.toml`, whose verdict is SIGNOFF OPEN. Its date is the time of its values.csv, 2026-12-26 02:32 UTC, because the run folder records no date. The datasheet was written at commit be3f898144686e8f60a5921e93b37b358e672eca with no local changes to tracked files, and those two facts are all that were compared to take the run as current: the run folder records no commit. The run simulates lpf_bias_core from its layout as extracted by Magic (capacitance only) and lpf_ota from its schematic netlist. The table gives the command's own table.md as it stands, with the netlist of each row beside it. The figures and places of a reported row are the lowest and highest of its values in the run's values.csv.

A row with a limit gives its worst figure and where it lies. A row with no limit is reported, and gives its lowest and highest figures in the run and where each lies.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| -3 dB cutoff with the code chosen at 27 C and nominal supply for each sample at its process corner, every mismatch sample, transistors with the extracted bias core (`cutoff`) | at least 0.9, at most 1.1 MHz | 1.0478 MHz | tt temp=-40 sample 3 | schematic OTAs with the extracted core | met on the schematic |
| -3 dB cutoff within 5% after the 27 C trim, every mismatch sample (`cutoff_5pct`) | at least 0.95, at most 1.05 MHz | 1.0478 MHz | tt temp=-40 sample 3 | schematic OTAs with the extracted core | met on the schematic (stretch) |
| -3 dB cutoff at the default code 8 over process, mismatch and temperature, reported as the untrimmed spread (`cutoff_untrimmed`) | no limit | 0.71702 to 1.3111 MHz | lowest at ss_cold temp=125 sample 6, highest at ff_hot temp=-40 sample 3 | schematic OTAs with the extracted core | measured on the schematic (stretch) |
| passband peaking, transistors (`peaking`) | at most 1 dB | 0.00016783 dB | ss_cold | schematic OTAs with the extracted core | met on the schematic |
| THD for a 100 mV peak input at 200 kHz, transistors (`thd`) | at most -35 dBc | -47.027 dBc | ss_cold | schematic OTAs with the extracted core | met on the schematic |
| THD for a 100 mV peak input at 200 kHz, stretch (`thd_40`) | at most -40 dBc | -47.027 dBc | ss_cold | schematic OTAs with the extracted core | met on the schematic (stretch) |
| output noise from 1 kHz to 1 MHz, estimated from .noise on transistors (`noise`) | at most 200 uVrms | 154.08 uVrms | ff_hot | schematic OTAs with the extracted core | met on the schematic |
| bias error 20 us after the end of a 10 us supply ramp, against its final value, transistors (`settle`) | at most 5 % | 0.00013852 % | ss_cold | schematic OTAs with the extracted core | met on the schematic |
| supply current after start-up, taken from the transient, transistors (`idd`) | at most 80 uA | 49.374 uA | tt | schematic OTAs with the extracted core | met on the schematic |
| input bound, least of Vs/abs(Hk)max and Is/abs(Yk)max over 0 to 10 MHz, with Vs and Is from OTA sweeps at the corner and temperature after the 27 C trim, model (`input_bound`) | at least 120 mV | 141.94 mV | ff_hot temp=-40 | model (input-limit calculation) on OTA sweeps of schematic OTAs with the extracted core | met on the schematic |
| whole filter from power-up with the trim pins at the default code 8: gain at 200 kHz over gain at 4 MHz, typical corner with mismatch, transistors (`function_tt`) | at least 20 dB | 23.359 dB | tt sample 7 | schematic OTAs with the extracted core | met on the schematic |
| whole filter from power-up with the trim pins at the default code 8: gain at 200 kHz over gain at 4 MHz, every corner, transistors (`function`) | at least 15 dB | 19.228 dB | ff_hot | schematic OTAs with the extracted core | met on the schematic |
| overshoot of the output for a 20 mV input step, transistors (`stability`) | at most 15 % | 4.3693 % | ss_cold | schematic OTAs with the extracted core | met on the schematic |
| cutoff of the real-number model against the transistors at the same corner and code (`model_agreement`) | at most 3 % | 0.1059 % | ss_cold | real-number model in Icarus against schematic OTAs with the extracted core | met on the schematic |
| failures of the self-checking trim register bench around the model (`logic_bench`) | at most 0 | 0 | no corner | RTL and real-number model in Icarus | met |
| outputs of the trim register that are unknown after reset (`logic_reset`) | at most 0 | 0 | no corner | RTL and real-number model in Icarus | met |
| violations left in the routed trim register (`route`) | at most 0 | 0 | no corner | routed trim register, sky130hd cells | met |
| worst setup slack of the routed trim register at the slow and fast corners with a 5% derate (`setup_slack`) | at least 0 ns | 12.642 ns | no corner | routed trim register, sky130hd cells | met |
| worst hold slack of the routed trim register at the slow and fast corners with a 5% derate (`hold_slack`) | at least 0 ns | 0.1725 ns | no corner | routed trim register, sky130hd cells | met |
| sigma of the DC output offset against the input over 20 mismatch samples, transistors (`offset_sigma`) | at most 5 mV | 5.9945 mV | tt, sigma of 20 samples | schematic OTAs with the extracted core | missed on the schematic |
| supply rejection at 1 kHz, vout over vdd, reported, transistors (`psr_1k`) | no limit | -82.335 to -79.709 dB | lowest at ff_hot, highest at ss_cold | schematic OTAs with the extracted core | measured on the schematic (stretch) |
| supply rejection at 1 MHz, vout over vdd, reported, transistors (`psr_1meg`) | no limit | -52.98 to -45.465 dB | lowest at ss_cold, highest at ff_hot | schematic OTAs with the extracted core | measured on the schematic (stretch) |

A stretch row gates nothing. A pending row is listed in `signoff/pending` below.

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
| `lpf:spec:offset_sigma` | output offset sigma 5.99 mV over the 20 seeds at tt (-10.9 to +9.8 mV) against the 5 mV budget (offset bench in signoff run and make sigma, schematic OTAs, extracted core); the PMOS mirror units set 59% of the variance, and three attempts on them (W/L 4.5/3: 4.92 mV with a 17 MHz phase pole; 6/4: 4.42 mV with 7.5 MHz; 3/4: 4.25 mV with devices out of saturation) are recorded in the OTA operating point note |
| `reference_sigma` | reference current sigma 2.01% over 20 seeds at tt against a 2% budget (make sigma); larger NMOS or PMOS units did not lower it within the scatter of 20 seeds (note on the reference spread) |
| `ota_swing_budget` | output swing Vs 0.36 V at ss_cold and 125 C against the 0.4 V budget at 1.62 V (ashtrack_lpf architecture, Budgets); 0.45 V at ss_cold and 27 C; the saturation current binds the input bound there, at 304.8 mV (swing bench in signoff run, schematic OTAs, extracted core, input bound note); not yet attempted |
| `idd_tt_budget` | supply current 49.4 uA at tt and its trimmed code 9 against the 50 uA budget, but 48.2 to 51.6 uA over the ten seeds of make mc (sample 7 highest); the code-15 figure is 116.2 uA (trim range note); not yet attempted |
| `psr_1meg_budget` | supply rejection at 1 MHz, vout over vdd, -45.5 dB at ff_hot, -49.8 dB at tt and -53.0 dB at ss_cold (psr_1meg in the sign-off run, schematic OTAs, extracted core) against the -60 dB budget at every corner (ashtrack_lpf architecture, Budgets); the OTA's lead capacitors to vdd and the unequal lags of its two mirror paths set it (DR-29), and the repair, weighed with the offset and the phase (DR-35), is not yet attempted |
| `offset_40_seeds` | not built: make sigma records the output offset over 20 seeds, not the 40-seed figure that stands beside the offset row (DR-30) |
| `kit_well_diode` | the kit's p-well to deep n-well diode (pw2dn) in the combined model set that signoff simulates has a series resistance of 900e-12 Ohm over its area (rs = 900 in the ngspice set), and that conductance stops the OTA's operating point from converging; the OTA schematic carries the junctions as capacitors worked out from the diode at the planned well outlines, 82 fF on tap and 67 fF on ibl (OTA operating point note) |
| `lpf_ota_layout` | not built: the OTA is not drawn; signoff/lpf_ota.toml (kind analog, DRC, LVS) and its locked row ota_phase (excess phase of Gm at 1 MHz, lag or lead, at most 1.2 degrees, extracted) are not run; the schematic OTA leads by up to 0.64 degrees at some crossings, which counts against that row once drawn; the drawn OTA must also fit in 4,000 um2 (DR-31), keep its lead in inversion with no plate on a supply (DR-36), and take its degeneration slip as a patch of the layout script (DR-33) |
| `ota_device_probes` | not built: benches/ota_limits.sp reads the input device's gm and id inside lpf_ota (@m.xota1.xm1), which fails once lpf_ota has its layout key; Is and gm/Id must come from terminal quantities first (DR-25) |
| `lpf_caps` | not built: the capacitor array is not drawn; signoff/lpf_caps.toml and its locked row cap_ratio (C1/C2 within 1% of 8/3, extracted) are not run; the swing and model benches must then take C1 and C2 from the lpf_caps that signoff supplies (DR-34) |
| `lpf_top` | not built: the macro is not drawn; signoff/lpf_top.toml and its locked row top_cutoff (0.9 to 1.1 MHz, extracted macro) are not run, and the macro area against 30,000 um2 is not measured (the drawn bias core alone is 10,347 um2) |
| `power_down` | not built: the pd input and its rows (supply current with pd high at most 0.1 uA at tt, bias error 20 us after pd falls at most 5%, output recovery time) are not in the circuit or in signoff/lpf.toml; the recovery from n1 and vout at each rail and the model's drift during power-down (DR-38) are not built, and the mode must land before the drawn macro (DR-37) |
| `power_down_slip` | not built: the planted power-down slip (the start-up's pd gate on the wrong phase, DR-26) waits for the power-down mode |
