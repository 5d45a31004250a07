* ashtrack_lpf bias core

.subckt lpf_bias_core vdd vss trim0 trim1 trim2 trim3 ib1 ib2

* Reference and trimmed resistor
xref vdd vss rs vbn vbp vbpc lpf_beta_ref
xtrim rs vss trim0 trim1 trim2 trim3 lpf_rtrim

* Start-up
xstart vdd vss vbn vbp lpf_startup

* OTA bias outputs
xmirrors vdd vss vbp vbpc ib1 ib2 lpf_bias_mirrors

* Wire loads
* Estimated as 0.1 fF/um of metal 1 to 3 over field times the expected route:
* 50 um from the resistor array to M2 for rs, 100 um across the NMOS array
* for vbn, 150 um from the reference to the mirror rows for vbp and vbpc.
* Remove them once the core is drawn and extracted.
cwire_rs rs vss 5f
cwire_vbn vbn vss 10f
cwire_vbp vbp vss 15f
cwire_vbpc vbpc vss 15f

.ends lpf_bias_core
