ashtrack_lpf extracted bias core start-up

* Supply: ramp=1 rises from 0 V over 10 us, ramp=0 stands at full supply.
* Trim code 8, the reset code: trim3 follows the supply.
.param ramp=1
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
xdut vdd 0 0 0 0 vdd ib1 ib2 lpf_bias_core

* Each output through an ammeter into the OTA's own bias input
.include benches/ota_bias_load.spice
vib1 ib1 load1 0
xload1 load1 0 ota_bias_load
vib2 ib2 load2 0
xload2 load2 0 ota_bias_load

* Initial bias nodes: the zero-current state for the released run, or a
* state near the running one for the forced-on run. Without uic the
* forced-on run holds these nodes only while its operating point is found,
* then lets the loop settle for 25 us before it is measured.
.param on=0
.param vbn_ic={on*0.7} vbp_ic={on*(vdd-0.75) + (1-on)*vdd*(1-ramp)}
.param vbpc_ic={on*(vdd-1.05) + (1-on)*vdd*(1-ramp)}
.ic v(xdut.vbn)={vbn_ic} v(xdut.vbp)={vbp_ic} v(xdut.vbpc)={vbpc_ic}

* Gear integration avoids trapezoidal ringing in the ammeter currents
.option method=gear

.control
save i(vib1) i(vib2)

* Forced-on reference from a running operating point
echo "core_settle: forced-on run"
alterparam ramp=0
alterparam on=1
reset
tran 10n 30u
meas tran ib1_on avg i(vib1) from=25u to=30u
meas tran ib2_on avg i(vib2) from=25u to=30u
let ib1_on_ua = ib1_on*1e6
let ib2_on_ua = ib2_on*1e6
echo "ib1_on_ua = $&ib1_on_ua"
echo "ib2_on_ua = $&ib2_on_ua"

* Keep the forced-on currents as text, because each tran opens a new plot
set ib1_on_text = "$&ib1_on"
set ib2_on_text = "$&ib2_on"

* Supply ramp: judged 20 us after the ramp ends, on the worse output
echo "core_settle: supply ramp"
alterparam ramp=1
alterparam on=0
reset
tran 10n 30u uic
meas tran ib1_ramp avg i(vib1) from=29.5u to=30u
meas tran ib2_ramp avg i(vib2) from=29.5u to=30u
let error1 = 100*abs(ib1_ramp/$ib1_on_text - 1)
let error2 = 100*abs(ib2_ramp/$ib2_on_text - 1)
let settle_pct = max(error1, error2)
echo "settle_pct = $&settle_pct"

* Released core at full supply: judged 20 us after release
echo "core_settle: release from zero current"
alterparam ramp=0
reset
tran 10n 20u uic
meas tran ib1_release avg i(vib1) from=19.5u to=20u
meas tran ib2_release avg i(vib2) from=19.5u to=20u
let error1 = 100*abs(ib1_release/$ib1_on_text - 1)
let error2 = 100*abs(ib2_release/$ib2_on_text - 1)
let settle_pct = max(error1, error2)
echo "settle_pct = $&settle_pct"
.endc
.end
