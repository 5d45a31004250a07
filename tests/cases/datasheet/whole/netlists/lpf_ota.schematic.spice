* lpf_ota
.subckt lpf_ota vdd vss ib inp inn out
.ends
