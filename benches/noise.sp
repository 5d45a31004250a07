ashtrack_lpf output noise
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
* Default sparse solver, because KLU breaks .noise
noise v(vout) vsig dec 20 1k 1meg
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
wrdata noise_density.txt noise1.onoise_spectrum
.endc
.end
