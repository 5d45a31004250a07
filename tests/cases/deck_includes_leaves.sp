ashtrack_lpf deck that includes the old leaf netlists
.include spice/lpf_top.spice
.include spice/old_leaves.spice
.param code=8
vsupply vdd 0 {vdd}
.control
ac dec 10 1k 1meg
.endc
.end
