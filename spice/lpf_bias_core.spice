* ashtrack_lpf bias core

.subckt lpf_bias_core vdd vss trim0 trim1 trim2 trim3 ib1 ib2

* Reference and trimmed resistor
xref vdd vss rs vbn vbp vbpc lpf_beta_ref
xtrim rs vss trim0 trim1 trim2 trim3 lpf_rtrim

* Start-up
xstart vdd vss vbn vbp lpf_startup

* OTA bias outputs
xmirrors vdd vss vbp vbpc ib1 ib2 lpf_bias_mirrors

.ends lpf_bias_core
