ashtrack_lpf bias start-up
.include spice/lpf_top.spice

* Trim code, set by tools/trimmed.py to the code of the 27 C search
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supply: ramp=1 rises from 0 V over 10 us, ramp=0 stands at full supply.
* The trim pins follow the supply, as the trim register's outputs do.
.param ramp=1
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
etrim0 trim0 0 vdd 0 {b0}
etrim1 trim1 0 vdd 0 {b1}
etrim2 trim2 0 vdd 0 {b2}
etrim3 trim3 0 vdd 0 {b3}

* Keep xdut the first instance with kit devices, as in every trimmed deck, so
* that a mismatch sample draws the same values here and in the search.
vsig src 0 dc 0.9
rsrc src vin 1k
xdut vin vout vdd 0 trim0 trim1 trim2 trim3 lpf_top
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Initial bias nodes: the zero-current state for the released run, or a state
* near the running one for the forced-on run. Without uic the forced-on run
* holds these nodes only while its operating point is found, then lets the
* loop settle for 25 us before it is measured.
.param on=0
.param vbn_ic={on*0.7} vbp_ic={on*(vdd-0.75) + (1-on)*vdd*(1-ramp)}
.param vbpc_ic={on*(vdd-1.05) + (1-on)*vdd*(1-ramp)}
.ic v(xdut.xcore.vbn)={vbn_ic} v(xdut.xcore.vbp)={vbp_ic} v(xdut.xcore.vbpc)={vbpc_ic}

.control
save i(vsupply)

* Forced-on reference from a running operating point
alterparam ramp=0
alterparam on=1
reset
tran 10n 30u
meas tran idd_on avg i(vsupply) from=25u to=30u
let idd_ua = -idd_on*1e6
echo "idd_ua = $&idd_ua"

* Keep the forced-on current as text, because each tran opens a new plot
set idd_on_text = "$&idd_on"

* Supply ramp: judged 20 us after the ramp ends
alterparam ramp=1
alterparam on=0
reset
tran 10n 30u uic
meas tran idd_ramp avg i(vsupply) from=29.5u to=30u
wrdata startup_ramp.txt i(vsupply)
let settle_pct = 100*abs(idd_ramp/$idd_on_text - 1)
echo "settle_pct = $&settle_pct"

* Released core at full supply: judged 20 us after release
alterparam ramp=0
reset
tran 10n 20u uic
meas tran idd_release avg i(vsupply) from=19.5u to=20u
let settle_pct = 100*abs(idd_release/$idd_on_text - 1)
echo "settle_pct = $&settle_pct"
.endc
.end
