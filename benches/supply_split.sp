ashtrack_lpf OTA share of the supply sensitivity

* Trim code, and the bias core's own supply
.param code=8 vcore=1.8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supplies: the OTAs on the swept vdd, the core held at vcore
vsupply vdd 0 {vdd}
vcore vddcore 0 {vcore}
vtrim0 trim0 0 {b0*vcore}
vtrim1 trim1 0 {b1*vcore}
vtrim2 trim2 0 {b2*vcore}
vtrim3 trim3 0 {b3*vcore}

* Filter as in lpf_top, with the core on its own supply
xcore vddcore 0 trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core
xota1 vdd 0 ib1 vin vout n1 trim0 trim1 trim2 trim3 lpf_ota
xota2 vdd 0 ib2 n1 vout vout trim0 trim1 trim2 trim3 lpf_ota
xc1a n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1c n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1d n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1e n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1f n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1g n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1h n1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2a vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2b vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2c vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cwire_n1 n1 0 15f
cwire_vout vout 0 15f
cwire_ib1 ib1 0 10f
cwire_ib2 ib2 0 10f

* Source and ADC load
vsig src 0 dc 0.9 ac 1
rsrc src vin 1k
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(vout)
op
ac dec 40 10k 10meg

* Cutoff against the DC gain
let gain_db = vdb(vout)
let relative_db = gain_db - gain_db[0]
meas ac cutoff_hz when relative_db=-3.0103 fall=1
let cutoff_mhz = cutoff_hz/1e6
echo "cutoff_mhz = $&cutoff_mhz"
.endc
.end
