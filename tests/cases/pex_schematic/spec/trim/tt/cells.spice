* The cells of bench trim
* lpf_bias_core
.subckt lpf_beta_ref vdd vss rs vbn vbp vbpc
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.7 nf=1
.ends
.subckt lpf_bias_core vdd vss trim0 trim1 trim2 trim3 ib1 ib2
xref vdd vss rs vbn vbp vbpc lpf_beta_ref
.ends lpf_bias_core
