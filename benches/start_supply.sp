ashtrack_lpf lowest start-up supply of the bias core

* Trim code, 0 or 15: every trim pin follows the supply or stays at 0 V
.param code=0
.param bits={floor(code/15)}

* Supply: ramp=1 rises slowly from 0 V to the top of the range, ramp=0
* stands at the corner supply
.param ramp=1 top=1.98 ramp_time=1m
.param start={vdd*(1-ramp)} stop={vdd*(1-ramp) + top*ramp}
vsupply vdd 0 pwl(0 {start} {ramp_time} {stop})
vtrim0 trim0 0 pwl(0 {bits*start} {ramp_time} {bits*stop})
vtrim1 trim1 0 pwl(0 {bits*start} {ramp_time} {bits*stop})
vtrim2 trim2 0 pwl(0 {bits*start} {ramp_time} {bits*stop})
vtrim3 trim3 0 pwl(0 {bits*start} {ramp_time} {bits*stop})

* Core with each output through an ammeter into the OTA's own bias input
.include benches/ota_bias_load.spice
xdut vdd 0 trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core
vib1 ib1 load1 0
xload1 load1 0 ota_bias_load
vib2 ib2 load2 0
xload2 load2 0 ota_bias_load
* Initial bias nodes: near the running state for the forced-on run, which
* holds them only while its operating point is found, and at zero current
* for the ramp, which starts from them under uic
.param on=0
.param vbn_ic={on*0.7} vbp_ic={on*(vdd-0.75)} vbpc_ic={on*(vdd-1.05)}
.ic v(xdut.vbn)={vbn_ic} v(xdut.vbp)={vbp_ic} v(xdut.vbpc)={vbpc_ic}

* Gear integration avoids trapezoidal ringing in the ammeter currents
.option method=gear

.control
save i(vib1) v(vdd)
foreach code_now 0 15
  alterparam code = $code_now
  echo "start_supply: code $code_now"

  * Forced-on output current at the corner supply
  alterparam ramp=0
  alterparam on=1
  reset
  tran 10n 30u
  meas tran ib1_on avg i(vib1) from=25u to=30u
  let ib1_on_ua = ib1_on*1e6
  echo "ib1_on_code{$code_now}_ua = $&ib1_on_ua"
  set ib1_on_text = "$&ib1_on"

  * Slow ramp from zero current. The last rise through 90% skips the surge
  * that the start-up circuit can drive while the supply is still low.
  alterparam ramp=1
  alterparam on=0
  reset
  tran 100n 1m uic
  let share = i(vib1)/$ib1_on_text
  meas tran vdd_90 find v(vdd) when share=0.9 rise=last
  meas tran share_end avg share from=0.95m to=1m
  let share_end_pct = share_end*100
  echo "start_vdd_code{$code_now}_v = $&vdd_90"
  echo "end_share_code{$code_now}_pct = $&share_end_pct"
end
.endc
.end
