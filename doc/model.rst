Real-number model
=================

``model/lpf_model.sv`` is a real-number SystemVerilog model of the filter's
two integrators. It runs in Icarus Verilog (``iverilog -g2012``) and carries
what moves the cutoff in the transistor filter: each OTA's Gm and its excess
phase at 1 MHz, its common-mode Gm, its output conductance, its current and
swing limits, and the parasitic capacitance on both nodes. Its 4-bit trim input follows the
same ladder law as the bias core, so the model answers at every code. The
model row of the specification compares its cutoff with the transistor
filter's at the same corner and code.

The model holds no cutoff parameter. The cutoff comes out of the equations
below and their parameters only.

Ports
-----

=====  =========  =========  ================================================
Port   Direction  Type       Function
=====  =========  =========  ================================================
trim   input      4 bits     trim code, from the trim register
vin    input      real (V)   filter input, about vcm
n1     output     real (V)   first integrator node (C1)
vout   output     real (V)   filter output (C2)
=====  =========  =========  ================================================

The model also raises the event ``stepped`` after each integration step,
which testbenches use to sample in step with it.

Equations
---------

OTA1 drives n1 from vin - vout, and OTA2 drives vout from n1 - vout. For OTA
k, with vd its input difference:

.. code-block:: text

    p_k        = Is_k * tanh(Gm_k * vd / Is_k)
    tau_k di_k/dt = p_k - i_k
    o_k        = K_k * p_k + (1 - K_k) * i_k
    vc_k       = (inp_k + inn_k)/2 - vcm
    t_k da_k/dt = vc_k - a_k,   t_k db_k/dt = a_k - b_k
    m_k        = g_k * (vc_k - 2*a_k + b_k)
    (c1 + cp1) dn1/dt  = o_1 + m_1 - go1 * (n1 - vcm)
    (c2 + cp2) dvout/dt = o_2 + m_2 - go2 * (vout - vcm)

The tanh limit has a small-signal slope of exactly Gm and saturates at plus
or minus Is, so a small signal sees the plain Gm and a large one the OTA's
full current. The phase term acts on the pair's current, as the mirror
poles and the capacitors MCD1 and MCD2 do in the OTA, and gives exactly the measured
phase at 1 MHz. For a lag, K_k = 0 and tau_k = tan(lag_k)/(2*pi * 1 MHz), a
single pole. For a lead (a negative lag), tau_k is a pole at 50 MHz and
K_k tau_k a zero placed so that the term leads by the measured phase at
1 MHz. With a lag of zero the current follows p_k at once. Each node
is held inside vcm plus or minus Vs of the OTA that drives it: a step that
would carry it past the limit stops it there.

The common-mode term m_k holds the current that the input common mode
vc_k drives into the output. The pair's source nodes follow the common mode,
and the current through their capacitance (mostly the capacitors MCD1
and MCD2) reaches both drains. The output keeps the part that the inverting
side's extra mirror delays, which grows as f^2 at first. Two low-pass
sections of time constant t_k give m_k = g_k (s t_k)^2/(1 + s t_k)^2 times
vc_k, whose phase at 1 MHz is 180 - 2 atan(2*pi * 1 MHz * t_k). The model
sets t_k from the measured phase gcm_deg_k and g_k from the measured
magnitude gcm_k, so the term matches the OTA exactly at 1 MHz. A gcm of zero
turns it off.

Both Gm follow the trim code through the reference resistor:

.. code-block:: text

    R(code)  = r_fixed + r_lsb * (15 - code)
    Gm(code) = gm * (R(code_ref) / R(code)) ** exponent

An unknown code (X or Z) turns both OTAs off, and the model prints a line
saying so, so that it can't pass as a valid code.

In small signal the model is

.. code-block:: text

    Y_k(s) = Gm_k * (1 + s*K_k*tau_k) / (1 + s*tau_k)
    M_k(s) = g_k * (s*t_k)^2 / (1 + s*t_k)^2
    N1(s)  = s*(c1 + cp1) + go1
    N2(s)  = s*(c2 + cp2) + go2 + Y2 - M2/2
    H(s)   = (Y1 + M1/2) * (Y2 + M2/2) / (N1 * N2 + (Y1 - M1/2) * (Y2 + M2/2))

which reduces to the Butterworth response of the architecture with no lag,
no common-mode Gm, no go and no parasitics.

Parameters
----------

Every parameter is a module parameter, declared once in
``model/lpf_model_parameters.svh`` for the model and the benches that pass
it on. The defaults are the design values, and
``tests/cases/model_design.json`` holds the same values.

==========  =====  ====================================================  ============
Parameter   Unit   Meaning                                               Design value
==========  =====  ====================================================  ============
code_ref           code at which gm1 and gm2 hold                         8
exponent           Gm goes as R(code) to the power -exponent             0.9
r_fixed     unit   fixed part of the ladder                              10
r_lsb       unit   one code of the ladder                                1
vcm         V      DC level of every node                                0.9
c1          F      capacitor on n1                                       8e-12
c2          F      capacitor on vout, with the 1 pF load                 4e-12
cp1         F      parasitic capacitance on n1                           1.5e-13
cp2         F      parasitic capacitance on vout                         2.5e-13
gm1, gm2    A/V    Gm of OTA1 and OTA2 at code_ref                       3.55e-5
lag1_deg,   deg    phase lag of Gm at 1 MHz, positive for a lag           1.1
lag2_deg
go1, go2    S      output conductance to vcm                             3.0e-7
is1, is2    A      largest output current                                8.8e-6
vs1, vs2    V      largest swing of the driven node about vcm            0.45
gcm1, gcm2  A/V    magnitude of the common-mode Gm at 1 MHz              0
gcm1_deg,   deg    phase of the common-mode Gm at 1 MHz, 90 to 180        160
gcm2_deg
==========  =====  ====================================================  ============

The design values hold no common-mode Gm, as the plain pair had none worth
modelling. A measured set brings its own.

A parameter file is a JSON object with exactly these keys in SI units. A
missing or unknown key, a value that is not a number, and a value that is
not finite (NaN, Infinity) are refused with an error that names the key.
The model itself stops with an error for a code_ref outside 0 to 15, a
ladder that is not positive at every code, a non-positive capacitance, Gm,
Is or Vs, a negative go, a lag outside -45 to 90 degrees, a negative gcm,
and a non-zero gcm whose phase lies outside 90 to 180 degrees.

Parameters from the transistor sweeps
-------------------------------------

The model row's bench (``tools/model_bench.py``) measures every parameter on
the transistor circuit of the corner. It first runs the 27 C trim search and
passes the code it picks as code_ref, then takes the parameters as follows:

* gm from the OTA deck (``benches/ota_limits.sp``) as the magnitude of Gm at
  1 MHz with the output at AC ground, and lag as its phase there. MCD1 and MCD2
  lift Gm by about 0.8% between 10 kHz and 1 MHz, and the model
  must be right at the cutoff. The model's Gm at 1 MHz is gm times cos(lag)
  for a lag, which differs from gm by 0.02% at 1.2 degrees, and within
  1e-4 of gm for a lead.
* gcm and gcm_deg from the same deck, as the magnitude and phase of the
  output current at 1 MHz with both inputs driven together by 1 V and the
  output at AC ground. The bench refuses a phase outside 90 to 180 degrees
  and a gcm of 20% of Gm or more.
* go from the same deck, as the output conductance.
* Is as the least switched output current over the input common modes
  0.78, 0.90 and 1.02 V in both directions, where the off device of the
  pair carries 1% of the tail.
* Vs as how far the output moves from 0.9 V before its current falls to 90%,
  in the weaker direction.
* c1 and c2 from the MIM capacitors on n1 and vout in the netlist (c2 with
  the 1 pF load), each simulated at the corner. cp1 adds the plain
  capacitors on n1, OTA1's output capacitance and OTA2's non-inverting input
  capacitance. cp2 adds the plain capacitors on vout, OTA2's output and
  inverting input capacitance and OTA1's inverting input capacitance.
* exponent from the 1 MHz Gm at code_ref and at a code four codes away,
  averaged over both OTAs, and r_fixed and r_lsb from the ladder's generator
  (``xschem/lpf_rtrim.py``).

The bench writes the parameters to ``model_parameters.json`` in its run
folder and calls ``cutoff_hz()`` from ``tools/model_run.py``.

Integration
-----------

The model integrates its eight states (n1, vout, the two lagged currents and
the two low-pass sections of each OTA's common mode) with the classical
fourth-order Runge-Kutta method at a fixed step. The step is 5 ns, or the
shortest lag or common-mode time constant when that is shorter (3.06 ns at
a lag of 1.1 degrees), which keeps every state inside the method's stable
region. The common-mode time constant is about 26 ns at tt, so it does not
set the step. Below 1.8 degrees the step follows the lag, so a run at a lag of
0.1 degree takes about 11 times as long as one at 1.1 degrees. The input is
held over each step, which lowers the gain at 1 MHz by about 4e-5
at 5 ns. The Runge-Kutta error itself is far smaller.

Cutoff measurement
------------------

``model/lpf_model_cutoff_tb.sv`` drives the model with 1 mV sine tones and
reads each gain from single-bin sums of the input and output over a window
that holds a whole number of cycles in a whole number of steps. Each tone
settles for 4 periods of the natural frequency first. The DC gain comes from
tones at a twentieth and a tenth of the natural frequency: the squared gain
is even in frequency, so the two readings cancel its f^2 term. The bench
then brackets the point 3.01 dB below the DC gain, bisects in log frequency
and interpolates log gain over log frequency inside the last bracket. The
natural frequency only places the tones and the first bracket, and a bracket
that does not hold the -3 dB point is widened or fails.

Run it from the project's root:

.. code-block:: text

    python3 tools/model_run.py --params tests/cases/model_design.json --code 8 --work build/model

It prints ``cutoff_hz = X`` and leaves the compiled bench and its log in the
work folder. A cutoff takes 1 to 2 s of Icarus time. From Python,
``cutoff_hz(parameters, code, work_folder)`` returns the same value, and
raises on an Icarus error, an unexpected output line, or a missing or
garbled cutoff.

Self-test
---------

``tests/test_model.py`` checks the model against the exact -3 dB point of
its small-signal equations, found by bisection in Python. The ideal
parameter set (``tests/cases/model_ideal.json``) has no lag, go or
parasitics, and Is and Vs large enough never to act, so its cutoff is
f0 = Gm/(2*pi*sqrt(C1*C2)) = 0.998788 MHz. The pole set
(``tests/cases/model_pole30.json``) adds a lag of atan(1/30) to each OTA,
which is a pole at 30 MHz. Every case must hold within 0.2% of f0.

==============================  ==============  ==============  ==========
Case                            Equations       Model           Error
==============================  ==============  ==============  ==========
Ideal, code 8                   0.998788 MHz    0.998733 MHz    -0.006%
Pole at 30 MHz in each OTA      1.047376 MHz    1.047319 MHz    -0.005%
Shift from the pole             +4.865%         +4.859%         -0.006 points
Design values, code 0           0.701533 MHz    0.701518 MHz    -0.002%
Design values, code 8           1.001939 MHz    1.001907 MHz    -0.003%
Design values, code 15          1.643934 MHz    1.643823 MHz    -0.007%
Ideal, code 15 over code 0      2.28111         2.28090         -0.009%
Ideal, Gm doubled               1.997577 MHz    1.997214 MHz    -0.018%
==============================  ==============  ==============  ==========

The ratio of code 15 to code 0 is (25/10)^0.9 by the ladder law, and the
doubled Gm doubles the cutoff, so a factor of 2 or a code law that runs the
wrong way fails. A common-mode Gm of 5% of Gm at 160 degrees in both OTAs
takes 6.5% off the ideal cutoff, and the model must follow its equations
there within the same 0.2%, so a common-mode term of the wrong sign or
twice its size fails too. The tests also refuse a missing, unknown, non-numeric and
non-finite key, a file that is not JSON, a missing file, a lag that the
model rejects, and bench output with a missing, repeated or garbled cutoff.
Run them with ``python3 -m pytest tests/test_model.py``.

Trim register bench
-------------------

``tb/lpf_trim_reg_tb.sv`` connects the trim register's output to the
model's trim input, with the model at its design values, and clocks the
register at 10 MHz. It checks the code in the register and at the model
after power-up in reset, release, a single load (not before its clock
edge), a code change without a strobe, loads on three consecutive clocks, a
reset asserted between clock edges, a strobe held through reset, and codes
0 and 15. At codes 8, 3, 15, 8, 0 and 15 it measures the gain of a 2 mV
tone at 1 MHz. Each gain must match the small-signal equations at the
ladder law's Gm within 0.5%, and must rise or fall with the code from the
previous one. The model's own error and the tanh's compression at 2 mV are
each under 1e-4, while one code moves that gain by 2.7% (14 to 15) to 6.5%.
The bench prints one line for each failure and ends with ``failures = N``.

``tb/lpf_trim_reg_reset_tb.sv`` starts with every input unknown, drives the
reset low 1 ns after power-up and counts the output bits that are X or Z at
three points: after the reset with no clock edge, after three clocks in
reset with load and code still unknown, and after the first clock with the
reset released. It prints ``unknown_outputs = N``. The reset is not driven
at time zero itself, because the register's process may not yet wait on the
falling edge then.

``tools/logic_bench.py`` compiles and runs both in ``$SIGNOFF_DIR`` (or the
folder given with ``--work``) and prints ``failures`` and
``unknown_outputs`` for the logic_bench and logic_reset rows. It fails on a
compile or run error, a missing or garbled figure, a line it can't parse,
and a failure count that differs from the number of failure lines. Run it by
hand with ``make logic``.

``tests/faults/trim_reset_slip.patch`` is a deliberate test bug that sets
the reset code to 7. Applied to a copy of the project, it gives
``failures = 10``.

Agreement with the transistors
------------------------------

``make model`` runs the model bench at the three corners, and the
model_agreement row of the sign-off run runs the same bench. From that row of
``signoff run signoff/lpf.toml`` on 2026-12-25 (schematic OTAs, extracted
core), where a negative lag is a lead:

========  ====  =========  ===================  =========  ===========  ===========  =========
Corner    Code  Lag        Common-mode Gm       Exponent   Transistors  Model        Error
========  ====  =========  ===================  =========  ===========  ===========  =========
tt        9     -0.13 deg  0.50 uA/V, 161 deg   1.078      1.0103 MHz   1.0096 MHz   -0.06%
ss_cold   12    +0.08 deg  0.47 uA/V, 162 deg   1.093      0.98377 MHz  0.98482 MHz  +0.11%
ff_hot    4     -0.18 deg  0.58 uA/V, 160 deg   1.072      0.98109 MHz  0.98035 MHz  -0.08%
========  ====  =========  ===================  =========  ===========  ===========  =========

Without the common-mode term, and with Gm taken at 10 kHz, the model read
1.1% above the transistors at every corner. The share of each term was found
by measuring each OTA's full small-signal two-port in the filter's bias at
tt and code 9 (10 kHz to 10 MHz, schematic, on 2026-12-25 with the earlier
20 fF well capacitor on tap) and solving the filter from it with one model
term at a time put in its place. The two-ports give the transistor cutoff
within 0.004%. The common-mode Gm alone takes 1.8% off the cutoff, and the
rise of Gm from 10 kHz to 1 MHz puts 0.9% back. Input capacitance and
output conductance move it by 0.06% or less.

The transistor cutoff comes from the trim deck's 40 points a decade,
interpolated linearly in dB, which reads 0.05% low at tt and code 9 against
the same filter swept at 2000 points a decade (a check run of that deck on
2026-12-25). The model's bracket and bisection carry no such error, so
about 0.05% of each error above is the transistor reading.

The model_agreement row allows 3%.

Records
-------

``make model-records`` runs the model bench at tt, then
``tools/model_records.py`` on the ``model_parameters.json`` that the bench
wrote, once with a 200 kHz tone and once at 1.27 MHz, where abs(Y1) and so
OTA1's current peak. The outputs go to ``build/records/model``
(``MODEL_RECORDS``). The records below were made on 2026-12-25 with the tt
parameters of that run: code 9, gm 37.21 uA/V, a lead of 0.13 degrees, a
common-mode Gm of 0.50 uA/V at 161 degrees, Is 9.57 uA and Vs 0.64 V for
each OTA, and 8.104 pF and 4.165 pF on n1 and vout. At these values the
swing bench's input bound is 202.9 mV.

Each level runs 20 cycles of the tone after 20 us of settling, and the THD
sums harmonics 2 to 9. The tone is rounded so that the window holds a whole
number of steps.

===========  =========  =========  ======  ==========  ===========  ===========
Input (mV)   200 kHz    200 kHz    200     1.27 MHz    1.27 MHz     1.27 MHz
             THD (dBc)  gain       kHz     THD (dBc)   gain         n1 peak
                                   vout                             (mV)
                                   (mV)
===========  =========  =========  ======  ==========  ===========  ===========
20           -99.5      0.9986     20.0    -75.7       0.5295       14.4
50           -83.6      0.9986     49.9    -60.0       0.5217       35.6
100          -71.5      0.9985     99.9    -48.6       0.4963       68.2
150          -64.4      0.9984     149.8   -42.5       0.4607       96.0
200          -59.3      0.9982     199.7   -38.6       0.4213       118.5
250          -55.3      0.9980     249.7   -35.9       0.3826       136.2
300          -52.0      0.9977     299.6   -34.0       0.3470       150.0
350          -49.1      0.9973     349.6   -32.6       0.3151       160.8
400          -46.6      0.9968     399.6   -31.4       0.2872       169.2
===========  =========  =========  ======  ==========  ===========  ===========

The even harmonics lie below -250 dBc, the floor of the arithmetic, because
the tanh is odd, so the distortion is almost all third harmonic and grows
by about 12 dB for each doubling of the input, as a cubic term does. At
200 kHz OTA1 sees only about 0.29 times the input, so even 400 mV leaves the
gain within 0.3% and no node reaches its swing limit. At 1.27 MHz OTA1 sees
1.27 times the input, and the gain is compressed by 20% at the 202.9 mV bound
(0.4213 at 200 mV against 0.5295), where the tanh of a current that would reach Is
gives 0.76 of it. The bound therefore marks heavy compression of the
out-of-band input that an anti-alias filter sees, rather than the onset of
distortion.

The long record is 500 cycles of a 100 mV tone after the same settling.
Its spectrum up to 2.05 MHz is written to ``spectrum.csv`` in each output
folder, beside ``thd_levels.csv``. At 200 kHz the harmonics are as follows.

==========================  ==================
Line                        Level (dBc)
==========================  ==================
HD3                         -71.5
HD5                         -125.9
HD7                         -178.2
HD9                         -230.5
Even harmonics              below -291
Highest other bin           -238.9 (200.4 kHz)
==========================  ==================

The model holds no distortion other than the OTA's current limit, so its
-71.5 dBc at 100 mV and 200 kHz lies far below the transistor thd bench's
worst case of -47.0 dBc. The rest of the transistor distortion comes from
effects that the model does not hold.
