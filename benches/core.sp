ashtrack_lpf bias core currents

* Trim code
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supply ramp from 0 V and static trim pins
vsupply vdd 0 pwl(0 0 10u {vdd})
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}

* Core with each output through an ammeter into the OTA's own bias input
.include benches/ota_bias_load.spice
xdut vdd 0 trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core
vib1 ib1 load1 0
xload1 load1 0 ota_bias_load
vib2 ib2 load2 0
xload2 load2 0 ota_bias_load
* Gear integration avoids trapezoidal ringing in the ammeter currents
.option method=gear

.control
save i(vsupply) i(vib1) i(vib2) v(xdut.vbn)
echo "core: code 8 after a 10 us supply ramp"

* Default code, settled 15 us after the ramp
tran 20n 30u uic
meas tran ib1_8 avg i(vib1) from=25u to=30u
meas tran ib2_8 avg i(vib2) from=25u to=30u
meas tran idd_8 avg i(vsupply) from=25u to=30u
meas tran vbn_8 avg v(xdut.vbn) from=25u to=30u
let ib1_ua = ib1_8*1e6
let ib2_ua = ib2_8*1e6
let idd_core_ua = -idd_8*1e6 - ib1_ua - ib2_ua
let vbn_v = vbn_8
* Each output is two reference mirror units
let iref_ua = ib1_ua/2
let ib1_code8_ua = ib1_ua
echo "ib1_code8_ua = $&ib1_code8_ua"
echo "iref_ua = $&iref_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "vbn_v = $&vbn_v"

* Lowest code, highest resistance
echo "core: code 0"
alterparam code=0
reset
tran 20n 30u uic
meas tran ib1_0 avg i(vib1) from=25u to=30u
let ib1_code0_ua = ib1_0*1e6
echo "ib1_code0_ua = $&ib1_code0_ua"

* Highest code, lowest resistance
echo "core: code 15"
alterparam code=15
reset
tran 20n 30u uic
meas tran ib1_15 avg i(vib1) from=25u to=30u
let ib1_code15_ua = ib1_15*1e6
echo "ib1_code15_ua = $&ib1_code15_ua"
.endc
.end
