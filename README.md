# ashtrack_lpf

ashtrack_lpf is a 1 MHz second-order Butterworth gm-C low-pass filter on SKY130, placed ahead of an image sensor's column ADC as its anti-alias filter. Two symmetric OTAs integrate onto 8 pF and 4 pF of MIM capacitance (the 4 pF counts the ADC's 1 pF load). A beta-multiplier constant-gm reference biases both OTAs so that every transconductance is a fixed multiple of 1/R of one res_high_po resistor, and the cutoff follows an RC product of two PDK parts from -40 to 125 C on a 1.62 to 1.98 V supply. A 4-bit trim of that resistor, chosen once at 27 C, removes the process spread.

## Block diagram

```
                      lpf_bias_core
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

The figures below come from one whole sign-off run, `signoff run signoff/lpf.toml` on 2026-12-25, on the schematic netlists of every block at the three corners (tt at 27 C and 1.8 V, ss_cold at -40 C and 1.62 V, ff_hot at 125 C and 1.98 V). Each is the worst over the corners and temperatures that its row covers. The ac, thd, noise and step benches run at the code that the 27 C trim search picks for the corner. The bias core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Cutoff after the 27 C trim | 0.9 to 1.1 MHz | 0.932 MHz | ss_cold, 125 C | met on the schematic; the extracted bias core is pending |
| Cutoff within 5% (stretch) | 0.95 to 1.05 MHz | 0.932 MHz | ss_cold, 125 C | missed, pending |
| Untrimmed cutoff at code 8 | reported | 0.724 to 1.354 MHz | ss_cold to ff_hot | measured |
| Passband peaking | at most 1 dB | 0.002 dB | ff_hot | met |
| THD, 100 mV peak at 200 kHz | at most -35 dBc | -48.5 dBc | ss_cold | met |
| THD (stretch) | at most -40 dBc | -48.5 dBc | ss_cold | met |
| Output noise, 1 kHz to 1 MHz | at most 200 uVrms | 164.5 uVrms | ff_hot | met |
| Bias settling after start-up | at most 5% | under 0.001% | ss_cold | met |
| Supply current | at most 80 uA | 48.0 uA | tt | met |
| Rejection at 4 MHz, tt with 10 mismatch samples | at least 20 dB | 23.1 dB | tt, sample 4 | met |
| Rejection at 4 MHz, every corner | at least 15 dB | 20.1 dB | ff_hot | met |
| Overshoot for a 20 mV step | at most 15% | 4.6% | ff_hot | met |
| Input bound | at least 120 mV | | | swing bench not built, pending |
| Model against transistors | at most 3% | | | model not built, pending |
| Trim register bench and reset | 0 failures, 0 unknown outputs | | | logic not built, pending |
| Trim register routing and slack | 0 violations, slack at least 0 ns | | | flow not built, pending |

The trim search picked code 9 at tt, code 14 at ss_cold and code 1 at ff_hot, so each corner keeps one code in hand. The OTA's own figures at tt and ss_cold are in the OTA operating point note under `doc/`.

That whole sign-off run took 46 s of wall time on this machine's 8 cores (`nproc`), at 626% CPU.

## Setting up and running

You need `signoff`, the project's sign-off command, with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which the run prints.

Set up the Python packages and run the typical corner of the whole filter:

    python3 -m pip install pytest==9.2.0 numpy==2.4.6
    make typ

Build everything from source and run the sign-off and the tests, as CI does (`.ci/run`):

    make test
