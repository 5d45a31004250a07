ashtrack_lpf passband response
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
vsig src 0 dc 0.9 ac 1
rsrc src vin 1k
xdut vin vout vdd 0 trim0 trim1 trim2 trim3 lpf_top
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(vout)
op
ac dec 40 10k 10meg

* Peaking over the DC gain
let gain_db = vdb(vout)
let gain_dc = gain_db[0]
let peaking_db = vecmax(gain_db) - gain_dc
let relative_db = gain_db - gain_dc
meas ac cutoff_hz when relative_db=-3.0103 fall=1
let cutoff_mhz = cutoff_hz/1e6
echo "dc_gain_db = $&gain_dc"
echo "peaking_db = $&peaking_db"
echo "cutoff_mhz = $&cutoff_mhz"
.endc
.end
