ashtrack_lpf output offset and supply rejection
.include spice/lpf_top.spice

* Trim code, set by tools/trimmed.py
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supply with an AC term for the rejection, and static trim pins
vsupply vdd 0 dc {vdd} ac 0
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}

* Source, filter and ADC load
* Keep xdut the first instance with kit devices, as in every trimmed deck, so
* that a mismatch sample draws the same values here and in the search.
vsig src 0 dc 0.9 ac 0
rsrc src vin 1k
xdut vin vout vdd 0 trim0 trim1 trim2 trim3 lpf_top
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(vout) v(vin)

* DC output against the input
op
let offset_mv = (v(vout) - v(vin))*1000
echo "offset_mv = $&offset_mv"

* Supply rejection, vout over vdd
alter vsupply ac = 1
ac lin 1 1k 1k
let psr_1k_db = vdb(vout)
echo "psr_1k_db = $&psr_1k_db"
ac lin 1 1meg 1meg
let psr_1meg_db = vdb(vout)
echo "psr_1meg_db = $&psr_1meg_db"
.endc
.end
