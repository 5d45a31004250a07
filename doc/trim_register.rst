Trim register
=============

The trim register, lpf_trim_reg (``rtl/lpf_trim_reg.sv``), holds the 4-bit
code of the bias core's trim ladder. It resets to code 8, the middle of the
range, and takes a new code when its load strobe is high at a rising clock
edge. The register is built for sky130hd by the kit's stock OpenROAD flow.

Ports
-----

=========  =========  =====  ==================================================
Port       Direction  Width  Function
=========  =========  =====  ==================================================
clk        input      1      clock of the control interface, rising edge
rst_n      input      1      asynchronous reset, active low
load       input      1      load strobe, sampled at the rising edge of clk
code       input      4      new trim code
trim       output     4      trim code to the bias core (trim0 to trim3)
=========  =========  =====  ==================================================

Operation
---------

While rst_n is low, trim is held at code 8 (``4'b1000``) whatever clk does.
After reset, trim takes the value of code at every rising edge of clk at which
load is high, and keeps its value while load is low. Each bit of trim comes
from its own flip-flop through a buffer, so trim changes only at a clock edge
or on reset.

The reset is applied asynchronously, but you must release rst_n in step with
clk. The register has no reset synchroniser of its own, and its release is
timed as recovery and removal against clk like any other input.

Running the flow
----------------

``make flow`` runs ``flow/run_flow.py`` with its outputs under ``build/flow``.
The script runs the stock flow of OpenROAD-flow-scripts (``$FLOW_HOME``) from
synthesis to the final GDS with ``flow/config.mk`` and
``flow/lpf_trim_reg.sdc``, on two cores. It then times the routed design in
one OpenROAD session for each corner, reads the reports and prints the
figures. As the ``flow`` bench of ``signoff/lpf.toml`` it writes everything
under its own run folder instead. A run takes about 70 s of wall time.

=======================  ======================================================
Setting                  Value
=======================  ======================================================
Clock                    20 ns (50 MHz), uncertainty 0.2 ns setup, 0.05 ns hold
Input and output delays  4 ns maximum, 0 ns minimum, against clk
Port drive and load      sky130_fd_sc_hd__buf_4, 10 fF
Corners                  slow ss_100C_1v60, fast ff_n40C_1v95
Derate                   5% early and late, on cells and nets
Hold margin              0.1 ns (HOLD_SLACK_MARGIN)
Floorplan                die 50 um by 50 um, core 40 um by 40 um, density 0.5
=======================  ======================================================

The controller that writes the code runs on the same clock outside the IP, so
each side of a port gets a fifth of the period. The minimum delays give no
credit for the controller's own clock-to-output. The flow repairs timing at
both corners with the derate already in the SDC, and the timing sessions set
the derate again. Both corners read the flow's own OpenRCX extraction of the
routed design.

The violation count is the number of entries in the route DRC report of the
detailed router, and it must agree with the router's own count in the flow's
metrics. The setup figure is the worst slack of every maximum-delay check
(setup and recovery), and the hold figure that of every minimum-delay check
(hold and removal), each the worst over the two corners. A missing report, a
line that cannot be read, or any warning of ``check_setup`` (an unconstrained
port or endpoint, for example) fails the run.

Results
-------

The figures below come from ``signoff sim signoff/lpf.toml flow -j 2 --out
build/signoff/h1_flow`` on 2026-12-25. ``python3 flow/run_flow.py --work
build/flow`` printed the same figures on the same day.

==========================  ===========  ==========  ======
Figure                      Value        Limit       Status
==========================  ===========  ==========  ======
Route DRC violations        0            at most 0   met
Setup slack, slow corner    12.6420 ns
Setup slack, fast corner    14.8543 ns
Worst setup slack           12.6420 ns   at least 0  met
Hold slack, slow corner     0.5600 ns
Hold slack, fast corner     0.1725 ns
Worst hold slack            0.1725 ns    at least 0  met
==========================  ===========  ==========  ======

The worst setup path at the slow corner runs from code[0] to its flip-flop,
and the worst hold check is the removal of rst_n at the bit 3 flip-flop at the
fast corner. The routed design holds 4 flip-flops (three reset to 0 and one
set to 1), 4 multiplexers, 4 clock buffers, 20 buffers and delay cells added
by the timing repair (the port buffers and the hold repair among them) and 16
tap cells, in 412 um2 of cell area (27% of the core).

Limits of the figures
---------------------

The violation count is that of the detailed router. The final GDS is not run
through the kit's KLayout DRC deck, and the flow's ``make lvs`` is not run
(it fails as installed). The timing uses the nominal extraction at both
corners, not the minimum and maximum RC rules.
