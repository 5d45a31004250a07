* The cells of bench trim
* lpf_bias_core
.subckt lpf_bias_core vdd vss trim0 trim1 trim2 trim3 ib1 ib2
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.7
C0 xref_cascode1 vss 1.93f
.ends
