ashtrack_lpf deck with its own bias core
.include spice/lpf_top.spice
.subckt lpf_bias_core vdd vss trim0 trim1 trim2 trim3 ib1 ib2
rstub vdd ib1 1meg
.ends lpf_bias_core
.param code=8
vsupply vdd 0 {vdd}
.control
ac dec 10 1k 1meg
.endc
.end
