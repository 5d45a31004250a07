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

RESULTS_TABLE

## Setting up and running

You need `signoff`, the project's sign-off command, with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which the run prints.

Set up the Python packages and run the typical corner of the whole filter:

    python3 -m pip install pytest==9.2.0 numpy==2.4.6
    make typ

Build everything from source and run the sign-off and the tests, as CI does (`.ci/run`):

    make test
