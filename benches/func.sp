ashtrack_lpf power-up and tone rejection
.include spice/lpf_top.spice

* Tone under test
.param tone=200k

* Supply ramp from 0 V, trim pins tied to the rails at code 8
vsupply vdd 0 pwl(0 0 10u {vdd})
vsig src 0 dc 0.9 sin(0.9 0.05 {tone} 30u)
rsrc src vin 1k
xdut vin vout vdd 0 0 0 0 vdd lpf_top
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(vout)

* Pass tone: two periods to settle, two to measure
tran 5n 50u uic
meas tran pass_pp pp v(vout) from=40u to=50u
set pass_text = "$&pass_pp"

* Stop tone: eight periods to settle, eight to measure. A 2 ns step puts 125
* points in a period, which reads the peak within 0.03%.
alterparam tone=4meg
reset
tran 2n 34u uic
meas tran stop_pp pp v(vout) from=32u to=34u

let rejection_db = 20*log10($pass_text/stop_pp)
echo "rejection_db = $&rejection_db"
.endc
.end
