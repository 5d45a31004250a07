ashtrack_lpf step response
.include spice/lpf_top.spice

* Trim code
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supply and static trim pins
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}

* Source, filter and ADC load
vsig src 0 pwl(0 0.9 2u 0.9 2.001u 0.92)
rsrc src vin 1k
xdut vin vout vdd 0 trim0 trim1 trim2 trim3 lpf_top
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(vout)
tran 2n 12u

* Overshoot of a 20 mV step
meas tran v_before avg v(vout) from=1u to=2u
meas tran v_after avg v(vout) from=10u to=12u
meas tran v_peak max v(vout) from=2u to=12u
let overshoot_pct = 100*(v_peak - v_after)/(v_after - v_before)
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
